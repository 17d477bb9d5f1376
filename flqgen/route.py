import dataclasses

from . import template as tp
from .description import BOTTOM, TOP
from .tech import RULES

RAIL_NETS = {BOTTOM: "VSS", TOP: "VDD"}

# SHAPE SIZES (nm)
M2_PAD_WIDE = 290
M2_PAD_HIGH = 200
M2_BODY = 200
POLY_PAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
TRUNK_END = RULES["V1.a"] // 2 + RULES["V1.c1"]
M2_CLEAR = RULES["Mn.b"]
M1_CLEAR = RULES["M1.b"]
VIA1_ON_M1 = RULES["V1.a"] // 2 + RULES["V1.c"]
VIA2_ON_M2 = RULES["Vn.a"] // 2 + RULES["Vn.c"]
LANDING = (RULES["Vn.a"] // 2 + RULES["Vn.c1"], RULES["Vn.a"] // 2 + RULES["Vn.c"])   # half sizes of a Via2's Metal2, endcaps on its sides
MAX_ASSIGNMENTS = 5000           # track assignments tried before the router gives up


class RoutingError(Exception):
    pass


@dataclasses.dataclass
class Terminal:
    kind: str        # "sd" or "gate"
    row: str         # BOTTOM (nmos row) or TOP (pmos row)
    x: int
    net: str


@dataclasses.dataclass
class Channel:
    """What the router must connect: device terminals, poly bars and the rows' device extents."""
    width: int
    terminals: list
    pad_y: dict                   # row: centre of the Metal1 pads over the contacts
    bar: dict = dataclasses.field(default_factory=dict)       # row: (net, [gate x], y0, y1)
    pinned: dict = dataclasses.field(default_factory=dict)    # net: track
    gate_limit: dict = dataclasses.field(default_factory=dict)  # row: (least, greatest) track for a piece beside a bar
    inputs: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Plan:
    tracks: dict                  # net: track
    extents: dict                 # net: (x0, x1) of its trunk
    columns: dict                 # net: x of a Metal2 column joining both rows, with no trunk
    spots: dict                   # net: [x] of Via2 stacks down to the strap
    spot_rects: dict = dataclasses.field(default_factory=dict)
    pin_columns: dict = dataclasses.field(default_factory=dict)   # input: (x, y of its Via1, y of its Via2 landing)


def track_y(track):
    return tp.track_y(track)


def overlap(a, b, clear):
    return a[0] < b[1] + clear and b[0] < a[1] + clear


def by_column(channel, kind):
    """{x: {row: net}} of the terminals of one kind."""
    found = {}
    for terminal in channel.terminals:
        if terminal.kind == kind:
            found.setdefault(terminal.x, {})[terminal.row] = terminal.net
    return found


def plan(channel):
    """Give each net that needs a trunk a channel track, and place the strap stacks."""
    by_net = {}
    for terminal in channel.terminals:
        by_net.setdefault(terminal.net, []).append(terminal)

    trunked, columns = {}, {}
    for net, terminals in by_net.items():
        sds = [t for t in terminals if t.kind == "sd"]
        gates = [t for t in terminals if t.kind == "gate"]
        if net in RAIL_NETS.values() or net == "VST":
            continue
        if net in tp.STRAP_TRACKS:
            if gates:  # each source or drain drops to the strap on its own
                xs = [t.x for t in gates]
                trunked[net] = (min(xs) - TRUNK_END, max(xs) + TRUNK_END)
            continue
        if not gates and len(sds) == 2 and sds[0].x == sds[1].x and sds[0].row != sds[1].row:
            columns[net] = sds[0].x
            continue
        if not gates and len(sds) == 1:
            continue
        if len(terminals) == 1:
            raise RoutingError(f"net {net} has one gate and nothing else")
        xs = [t.x for t in terminals]
        trunked[net] = (min(xs) - TRUNK_END, max(xs) + TRUNK_END)

    # STRAP DROPS
    limits = {}
    for terminal in channel.terminals:
        if terminal.kind != "sd" or terminal.net not in tp.STRAP_TRACKS:
            continue
        if terminal.net == "VST" and terminal.row != TOP:
            raise RoutingError("VST reaches only the sources of pmos devices")
        strap = tp.STRAP_TRACKS[terminal.net]
        for other in channel.terminals:
            if other.kind != "sd" or other.row == terminal.row or abs(other.x - terminal.x) >= M2_PAD_WIDE + M2_CLEAR:
                continue
            if other.net in columns:
                raise RoutingError(f"the {terminal.net} drop at x = {terminal.x} crosses the column of {other.net}")
            if other.net in trunked:
                low, high = limits.get(other.net, (min(tp.CHANNEL_TRACKS), max(tp.CHANNEL_TRACKS)))
                limits[other.net] = (low, min(high, strap - 1)) if other.row == BOTTOM else (max(low, strap + 1), high)

    options = {net: sorted(tp.CHANNEL_TRACKS, key=lambda t: t != channel.pinned.get(net)) for net in trunked}
    for net, (low, high) in limits.items():
        options[net] = [t for t in options[net] if low <= t <= high]

    # VERTICAL ORDER
    above = []          # (upper net, lower net, least step)
    for x, rows in by_column(channel, "sd").items():
        upper, lower = rows.get(TOP), rows.get(BOTTOM)
        if upper and lower and upper != lower and upper in trunked and lower in trunked and upper not in tp.STRAP_TRACKS and lower not in tp.STRAP_TRACKS:
            above.append((upper, lower, 1))
    gate_at = by_column(channel, "gate")
    for x, rows in gate_at.items():
        upper, lower = rows.get(TOP), rows.get(BOTTOM)
        if upper and lower and upper != lower:
            above.append((upper, lower, 2))
    for row, (net, xs, _, _) in channel.bar.items():
        other = TOP if row == BOTTOM else BOTTOM
        least, greatest = channel.gate_limit[row]
        if net in options:  # the riser leaves the bar on the channel's side
            options[net] = [t for t in options[net] if least <= t <= greatest]
        reach = POLY_PAD // 2 + RULES["Gat.b"]
        for x, rows in gate_at.items():
            piece = rows.get(other)
            if piece and piece != net and xs[0] - reach < x < xs[-1] + reach and piece in options:
                options[piece] = [t for t in options[piece] if least <= t <= greatest]

    order = sorted(trunked, key=lambda net: (len(options[net]), trunked[net][0]))
    chosen = {}

    def fits(net, track):
        for other, other_track in chosen.items():
            if other_track == track and overlap(trunked[net], trunked[other], M1_CLEAR):
                return False
        for upper, lower, step in above:
            if net == upper and lower in chosen and track - chosen[lower] < step:
                return False
            if net == lower and upper in chosen and chosen[upper] - track < step:
                return False
        return True

    def search(index):
        if index == len(order):
            yield dict(chosen)
            return
        net = order[index]
        for track in options[net]:
            if fits(net, track):
                chosen[net] = track
                yield from search(index + 1)
                del chosen[net]

    tried, last = 0, None
    for tracks in search(0):
        tried += 1
        try:
            return place_spots(channel, Plan(tracks, dict(trunked), columns, {}))
        except RoutingError as error:
            last = error
        if tried == MAX_ASSIGNMENTS:
            break
    if last:
        raise RoutingError(f"{last} in any of the {tried} track assignments tried")
    raise RoutingError("no assignment of channel tracks fits: " + ", ".join(f"{net} {trunked[net]} {options[net]}" for net in order))


def m2_shapes(channel, plan):
    """Every Metal2 rectangle of the plan, as (net, x0, y0, x1, y1)."""
    shapes = []
    for terminal in channel.terminals:
        if terminal.kind != "sd" or terminal.net in RAIL_NETS.values():
            continue
        pad = channel.pad_y[terminal.row]
        if terminal.net in tp.STRAP_TRACKS:
            target = tp.strap_y(terminal.net)
        elif terminal.net in plan.columns:
            target = sorted(channel.pad_y.values())[terminal.row == BOTTOM]
        elif terminal.net in plan.tracks:
            target = track_y(plan.tracks[terminal.net])
        else:
            continue
        low, high = sorted((pad, target))
        shapes.append((terminal.net, terminal.x - M2_BODY // 2, low, terminal.x + M2_BODY // 2, high))
        for y in (pad, target):
            shapes.append((terminal.net, terminal.x - M2_PAD_WIDE // 2, y - M2_PAD_HIGH // 2, terminal.x + M2_PAD_WIDE // 2, y + M2_PAD_HIGH // 2))
    return shapes


def place_spots(channel, plan, step=5):
    """Via2 stacks from each strap net's trunk to its strap, where Metal2 is free."""
    shapes = m2_shapes(channel, plan)
    margin = M2_CLEAR // 2 + M2_PAD_WIDE // 2
    for net in ("PC", "PC_N"):
        if net not in plan.tracks:
            continue
        strap, trunk = tp.strap_y(net), track_y(plan.tracks[net])
        drops = sorted({t.x for t in channel.terminals if t.net == net and t.kind == "sd"})
        x0, x1 = plan.extents[net]
        if strap == trunk and drops:
            nearest = min(drops, key=lambda x: 0 if x0 <= x <= x1 else min(abs(x - x0), abs(x - x1)))
            if not trunk_clash(plan, net, nearest):
                plan.spots[net] = [nearest]
                plan.extents[net] = (min(x0, nearest - TRUNK_END), max(x1, nearest + TRUNK_END))
                continue
        low, high = min(strap, trunk) - M2_PAD_HIGH // 2, max(strap, trunk) + M2_PAD_HIGH // 2
        if (high - low) * M2_PAD_WIDE < RULES["Mn.d"]:
            grow = -(-(-(-RULES["Mn.d"] // M2_PAD_WIDE) - (high - low)) // 10) * 5
            low, high = low - grow, high + grow
        x0, x1 = plan.extents[net]
        candidates = sorted(range(margin, channel.width - margin + 1, step), key=lambda x: (0 if x0 <= x <= x1 else min(abs(x - x0), abs(x - x1)), x))
        for x in candidates:
            rect = (x - M2_PAD_WIDE // 2, low, x + M2_PAD_WIDE // 2, high)
            if all(not (overlap((rect[0], rect[2]), (s[1], s[3]), M2_CLEAR) and overlap((rect[1], rect[3]), (s[2], s[4]), M2_CLEAR))
                   for s in shapes) and not trunk_clash(plan, net, x):
                plan.spots[net] = [x]
                plan.spot_rects[net] = rect
                plan.extents[net] = (min(x0, x - TRUNK_END), max(x1, x + TRUNK_END))
                shapes.append((net, *rect))
                break
        else:
            raise RoutingError(f"no free place for the Via2 stack of {net}")
    return plan


def trunk_clash(plan, net, x):
    """Whether stretching the trunk of net to x would run into another trunk on its track."""
    x0, x1 = plan.extents[net]
    stretched = (min(x0, x - TRUNK_END), max(x1, x + TRUNK_END))
    return any(other != net and track == plan.tracks[net] and overlap(stretched, plan.extents[other], M1_CLEAR)
               for other, track in plan.tracks.items())


# INPUT COLUMNS

def column_rects(x, start, end):
    """Metal2 of a column from a Via1 at start to a Via2 landing at end: a body and a pad at each end."""
    low, high = sorted((start, end))
    rects = [(x - M2_BODY // 2, low, x + M2_BODY // 2, high)]
    for y in (start, end):
        rects.append((x - M2_PAD_WIDE // 2, y - M2_PAD_HIGH // 2, x + M2_PAD_WIDE // 2, y + M2_PAD_HIGH // 2))
    return rects


def clear(rect, shapes):
    return all(not (overlap((rect[0], rect[2]), (s[1], s[3]), M2_CLEAR) and overlap((rect[1], rect[3]), (s[2], s[4]), M2_CLEAR))
               for s in shapes)


def landing_rect(x, y):
    return (x - LANDING[0], y - LANDING[1], x + LANDING[0], y + LANDING[1])


def has_landing(net, boxes, shapes):
    """Whether the Metal1 pin boxes or the Metal2 of net hold a Via2 landing on a free track, clear of other Metal2.

    On Metal2 the landing stands on the centre line of a shape, where the router always tries one.
    """
    others = [s for s in shapes if s[0] != net]
    holders = [(box, VIA1_ON_M1, range(box[0] + VIA1_ON_M1, box[2] - VIA1_ON_M1 + 1, 5)) for box in boxes]
    holders += [(s[1:], VIA2_ON_M2, [(s[1] + s[3]) // 2]) for s in shapes if s[0] == net]
    for (x0, y0, x1, y1), half, xs in holders:
        for track in tp.PIN_TRACKS:
            y = track_y(track)
            if y0 <= y - half and y + half <= y1 and any(x0 + half <= x <= x1 - half and clear(landing_rect(x, y), others) for x in xs):
                return True
    return False


def place_pin_columns(channel, plan, pins, step=5):
    """A Metal2 column from every input whose pin holds no Via2 landing on a free track, up or down to the nearest one.

    pins gives the Metal1 boxes (x0, y0, x1, y1) of each input.
    """
    shapes = m2_shapes(channel, plan) + [(net, *rect) for net, rect in plan.spot_rects.items()]
    margin = M2_CLEAR // 2 + M2_PAD_WIDE // 2
    for net in channel.inputs:
        if has_landing(net, pins.get(net, []), shapes):
            continue
        if net in plan.tracks:
            start = track_y(plan.tracks[net])
            x0, x1 = plan.extents[net]
            low, high = max(x0 + TRUNK_END, margin), min(x1 - TRUNK_END, channel.width - margin)
            middle = (x0 + x1) // 2
            xs = sorted(range(-(-low // step) * step, high + 1, step), key=lambda x: (abs(x - middle), x))
        else:
            pads = [t for t in channel.terminals if t.kind == "sd" and t.net == net]
            if len(pads) != 1:
                raise RoutingError(f"input {net} has neither a trunk nor one source or drain")
            start, xs = channel.pad_y[pads[0].row], [pads[0].x]
        targets = sorted(tp.PIN_TRACKS, key=lambda track: (abs(track_y(track) - start), -track))
        found = next(((x, track_y(track)) for track in targets if track_y(track) != start for x in xs
                      if all(clear(rect, shapes) for rect in column_rects(x, start, track_y(track)))), None)
        if found is None:
            raise RoutingError(f"no free place for a Metal2 column from input {net} to a free Metal3 track")
        x, end = found
        plan.pin_columns[net] = (x, start, end)
        shapes += [(net, *rect) for rect in column_rects(x, start, end)]
    return plan
