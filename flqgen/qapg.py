import dataclasses

import klayout.db as db

from . import devices, route
from . import template as tp
from .description import BOTTOM, TOP, Device, DescriptionError, check
from .devices import PAD_HIGH, PAD_WIDE, sd_pitch
from .tech import LAYERS, MIN_L, RULES

SD_MARGIN = 300                  # cell edge to the first contact column: Act.b / 2 past the diffusion


# PLACEMENT

@dataclasses.dataclass
class Placed:
    device: Device
    gate_x: int
    left: str
    right: str


def column_length(cell, column):
    """Gate length of a column; both devices of a column share one poly line, so they share its length."""
    lengths = {cell.device(name.split("@")[0]).l for name in column if name}
    if len(lengths) != 1:
        raise DescriptionError(f"{cell.name}: the devices of column {column} differ in length")
    length = lengths.pop()
    if length % 10:
        raise DescriptionError(f"{cell.name}: a gate length of {length} nm puts the gate edges off the 5 nm grid")
    return length


def place(cell):
    """Gate and contact positions of every device, from the column order of the description."""
    gate_x, sd, breaks = [], SD_MARGIN, []
    for index, column in enumerate(cell.columns):
        if isinstance(column, str):
            sd += sd_pitch(MIN_L) * len(column)
            breaks.append(len(gate_x))
            continue
        pitch = sd_pitch(column_length(cell, column))
        gate_x.append(sd + pitch // 2)
        sd += pitch
    columns = [column for column in cell.columns if not isinstance(column, str)]
    placed = {BOTTOM: [], TOP: []}
    for side, row in ((0, BOTTOM), (1, TOP)):
        chain, first = [], ""
        for index, column in enumerate(columns + [(None, None)]):
            name = column[side]
            joined = chain and name and index not in breaks
            if chain and not joined:
                placed[row] += orient(cell, chain, first)
                chain, first = [], ""
            if name and "@" in name:
                if chain:
                    raise DescriptionError(f"{cell.name}: {name} shares the diffusion of the device before it; "
                                           "'@net' stands only on the first device of a diffusion")
                name, first = name.split("@")
            if name:
                device = cell.device(name)
                if device.row != row:
                    raise DescriptionError(f"{cell.name}: {name} stands in the wrong row")
                chain.append((device, gate_x[index]))
    width = tp.SITE * tp.width_in_sites(sd + SD_MARGIN)
    return placed, width


def sd_of(p):
    """Left and right contact column of a placed device."""
    half = sd_pitch(p.device.l) // 2
    return p.gate_x - half, p.gate_x + half


def orient(cell, chain, first=""):
    """Turn each device of a shared diffusion so that neighbours meet on a common net."""
    for first_left in [first] if first else (chain[0][0].source, chain[0][0].drain):
        result, left = [], first_left
        for device, x in chain:
            ends = [device.drain, device.source]
            if left not in ends:
                break
            ends.remove(left)
            result.append(Placed(device, x, left, ends[0]))
            left = ends[0]
        else:
            return result
    raise DescriptionError(f"{cell.name}: {', '.join(device.name for device, _ in chain)} share no diffusion net in this order; "
                           "put a break ('|') between them")


def row_width(cell, row):
    """The widest device of a row. A narrower device stands centred on the row's contact line."""
    widths = [device.finger_w for device in cell.devices if device.row == row]
    return max(widths) if widths else 0


def device_bottom(cell, row, device):
    return row_bottom(cell, row) + (row_width(cell, row) - device.finger_w) // 2


def row_bottom(cell, row):
    return tp.NMOS_BOTTOM if row == BOTTOM else tp.PMOS_TOP - row_width(cell, row)


# CHANNEL

def channel_of(cell, placed, width):
    terminals, sd_seen = [], set()
    pad_y = {row: row_bottom(cell, row) + row_width(cell, row) // 2 for row in (BOTTOM, TOP)}
    bar_row = BOTTOM if cell.kind == "N" else TOP
    other = TOP if bar_row == BOTTOM else BOTTOM
    gates = {row: {p.gate_x: p.device.gate for p in placed[row]} for row in placed}
    bar_x = bar_gates(cell, placed, bar_row, gates)
    for row, items in placed.items():
        for p in items:
            for x, net in zip(sd_of(p), (p.left, p.right)):
                if (row, x) not in sd_seen:
                    sd_seen.add((row, x))
                    terminals.append(route.Terminal("sd", row, x, net))
            if row == bar_row and p.gate_x in bar_x:
                continue
            if row == TOP and gates[BOTTOM].get(p.gate_x) == p.device.gate:
                continue  # one poly line with the piece below
            terminals.append(route.Terminal("gate", row, p.gate_x, p.device.gate))
    bar = {}
    if bar_x:
        riser_x = next(p.gate_x for p in placed[bar_row] if p.device.name == cell.riser)
        if riser_x in gates[other]:
            raise DescriptionError(f"{cell.name}: the riser {cell.riser} has a device in the other row")
        terminals.append(route.Terminal("gate", bar_row, riser_x, "PC"))
        bar[bar_row] = ("PC", bar_x, *bar_span(cell, bar_row))
    gate_limit = {}
    if bar_row == BOTTOM:
        least = next(t for t in tp.CHANNEL_TRACKS if tp.track_y(t) - route.POLY_PAD // 2 >= bar_span(cell, bar_row)[1] + RULES["Gat.b"])
        gate_limit[bar_row] = (least, max(tp.CHANNEL_TRACKS))
    else:
        greatest = max(t for t in tp.CHANNEL_TRACKS if tp.track_y(t) + route.POLY_PAD // 2 <= bar_span(cell, bar_row)[0] - RULES["Gat.b"])
        gate_limit[bar_row] = (min(tp.CHANNEL_TRACKS), greatest)
    pinned = {"PC": tp.STRAP_TRACKS["PC"]}
    if cell.kind == "N":
        pinned["PC_N"] = tp.STRAP_TRACKS["PC_N"]
    return route.Channel(width, terminals, pad_y, bar, pinned, gate_limit, list(cell.inputs))


def bar_gates(cell, placed, bar_row, gates):
    """The PC gates that the poly bar joins: the unbroken run of PC gates around the riser.

    A PC gate outside that run takes a gate contact of its own on the PC trunk.
    """
    if not any(p.device.gate == "PC" for p in placed[bar_row]):
        return []
    if not cell.riser:
        raise DescriptionError(f"{cell.name}: name the riser device that takes the poly bar up to the PC trunk")
    row_x = sorted(gates[bar_row])
    riser_x = [p.gate_x for p in placed[bar_row] if p.device.name == cell.riser]
    if len(riser_x) != 1:
        raise DescriptionError(f"{cell.name}: the riser {cell.riser} must be one PC gate of the {bar_row}mos row")
    first = last = row_x.index(riser_x[0])
    while first > 0 and gates[bar_row][row_x[first - 1]] == "PC":
        first -= 1
    while last < len(row_x) - 1 and gates[bar_row][row_x[last + 1]] == "PC":
        last += 1
    return row_x[first:last + 1]


def bar_span(cell, row):
    """Bottom and top of the poly bar that joins the PC gates, just outside the diffusion."""
    if row == BOTTOM:
        top = row_bottom(cell, row) + row_width(cell, row)
        return top + RULES["Gat.d"], top + RULES["Gat.c"] + 40
    bottom = row_bottom(cell, row)
    return bottom - RULES["Gat.c"] - 40, bottom - RULES["Gat.d"]


# DRAWING

def shape(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(db.LayerInfo(*LAYERS[name]))).insert(db.Box(int(left), int(bottom), int(right), int(top)))


def square(cell, name, x, y, size):
    shape(cell, name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def build(layout, spec):
    """Draw the cell of a description into layout. Returns the top cell and the routing plan."""
    check(spec)
    cell = layout.create_cell(spec.name)
    if not spec.devices:
        width = tp.SITE * spec.sites
        tp.draw_frame(cell, width)
        label_ports(cell, spec, width, {}, None, None)
        cell.flatten(True)
        return cell, None
    placed, width = place(spec)
    tp.draw_frame(cell, width)

    # DEVICES
    for row, items in placed.items():
        for run in runs(items):
            device = run[0].device
            devices.place(cell, devices.MosStack, sd_of(run[0])[0], device_bottom(spec, row, device),
                          kind="nmos" if row == BOTTOM else "pmos", w=device.finger_w, l=device.l, gates=len(run),
                          implant=False)

    channel = channel_of(spec, placed, width)
    plan = route.plan(channel)
    pins = pin_shapes(spec, channel, plan, width)
    route.place_pin_columns(channel, plan, {net: [(b.left, b.bottom, b.right, b.top) for b in pins.get(net, [])] for net in spec.inputs})
    draw_poly(cell, spec, placed, channel, plan)
    draw_wires(cell, channel, plan)
    label_ports(cell, spec, width, channel.pad_y, channel, plan)
    cell.flatten(True)
    return cell, plan


def runs(items):
    """Devices of one row split into stacks of one width and length; stacks that meet share a contact column."""
    groups = []
    for p in sorted(items, key=lambda p: p.gate_x):
        last = groups[-1][-1] if groups else None
        if last and sd_of(p)[0] == sd_of(last)[1] and last.right == p.left and p.device.l == last.device.l:
            if p.device.finger_w != last.device.finger_w:
                raise DescriptionError(f"{p.device.name} shares a diffusion with {last.device.name}, "
                                       "which is of another width; put a break ('|') between them")
            groups[-1].append(p)
        else:
            groups.append([p])
    return groups


def draw_poly(cell, spec, placed, channel, plan):
    pieces = {}
    for row, items in placed.items():
        for p in items:
            bottom, width = device_bottom(spec, row, p.device), p.device.finger_w
            end = bottom + width + RULES["Gat.c"] if row == BOTTOM else bottom - RULES["Gat.c"]
            pieces.setdefault(p.gate_x, {})[row] = (p.device.gate, end, p.device.name, p.device.l // 2)
    for row, (net, xs, low, high) in channel.bar.items():
        shape(cell, "GatPoly", xs[0] - MIN_L // 2, low, xs[-1] + MIN_L // 2, high)
    bar_row = next(iter(channel.bar), None)
    bar_x = set(channel.bar[bar_row][1]) if channel.bar else set()
    risers = {t.x for t in channel.terminals if t.kind == "gate" and t.net == "PC" and t.row == bar_row}
    for x, rows in pieces.items():
        lower, upper = rows.get(BOTTOM), rows.get(TOP)
        one_line = lower and upper and lower[0] == upper[0]
        for row, (net, end, device, half) in rows.items():
            if row == bar_row and x in bar_x and x not in risers:
                low, high = channel.bar[row][2:]
                target = high if row == BOTTOM else low
                shape(cell, "GatPoly", x - half, min(end, target), x + half, max(end, target))
                continue
            if one_line and row == TOP:
                continue
            y = tp.track_y(plan.tracks[net])
            if one_line:
                shape(cell, "GatPoly", x - half, lower[1], x + half, upper[1])
            elif row == BOTTOM:
                shape(cell, "GatPoly", x - half, min(end, y), x + half, y)
            else:
                shape(cell, "GatPoly", x - half, y, x + half, max(end, y))
            square(cell, "GatPoly", x, y, route.POLY_PAD)
            square(cell, "Cont", x, y, RULES["Cnt.a"])


def draw_wires(cell, channel, plan):
    half_trunk = tp.TRUNK_WIDTH // 2
    via1, via2 = RULES["V1.a"], RULES["Vn.a"]

    # TRUNKS
    for net, track in plan.tracks.items():
        x0, x1 = plan.extents[net]
        y = tp.track_y(track)
        shape(cell, "Metal1", x0, y - half_trunk, x1, y + half_trunk)

    # TERMINALS
    for terminal in channel.terminals:
        if terminal.kind != "sd":
            continue
        x, net, pad = terminal.x, terminal.net, channel.pad_y[terminal.row]
        if net == route.RAIL_NETS[terminal.row]:
            if terminal.row == BOTTOM:
                shape(cell, "Metal1", x - PAD_WIDE // 2, 0, x + PAD_WIDE // 2, pad)
            else:
                shape(cell, "Metal1", x - PAD_WIDE // 2, pad, x + PAD_WIDE // 2, tp.HEIGHT)
            continue
        if net in plan.columns:
            low, high = sorted(channel.pad_y.values())
            square(cell, "Via1", x, pad, via1)
            shape(cell, "Metal2", x - route.M2_BODY // 2, low, x + route.M2_BODY // 2, high)
            shape(cell, "Metal2", x - route.M2_PAD_WIDE // 2, pad - route.M2_PAD_HIGH // 2, x + route.M2_PAD_WIDE // 2, pad + route.M2_PAD_HIGH // 2)
            draw_pin_reach(cell, terminal, pad)
            continue
        if net in plan.tracks or net in tp.STRAP_TRACKS:
            strap = net in tp.STRAP_TRACKS
            target = tp.strap_y(net) if strap else tp.track_y(plan.tracks[net])
            square(cell, "Via1", x, pad, via1)
            low, high = sorted((pad, target))
            shape(cell, "Metal2", x - route.M2_BODY // 2, low, x + route.M2_BODY // 2, high)
            for y in (pad, target):
                shape(cell, "Metal2", x - route.M2_PAD_WIDE // 2, y - route.M2_PAD_HIGH // 2, x + route.M2_PAD_WIDE // 2, y + route.M2_PAD_HIGH // 2)
            if strap:
                square(cell, "Via2", x, target, via2)
                if x in plan.spots.get(net, []):
                    square(cell, "Via1", x, target, via1)
            else:
                square(cell, "Via1", x, target, via1)
            continue
        draw_pin_reach(cell, terminal, pad)

    # STRAP STACKS AWAY FROM TERMINALS
    sd_x = {(t.net, t.x) for t in channel.terminals if t.kind == "sd"}
    for net, xs in plan.spots.items():
        for x in xs:
            if (net, x) in sd_x:
                continue
            trunk, strap = tp.track_y(plan.tracks[net]), tp.strap_y(net)
            shape(cell, "Metal2", *plan.spot_rects[net])
            square(cell, "Via1", x, trunk, via1)
            square(cell, "Via2", x, strap, via2)

    # INPUT COLUMNS
    for net, (x, start, end) in plan.pin_columns.items():
        square(cell, "Via1", x, start, via1)
        for rect in route.column_rects(x, start, end):
            shape(cell, "Metal2", *rect)


def reach_box(terminal, pad):
    """The Metal1 pad of a terminal, stretched towards the channel as far as the lowest or highest trunk allows."""
    x, half = terminal.x, PAD_WIDE // 2
    if terminal.row == BOTTOM:
        reach = tp.track_y(min(tp.CHANNEL_TRACKS)) - tp.TRUNK_WIDTH // 2 - RULES["M1.b"]
        return db.Box(x - half, pad - PAD_HIGH // 2, x + half, max(pad + PAD_HIGH // 2, reach))
    reach = tp.track_y(max(tp.CHANNEL_TRACKS)) + tp.TRUNK_WIDTH // 2 + RULES["M1.b"]
    return db.Box(x - half, min(pad - PAD_HIGH // 2, reach), x + half, pad + PAD_HIGH // 2)


def draw_pin_reach(cell, terminal, pad):
    box = reach_box(terminal, pad)
    shape(cell, "Metal1", box.left, box.bottom, box.right, box.top)


def pin_shapes(spec, channel, plan, width):
    """Metal1 rectangles that carry each signal pin, in nm.

    A pin with a trunk is the trunk, and its sources and drains reach the trunk through Metal2. A pin without one
    is the pad of its source or drain, stretched towards the channel.
    """
    result = {}
    if channel is None:
        return result
    for net in spec.inputs + spec.outputs:
        if net in plan.tracks:
            x0, x1 = plan.extents[net]
            y = tp.track_y(plan.tracks[net])
            result[net] = [db.Box(x0, y - tp.TRUNK_WIDTH // 2, x1, y + tp.TRUNK_WIDTH // 2)]
    for terminal in channel.terminals:
        if terminal.kind == "sd" and terminal.net in spec.inputs + spec.outputs and terminal.net not in plan.tracks:
            result.setdefault(terminal.net, []).append(reach_box(terminal, channel.pad_y[terminal.row]))
    return {net: unique(boxes) for net, boxes in result.items()}


def unique(boxes):
    seen = []
    for box in boxes:
        if box not in seen:
            seen.append(box)
    return seen


def label_ports(cell, spec, width, pad_y, channel, plan):
    layout = cell.layout()

    def text(layer, name, x, y):
        cell.shapes(layout.layer(db.LayerInfo(*LAYERS[layer]))).insert(db.Text(name, db.Trans(db.Point(int(x), int(y)))))

    for net, rect in tp.rail_rects(width).items():
        cell.shapes(layout.layer(db.LayerInfo(*LAYERS["Metal1.pin"]))).insert(rect)
        text("Metal1.text", net, rect.center().x, rect.center().y)
    for net, rect in tp.strap_rects(width).items():
        cell.shapes(layout.layer(db.LayerInfo(*LAYERS["Metal3.pin"]))).insert(rect)
        text("Metal3.text", net, rect.center().x, rect.center().y)
    for net, boxes in pin_shapes(spec, channel, plan, width).items():
        for rect in boxes:
            cell.shapes(layout.layer(db.LayerInfo(*LAYERS["Metal1.pin"]))).insert(rect)
            text("Metal1.text", net, rect.center().x, rect.center().y)
