#!/usr/bin/env python3
import argparse
import ast
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent))
import energy  # noqa: E402

EPSILON_0 = 8.8541878176e-12
MICRON = 1e-6                    # PSP's reference length and width
CLOCK, CLOCK_N = "pc", "pc_n"
HIGH_RAILS = {"vdd", "vst"}
LOW_RAILS = {"vss"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?![\w.])")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# RUNS
FREQUENCY_MHZ = 100
QUARTER = 2.5e-9
CYCLES = 6
WARMUP = 2


class HandError(Exception):
    pass


# SPICE TEXT

def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise HandError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise HandError(f"'{text}' is not finite")
    return value


def statements(text):
    """Lines with their continuations joined and comments dropped, as ([indices of the lines], text)."""
    found = []
    for index, raw in enumerate(text.splitlines()):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise HandError(f"line {index + 1}: a continuation with nothing to continue")
            indices, joined = found[-1]
            found[-1] = (indices + [index], joined + " " + line[1:].strip())
        else:
            found.append(([index], line))
    return found


def logical_lines(text):
    """Lines with their continuations joined and comments dropped, as (first line number, text)."""
    return [(indices[0] + 1, line) for indices, line in statements(text)]


def split_parameters(text):
    """{name: value text} of every name=value pair, quoted or braced values kept whole."""
    return {name.lower(): value for name, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s=]+)", text)}


def evaluate(text, lookup):
    """A parameter expression of the kit's model files, names resolved through lookup(name)."""
    expression = text.strip()
    if expression[:1] + expression[-1:] in ("''", "{}", '""'):
        expression = expression[1:-1]
    expression = SUFFIXED.sub(lambda match: repr(float(match.group(1)) * SCALE[match.group(2)]),
                              expression.lower())
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise HandError(f"can't evaluate '{text}'") from None

    functions = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt}
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            value = lookup(node.id)
            if value is None:
                raise HandError(f"'{text}' names {node.id}, which is not given")
            return value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions \
                and not node.keywords:
            return functions[node.func.id](*[walk(argument) for argument in node.args])
        raise HandError(f"can't evaluate '{text}'")

    try:
        value = walk(tree)
    except (ArithmeticError, ValueError, TypeError):
        raise HandError(f"can't evaluate '{text}'") from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise HandError(f"'{text}' is not a finite number")
    return value


# EXTRACTED NETLIST

class Device:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.parameters = parameters

    @property
    def channel(self):
        return (self.drain, self.source)


class Netlist:
    def __init__(self, cell, ports, devices, capacitors):
        self.cell = cell
        self.ports = ports
        self.devices = devices
        self.capacitors = capacitors   # [(name, net, net, farads)]

    def device_nets(self):
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found

    def nets(self):
        return self.device_nets() | set(self.ports)

    def coupled(self, net):
        """(other net, farads) of every capacitor on net."""
        pairs = []
        for name, first, second, farads in self.capacitors:
            if net in (first, second) and first != second:
                pairs.append((second if first == net else first, farads))
        return pairs

    def check_known(self, net):
        if net not in self.nets():
            raise HandError(f"{self.cell}: net {net} is on no device and no port")


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no such netlist")
    return parse_netlist(path.read_text(), path, cell)


def parse_netlist(text, path, cell):
    path = Path(path)
    ports, devices, capacitors, ended = None, [], [], False
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            ended = True
            break
        elif keyword[0] == "x":
            positional = [field for field in fields if "=" not in field]
            if len(positional) != 6:
                raise HandError(f"{path.name}:{number}: {fields[0]} is not a four-terminal device")
            try:
                parameters = {name: spice_number(value) for name, value in split_parameters(line).items()}
            except HandError as error:
                raise HandError(f"{path.name}:{number}: {error}") from None
            devices.append(Device(fields[0], [field.lower() for field in positional[1:5]], positional[5].lower(),
                                  parameters))
        elif keyword[0] == "c":
            if len(fields) != 4:
                raise HandError(f"{path.name}:{number}: capacitor line '{line}' is not NAME NET NET VALUE")
            try:
                farads = spice_number(fields[3])
            except HandError as error:
                raise HandError(f"{path.name}:{number}: capacitor {fields[0]}: {error}") from None
            if farads <= 0:
                raise HandError(f"{path.name}:{number}: capacitor {fields[0]} is not positive")
            capacitors.append((fields[0], fields[1].lower(), fields[2].lower(), farads))
        else:
            raise HandError(f"{path.name}:{number}: '{fields[0]}' is neither a device nor a capacitor")
    if ports is None:
        raise HandError(f"{path.name}: no subcircuit {cell}")
    if not ended:
        raise HandError(f"{path.name}: subcircuit {cell} has no .ends")
    netlist = Netlist(cell, ports, devices, capacitors)
    for _, first, second, _ in capacitors:
        netlist.check_known(first)
        netlist.check_known(second)
    return netlist


# KIT MODELS

class Kit:
    """The .param values, subcircuits and model cards that a corner header brings in."""

    def __init__(self, header):
        header = Path(header)
        if not header.is_file():
            raise HandError(f"{header}: no such header")
        self.parameters = {}
        self.subcircuits = {}
        self.cards = {}
        self._values = {}
        self._read = set()
        self.read(header, None)

    def read(self, path, section):
        if (path, section) in self._read:
            return
        self._read.add((path, section))
        if not path.is_file():
            raise HandError(f"{path}: no such model file")
        lines = [line for _, line in logical_lines(path.read_text(errors="replace"))]
        if section is not None:
            lines = self._section(path, lines, section)

        index = 0
        while index < len(lines):
            fields = lines[index].split()
            keyword = fields[0].lower()
            if keyword == ".param":
                self.parameters.update(split_parameters(lines[index][len(fields[0]):]))
            elif keyword == ".include" and len(fields) == 2:
                self.read(path.parent / fields[1].strip("'\""), None)
            elif keyword == ".lib" and len(fields) == 3:
                self.read(path.parent / fields[1].strip("'\""), fields[2])
            elif keyword == ".model":
                if len(fields) < 3:
                    raise HandError(f"{path.name}: model line '{lines[index][:40]}' has no name and type")
                self.cards[fields[1].lower()] = split_parameters(" ".join(fields[3:]))
            elif keyword == ".subckt" and len(fields) > 1:
                header, body = lines[index], []
                index += 1
                while index < len(lines) and lines[index].split()[0].lower() != ".ends":
                    body.append(lines[index])
                    index += 1
                self.subcircuits[fields[1].lower()] = (path, split_parameters(header), body)
            index += 1

    @staticmethod
    def _section(path, lines, section):
        def opens(line):
            fields = line.split()
            return len(fields) == 2 and fields[0].lower() == ".lib" and fields[1].lower() == section.lower()

        start = next((index for index, line in enumerate(lines) if opens(line)), None)
        if start is None:
            raise HandError(f"{path.name}: no section {section}")
        for index in range(start + 1, len(lines)):
            if lines[index].split()[0].lower() == ".endl":
                return lines[start + 1:index]
        raise HandError(f"{path.name}: section {section} has no .endl")

    def value(self, name):
        name = name.lower()
        if name not in self._values:
            if name not in self.parameters:
                raise HandError(f"no parameter {name} in the corner's model files")
            self._values[name] = math.nan
            try:
                self._values[name] = evaluate(self.parameters[name], self.value)
            except HandError:
                del self._values[name]
                raise
        if math.isnan(self._values[name]):
            raise HandError(f"parameter {name} refers to itself")
        return self._values[name]

    def device(self, device):
        """The model card of a kit device and the names its expressions see: the instance over the defaults."""
        if device.model not in self.subcircuits:
            raise HandError(f"{device.name}: no subcircuit {device.model} in the corner's model files")
        path, defaults, body = self.subcircuits[device.model]
        for line in body:
            fields = line.split()
            if fields[0].lower() == ".include" and len(fields) == 2:
                self.read(path.parent / fields[1].strip("'\""), None)
        # The kit's subcircuit picks its card in .if branches on rfmode and as. Every branch names the same
        # card for rfmode = 0, so the first device line of the body is taken.
        cards = [line.split()[5].lower() for line in body if line[0].lower() == "n" and len(line.split()) > 5]
        if not cards or cards[0] not in self.cards:
            raise HandError(f"{device.model}: no model card found for its device line")
        try:
            scope = {name: spice_number(value) for name, value in defaults.items()}
        except HandError as error:
            raise HandError(f"{device.model}: {error}") from None
        scope.update(device.parameters)
        return Card(device, cards[0], self.cards[cards[0]], scope, self)


class Card:
    def __init__(self, device, name, expressions, scope, kit):
        self.device = device
        self.name = name
        self.expressions = expressions
        self.scope = scope
        self.kit = kit

    def lookup(self, name):
        return self.scope[name] if name in self.scope else self.kit.value(name)

    def __getitem__(self, name):
        if name not in self.expressions:
            raise HandError(f"model card {self.name} has no parameter {name}")
        return evaluate(self.expressions[name], self.lookup)

    def instance(self, name):
        if name not in self.scope:
            raise HandError(f"{self.device.name}: no instance parameter {name}")
        return self.scope[name]


class Capacitances:
    """Gate and junction capacitances of one device as PSP 103.6 forms them from its card (SWGEO = 1)."""

    def __init__(self, card):
        self.card = card
        for switch, wanted in (("swgeo", 1), ("swjunasym", 0)):
            if card[switch] != wanted:
                raise HandError(f"{card.name}: {switch} = {card[switch]:g}; only {wanted} is covered")
        self.kind = {1: "nmos", -1: "pmos"}.get(round(card["type"]))
        if self.kind is None:
            raise HandError(f"{card.name}: type is neither +1 nor -1")

        fingers = card.instance("ng")
        length = card.instance("l")
        width = card.instance("w") / fingers
        self.multiplier = card.instance("m") * fingers
        inverse_length, inverse_width = MICRON / length, MICRON / width
        length_offset = card["lvaro"] * (1 + card["lvarl"] * inverse_length) * (1 + card["lvarw"] * inverse_width)
        width_offset = card["wvaro"] * (1 + card["wvarl"] * inverse_length) * (1 + card["wvarw"] * inverse_width)
        self.width_effective = max(width + width_offset - 2 * card["wot"], 1e-9)
        length_cv = max(length + length_offset - 2 * card["lap"] + card["dlq"], 1e-9)
        width_cv = max(width + width_offset - 2 * card["wot"] + card["dwq"], 1e-9)
        gate_length_cv = max(length + length_offset + card["dlq"], 1e-9)
        gate_width_cv = max(width + width_offset + card["dwq"], 1e-9)

        permittivity = EPSILON_0 * card["epsroxo"]
        self.oxide = permittivity * width_cv * length_cv / card["toxo"] * self.multiplier
        overlap = permittivity * width_cv * card["lov"] / card["toxovo"]
        fringe = card["cfrw"] * gate_width_cv / MICRON
        self.overlap = (overlap + fringe) * self.multiplier          # each of source and drain
        self.gate_bulk = card["cgbovl"] * gate_length_cv / MICRON * self.multiplier

    def junction_charge(self, terminal, reverse_from, reverse_to):
        """Charge that moves as the reverse bias of the source or drain junction goes between two voltages."""
        card = self.card
        if card["swjuncap"] != 3:
            raise HandError(f"{card.name}: swjuncap = {card['swjuncap']:g}; only 3 is covered")
        area_name, perimeter_name = ("as", "ps") if terminal == "source" else ("ad", "pd")
        fingers = card.instance("ng")
        area = card.instance(area_name) / fingers
        perimeter = card.instance(perimeter_name) / fingers
        if area <= 0 or perimeter <= 0:
            raise HandError(f"{card.device.name}: {area_name} and {perimeter_name} must be given")
        # JUNCAP2 at its reference temperature: bottom, STI edge and gate edge (SWJUNCAP = 3 takes the gate
        # edge out of the perimeter)
        parts = ((area, "bot"), (max(perimeter - self.width_effective, 0.0), "sti"), (self.width_effective, "gat"))
        if min(reverse_from, reverse_to) < 0:
            raise HandError(f"{card.device.name}: the {terminal} junction would be forward biased")
        total = 0.0
        for size, part in parts:
            zero_bias, built_in, grading = card[f"cjor{part}"], card[f"vbir{part}"], card[f"p{part}"]

            def depletion(reverse):
                return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)

            total += size * abs(depletion(reverse_to) - depletion(reverse_from))
        return total * self.multiplier


# ESTIMATES

def followers(netlist, net):
    """Nets one channel away from net."""
    found = set()
    for device in netlist.devices:
        if net in device.channel:
            found.update(other for other in device.channel if other != net)
    return found


def channel_share(kind, device):
    """Share of the cycles in which a PC_N-gated channel conducts at one end of the PC_N edge."""
    shares = []
    for net in device.channel:
        if net == CLOCK:
            shares.append(1.0)
        elif net in HIGH_RAILS:
            shares.append(1.0 if kind == "pmos" else 0.0)
        elif net in LOW_RAILS:
            shares.append(1.0 if kind == "nmos" else 0.0)
        else:
            shares.append(0.5)   # a data net is high in half the cycles of a toggling input
    return max(shares)


def pcn_estimate(netlist, kit, vdd):
    """{term: coulombs} that the PC_N source delivers while PC_N rises by vdd, and the count of PC_N gates."""
    for port in (CLOCK, CLOCK_N):
        if port not in netlist.ports:
            raise HandError(f"{netlist.cell}: no port {port.upper()}")
    if CLOCK_N not in netlist.device_nets() and not netlist.coupled(CLOCK_N):
        raise HandError(f"{netlist.cell}: PC_N is on no device and no capacitor")
    if charged := sorted(followers(netlist, CLOCK_N)):
        raise HandError(f"{netlist.cell}: {', '.join(charged)} is charged through a channel from PC_N, "
                        "which the estimate does not cover")

    # Motion of each net while PC_N rises, in units of vdd. The evaluated nets reach PC through one channel
    # and the high one follows PC down, so each moves by half a swing over a toggling input.
    motion = {net: -0.5 for net in followers(netlist, CLOCK) if net not in netlist.ports}
    motion.update({CLOCK: -1.0, CLOCK_N: 1.0})

    def swing(net):
        netlist.check_known(net)
        return (1.0 - motion.get(net, 0.0)) * vdd

    terms = {"oxide": 0.0, "overlap": 0.0, "wiring_pc": 0.0, "wiring": 0.0}
    gates = [device for device in netlist.devices if device.gate == CLOCK_N]
    for device in gates:
        capacitances = Capacitances(kit.device(device))
        # A channel that conducts at either end of the edge takes the oxide capacitance over the whole swing.
        # One that never conducts takes none, its depletion charge to the well being left out.
        terms["oxide"] += capacitances.oxide * channel_share(capacitances.kind, device) * vdd
        terms["overlap"] += sum(capacitances.overlap * swing(net) for net in device.channel)
        terms["overlap"] += capacitances.gate_bulk * swing(device.bulk)
    for net, farads in netlist.coupled(CLOCK_N):
        terms["wiring_pc" if net == CLOCK else "wiring"] += farads * swing(net)
    return terms, len(gates)


def output_capacitance(netlist, kit, output, supply, rails):
    """Capacitance that the static supply charges, once a rising edge, on output."""
    if output not in netlist.ports:
        raise HandError(f"{netlist.cell}: no port {output.upper()}")
    drivers = [device for device in netlist.devices if output in device.channel]
    if not drivers:
        raise HandError(f"{netlist.cell}: output {output.upper()} is on no device")

    # The driving gate moves against the output during the edge, but it stands at the same voltage when the
    # pull-up turns on and when it turns off a period later. Over whole periods every coupling counts once.
    farads = 0.0
    for net, capacitance in netlist.coupled(output):
        netlist.check_known(net)
        farads += capacitance
    for device in drivers:
        capacitances = Capacitances(kit.device(device))
        if device.bulk not in rails:
            raise HandError(f"{device.name}: bulk {device.bulk} is not a rail")
        sign = 1.0 if capacitances.kind == "nmos" else -1.0
        bulk = rails[device.bulk]
        for terminal in ("drain", "source"):
            if getattr(device, terminal) == output:
                charge = capacitances.junction_charge(terminal, sign * (0.0 - bulk), sign * (supply - bulk))
                farads += charge / supply + capacitances.overlap
    for device in netlist.devices:
        if device.gate == output:
            capacitances = Capacitances(kit.device(device))
            farads += capacitances.oxide + capacitances.overlap * sum(net != output for net in device.channel)
    return farads


def channel_groups(netlist):
    """Nets that are no port, joined into groups by channels."""
    owner = {net: {net} for net in sorted(netlist.device_nets() - set(netlist.ports))}
    for device in netlist.devices:
        first, second = device.channel
        if first in owner and second in owner and owner[first] is not owner[second]:
            merged = owner[first] | owner[second]
            for net in merged:
                owner[net] = merged
    groups = []
    for group in owner.values():
        if not any(group is seen for seen in groups):
            groups.append(group)
    return groups


def neighbours(netlist, group):
    """Nets outside group and PC that a channel joins to a net of group."""
    found = set()
    for device in netlist.devices:
        if set(device.channel) & group:
            found.update(net for net in device.channel if net not in group and net != CLOCK)
    return found


Keeper = namedtuple("Keeper", "device rail net group")


class Frame:
    """The two groups that PC charges through a channel, the input that each reaches, and the keepers that restore
    a group's nets from a high rail once the other group is written low."""

    def __init__(self, groups, inputs, keepers):
        self.groups = groups
        self.inputs = inputs
        self.keepers = keepers

    def kept(self, index):
        return {keeper.net for keeper in self.keepers if keeper.group == index}


def kind_of(kit, device):
    kind = {1: "nmos", -1: "pmos"}.get(round(kit.device(device)["type"]))
    if kind is None:
        raise HandError(f"{device.name}: the type of its model card is neither +1 nor -1")
    return kind


def pc_frame(netlist, kit):
    """The groups, inputs and keepers of a cell whose two groups PC writes in turn, one in each rising edge."""
    if CLOCK not in netlist.ports:
        raise HandError(f"{netlist.cell}: no port PC")
    if CLOCK not in netlist.device_nets():
        raise HandError(f"{netlist.cell}: PC is on no device")
    reached = followers(netlist, CLOCK)
    if not reached:
        raise HandError(f"{netlist.cell}: PC charges no net through a channel")
    if ports := sorted(reached & set(netlist.ports)):
        raise HandError(f"{netlist.cell}: PC reaches port {ports[0].upper()} through a channel, which the estimate "
                        "does not cover")
    groups = [group for group in channel_groups(netlist) if group & reached]
    if len(groups) != 2:
        raise HandError(f"{netlist.cell}: the estimate covers two groups of nets that PC charges through a channel, "
                        f"one written in each edge, and finds {len(groups)}")

    # A group may reach only its data input and, through a pmos keeper gated by the other group, a high rail. Any
    # other rail or PC_N would charge it too, an output has a level of its own, and an input that both groups reach
    # would leave the written level unknown.
    rails = HIGH_RAILS | LOW_RAILS
    inputs, keepers = [], []
    for index, group in enumerate(groups):
        for device in netlist.devices:
            supplies = [net for net in device.channel if net in rails | {CLOCK_N}]
            if len(supplies) != 1 or not set(device.channel) & group:
                continue
            net = next(net for net in device.channel if net in group)
            if supplies[0] in HIGH_RAILS and device.gate in groups[1 - index] and kind_of(kit, device) == "pmos":
                if net in reached:
                    raise HandError(f"{netlist.cell}: {supplies[0].upper()} reaches {net} through a channel, and so "
                                    "does PC, which the estimate does not cover")
                keepers.append(Keeper(device, supplies[0], net, index))
                continue
            raise HandError(f"{netlist.cell}: {supplies[0].upper()} reaches {', '.join(sorted(group))} through a "
                            "channel other than a pmos keeper gated by the other group, so PC does not charge it "
                            "alone, which the estimate does not cover")
        found = neighbours(netlist, group) - rails
        if driven := sorted(port for port in found if neighbours(netlist, {port}) & rails):
            raise HandError(f"{netlist.cell}: {driven[0].upper()} is driven from a rail and reaches "
                            f"{', '.join(sorted(group))} through a channel, which the estimate does not cover")
        inputs.append(found)
    if shared := sorted(inputs[0] & inputs[1]):
        raise HandError(f"{netlist.cell}: both groups reach {shared[0].upper()} through a channel")

    # A keeper is off while the other group holds its kept net high and turns on once the edge writes it low
    frame = Frame(groups, inputs, keepers)
    for keeper in keepers:
        if keeper.device.gate not in frame.kept(1 - keeper.group):
            raise HandError(f"{keeper.device.name}: the keeper of {keeper.net} is gated by {keeper.device.gate}, which "
                            "no keeper of the other group holds, so it can't be told when it conducts")
    return frame


def pc_groups(netlist, kit):
    return pc_frame(netlist, kit).groups


def with_outputs(netlist, kit, levels, vdd):
    """levels and, for each net without one that a pmos from a high rail and an nmos to a low rail drive from one
    gate of known level, the inverse of that gate."""
    found = dict(levels)
    for net in sorted(netlist.nets() - set(levels)):
        drivers = [device for device in netlist.devices if net in device.channel
                   and set(device.channel) & (HIGH_RAILS | LOW_RAILS)]
        ups = [device for device in drivers if set(device.channel) & HIGH_RAILS and kind_of(kit, device) == "pmos"]
        downs = [device for device in drivers if set(device.channel) & LOW_RAILS and kind_of(kit, device) == "nmos"]
        gates = {device.gate for device in drivers}
        if ups and downs and len(ups) + len(downs) == len(drivers) and len(gates) == 1 and gates <= set(levels):
            found[net] = vdd - levels[gates.pop()]
    return found


def edge_levels(netlist, kit, frame, written, vdd):
    """Known levels ({net: volts}) at the start and at the end of a rising PC edge that writes group written high.
    The other group starts low but for its kept nets and ends low."""
    charged, other = frame.groups[written], frame.groups[1 - written]
    start = {net: vdd for net in HIGH_RAILS} | {net: 0.0 for net in LOW_RAILS} | {CLOCK_N: vdd, CLOCK: 0.0}
    start |= {net: 0.0 for net in charged | other} | {net: vdd for net in frame.kept(1 - written)}
    start |= {net: vdd for net in frame.inputs[written]} | {net: 0.0 for net in frame.inputs[1 - written]}
    end = start | {net: vdd for net in charged | {CLOCK}} | {net: 0.0 for net in other} | {CLOCK_N: 0.0}
    return with_outputs(netlist, kit, start, vdd), with_outputs(netlist, kit, end, vdd)


def inversion(kind, gate, channel, vdd):
    """Channel charge in units of oxide capacitance times vdd: -1 for a conducting nmos, +1 for a conducting pmos,
    None where a level it depends on is not known. Levels are 0 or vdd."""
    if gate is None:
        return None
    if kind == "nmos":
        if gate == 0.0 or all(level == vdd for level in channel):
            return 0
        return -1 if 0.0 in channel else None
    if gate == vdd or all(level == 0.0 for level in channel):
        return 0
    return 1 if vdd in channel else None


Charge = namedtuple("Charge", "term net other device coulombs")


def edge_charge(netlist, kit, vdd, inside, edge, feeds=frozenset()):
    """[Charge] that the nets of inside take as they rise together from VSS to vdd, each capacitance across the
    change of the net at its far end (term capacitor, overlap, gate_bulk, oxide or junction). A channel that turns
    on or off with its gate in inside gives its charge to the gate, and one whose ends are all in inside or feeds
    takes it from them."""
    start, end = edge
    rails = {net: vdd for net in HIGH_RAILS} | {net: 0.0 for net in LOW_RAILS}

    def step(net):
        # across a capacitance from inside to net; a net of unknown level is taken to stand still
        if net in start and net in end:
            return vdd - (end[net] - start[net])
        return vdd

    found = []

    # extracted capacitors
    for _, first, second, farads in netlist.capacitors:
        if (first in inside) == (second in inside):
            continue
        near, far = (first, second) if first in inside else (second, first)
        found.append(Charge("capacitor", near, far, None, farads * step(far)))

    # devices
    for device in netlist.devices:
        if not inside & {device.gate, device.drain, device.source}:
            continue
        if device.bulk not in rails:
            raise HandError(f"{device.name}: bulk {device.bulk.upper()} is not a static rail, which the estimate does "
                            "not cover")
        capacitances = Capacitances(kit.device(device))
        if device.gate == CLOCK and capacitances.kind != "nmos":
            raise HandError(f"{device.name}: a pmos gated by PC belongs to a P-type cell, which the estimate does "
                            "not cover")

        # overlap and fringe
        for net in device.channel:
            if (net in inside) != (device.gate in inside):
                near, far = (device.gate, net) if device.gate in inside else (net, device.gate)
                found.append(Charge("overlap", near, far, device, capacitances.overlap * step(far)))
        if device.gate in inside:
            found.append(Charge("gate_bulk", device.gate, device.bulk, device, capacitances.gate_bulk * vdd))

        # oxide: what the channel holds at the end less what it held at the start
        before, after = (inversion(capacitances.kind, levels.get(device.gate),
                                   [levels.get(net) for net in device.channel], vdd) for levels in (start, end))
        if before is None or after is None:
            unknown = [net for net in (device.gate, *device.channel) if net not in start or net not in end]
            raise HandError(f"{device.name}: the level of {unknown[0].upper()} is not known, so it can't be told "
                            "whether the channel conducts")
        channel = (after - before) * capacitances.oxide * vdd
        if channel and device.gate in inside and not set(device.channel) & inside:
            found.append(Charge("oxide", device.gate, None, device, -channel))
        elif channel and device.gate not in inside and set(device.channel) <= inside | feeds:
            found.append(Charge("oxide", next(net for net in device.channel if net in inside), None, device,
                                channel))
        elif channel:
            raise HandError(f"{device.name}: its channel charge would split between the nets that the estimate "
                            "charges and another net, which it does not cover")

        # junctions
        sign = 1.0 if capacitances.kind == "nmos" else -1.0
        bulk = rails[device.bulk]
        for terminal in ("drain", "source"):
            net = getattr(device, terminal)
            if net in inside:
                charge = capacitances.junction_charge(terminal, sign * (0.0 - bulk), sign * (vdd - bulk))
                found.append(Charge("junction", net, device.bulk, device, charge))
    return found


PC_TERMS = ("gates", "wiring", "wiring_pc_n", "junction", "group")
KEEP_TERMS = ("wiring", "devices", "junction")


def pc_edge_charge(netlist, kit, vdd, frame, written):
    """{term: coulombs} that PC delivers in one rising edge that writes group written high. PC charges the nets of
    that group but its kept nets, which the keepers charge from their rail."""
    inside = (frame.groups[written] - frame.kept(written)) | {CLOCK}
    terms = dict.fromkeys(PC_TERMS, 0.0)
    for charge in edge_charge(netlist, kit, vdd, inside, edge_levels(netlist, kit, frame, written, vdd)):
        if charge.term == "capacitor":
            key = "group" if charge.net != CLOCK else "wiring_pc_n" if charge.other == CLOCK_N else "wiring"
        elif charge.term == "junction":
            key = "junction" if charge.net == CLOCK else "group"
        else:
            key = "gates" if charge.device.gate == CLOCK else "group"
        terms[key] += charge.coulombs
    return terms


def keep_edge_charge(netlist, kit, vdd, frame, written):
    """{term: coulombs} that the keepers deliver from their rail in one rising PC edge that writes group written
    high, charging its kept nets."""
    inside = frame.kept(written)
    feeds = {keeper.rail for keeper in frame.keepers if keeper.group == written}
    terms = dict.fromkeys(KEEP_TERMS, 0.0)
    if inside:
        for charge in edge_charge(netlist, kit, vdd, inside, edge_levels(netlist, kit, frame, written, vdd), feeds):
            key = {"capacitor": "wiring", "junction": "junction"}.get(charge.term, "devices")
            terms[key] += charge.coulombs
    return terms


def pc_gross_estimate(netlist, kit, vdd):
    """{term: coulombs} that PC delivers in one rising edge with toggling data, which writes each group in turn."""
    frame = pc_frame(netlist, kit)
    edges = [pc_edge_charge(netlist, kit, vdd, frame, written) for written in (0, 1)]
    return {term: (edges[0][term] + edges[1][term]) / 2 for term in PC_TERMS}


def keep_estimate(netlist, kit, vdd):
    """{term: coulombs} that the keepers deliver in one rising edge with toggling data."""
    frame = pc_frame(netlist, kit)
    edges = [keep_edge_charge(netlist, kit, vdd, frame, written) for written in (0, 1)]
    return {term: (edges[0][term] + edges[1][term]) / 2 for term in KEEP_TERMS}


# PATHS FROM PC AND THE KEEPERS

def pc_path_netlist(text, cell, kept=frozenset()):
    """The netlist text with a 0 V source in series with the PC end of every channel on PC, the rail end of every
    channel from a rail into a net of kept (a keeper) and the kept end of every other channel on a net of kept (a
    writer), and {source: net at the other end of its channel} of the first, {source: kept net} of the second and
    of the third. Nothing else changes."""
    netlist = parse_netlist(text, "netlist", cell)
    if not any(CLOCK in device.channel for device in netlist.devices):
        raise HandError(f"{cell}: PC is on no channel, so its current can't be split by path")
    taken = netlist.nets()
    lines = text.splitlines()
    found = statements(text)
    start = next(index for index, (_, line) in enumerate(found) if line.split()[0].lower() == ".subckt"
                 and len(line.split()) > 1 and line.split()[1].lower() == cell.lower())

    sources, keepers, writers, added, number = {}, {}, {}, [], 0
    for indices, line in found[start + 1:]:
        fields = line.split()
        if fields[0].lower() == ".ends":
            ends = indices[0]
            break
        if fields[0][0].lower() != "x":
            continue
        if any("=" in field for field in fields[1:6]):
            raise HandError(f"{fields[0]}: a parameter stands among its nets")
        nets = [field.lower() for field in fields[1:5]]
        ends_on_clock = [position for position in (0, 2) if nets[position] == CLOCK]
        ends_on_rail = [position for position in (0, 2) if nets[position] in HIGH_RAILS | LOW_RAILS
                        and nets[2 - position] in kept]
        ends_kept = [position for position in (0, 2) if nets[position] in kept
                     and nets[2 - position] not in kept | HIGH_RAILS | LOW_RAILS | {CLOCK}]
        if len(ends_on_clock) == 2:
            raise HandError(f"{fields[0]}: both ends of its channel are on PC")
        if not ends_on_clock and not ends_on_rail and not ends_kept:
            continue
        while any(f"{prefix}_path{number}" in taken for prefix in ("pc", "keep", "write")):
            number += 1
        # each source's positive terminal faces the net that delivers the current
        if ends_on_clock:
            position = ends_on_clock[0]
            sources[f"vpath{number}"] = nets[2 - position]
            added.append(f"Vpath{number} {fields[1 + position]} pc_path{number} 0")
            fields[1 + position] = f"pc_path{number}"
        elif ends_on_rail:
            position = ends_on_rail[0]
            keepers[f"vkeep{number}"] = nets[2 - position]
            added.append(f"Vkeep{number} {fields[1 + position]} keep_path{number} 0")
            fields[1 + position] = f"keep_path{number}"
        else:
            position = ends_kept[0]
            writers[f"vwrite{number}"] = nets[position]
            added.append(f"Vwrite{number} write_path{number} {fields[1 + position]} 0")
            fields[1 + position] = f"write_path{number}"
        number += 1
        lines[indices[0]] = " ".join(fields)
        for index in indices[1:]:
            lines[index] = None

    lines[ends] = "\n".join(["* 0 V sources in series with the channels on PC, the keepers and the writers", *added,
                             lines[ends]])
    return "\n".join(line for line in lines if line is not None) + "\n", sources, keepers, writers


def path_vectors(netlist, kit, sources, keepers=None, writers=None):
    """{current vector: group} of every source on PC of pc_path_netlist in the deck's instance, {voltage vector:
    group} of the net beyond it, and {current vector: group} of every source on a keeper and on a writer, the groups
    numbered as pc_frame gives them."""
    groups = pc_groups(netlist, kit)

    def group_of(net):
        return next(index for index, nets in enumerate(groups) if net in nets)

    currents = {f"i(v.x1.{source})": group_of(beyond) for source, beyond in sources.items()}
    voltages = {f"v(x1.{beyond})": group_of(beyond) for beyond in sources.values()}
    keeps = {f"i(v.x1.{source})": group_of(net) for source, net in (keepers or {}).items()}
    writes = {f"i(v.x1.{source})": group_of(net) for source, net in (writers or {}).items()}
    return currents, voltages, keeps, writes


def measured_cycles(columns):
    times = columns["time"]
    cycles = int(math.floor((times[-1] - times[0]) / (4 * QUARTER) + 1e-9)) - WARMUP
    if cycles < 2:
        raise HandError(f"the toggling run holds {max(cycles, 0)} cycles after the warm-up, too few to write both "
                        "groups")
    return range(WARMUP, WARMUP + cycles)


def written_groups(columns, vdd, voltages):
    """{cycle: group} that each rising edge writes, the group whose nets rise by more than half of VDD over the
    rise quarter. Each group must be written in half of the cycles."""
    for name in ("time", *voltages):
        if name not in columns:
            raise HandError(f"the toggling run holds no {name}")
    if set(voltages.values()) != {0, 1}:
        raise HandError("the split needs a watched net in each of the two groups")
    times = columns["time"]
    cycles = measured_cycles(columns)
    found = {}
    for cycle in cycles:
        start = cycle * 4 * QUARTER
        stop = min(start + QUARTER, times[-1])
        risen = [set(), set()]
        for name, group in voltages.items():
            swing = energy.interpolate(times, columns[name], stop) - energy.interpolate(times, columns[name], start)
            risen[group].add(swing > vdd / 2)
        if any(len(flags) > 1 for flags in risen):
            raise HandError(f"cycle {cycle}: the nets of one group disagree on whether the edge writes it")
        written = [group for group, flags in enumerate(risen) if True in flags]
        if len(written) != 1:
            raise HandError(f"cycle {cycle}: {'no' if not written else 'each'} group rises by more than half of VDD "
                            "in the rise quarter")
        found[cycle] = written[0]
    writes = [list(found.values()).count(group) for group in (0, 1)]
    if writes[0] != writes[1]:
        raise HandError(f"the toggling run writes one group in {max(writes)} of {len(cycles)} cycles, where toggling "
                        "data writes each in turn")
    return found


def rise_split(columns, vdd, currents, voltages):
    """{account: (J, C)} a cycle that PC delivers in the rise quarter through the channels into the group that the
    edge writes (write), through those into the other group (other) and through everything else (rest)."""
    for name in ("time", "v(pc1)", "i(vpc1)", *currents):
        if name not in columns:
            raise HandError(f"the toggling run holds no {name}")
    if set(currents.values()) != {0, 1}:
        raise HandError("the split needs a channel and a watched net in each of the two groups")
    written = written_groups(columns, vdd, voltages)
    times = columns["time"]

    # ngspice counts current into the positive terminal, which is PC for the sources on the channels
    clock = columns["v(pc1)"]
    flows = {"pc": [-amps for amps in columns["i(vpc1)"]]} | {name: columns[name] for name in currents}
    powers = {name: [volts * amps for volts, amps in zip(clock, flow)] for name, flow in flows.items()}

    def rise(name, start, stop):
        return (energy.integrate(times, powers[name], start, stop),
                energy.integrate(times, flows[name], start, stop))

    totals = {account: [0.0, 0.0] for account in ("write", "other", "rest")}
    for cycle, group_written in written.items():
        start = cycle * 4 * QUARTER
        stop = min(start + QUARTER, times[-1])
        rest = list(rise("pc", start, stop))
        for name, group in currents.items():
            joules, coulombs = rise(name, start, stop)
            account = totals["write" if group == group_written else "other"]
            account[0] += joules
            account[1] += coulombs
            rest[0] -= joules
            rest[1] -= coulombs
        totals["rest"][0] += rest[0]
        totals["rest"][1] += rest[1]
    return {account: (joules / len(written), coulombs / len(written)) for account, (joules, coulombs) in totals.items()}


def keep_split(columns, vdd, keeps, writes, voltages):
    """{account: (J, C)} a cycle that VST delivers through the keepers of the group that the rising edge writes
    (write) and of the other group (other), in the rise quarter (write_rise, other_rise) and over the cycle, and the
    charge a cycle that the writers pass into the kept nets of the written group in the rise quarter (C)."""
    for name in ("time", "v(vst1)", *keeps, *writes):
        if name not in columns:
            raise HandError(f"the toggling run holds no {name}")
    if set(keeps.values()) != {0, 1} or set(writes.values()) != {0, 1}:
        raise HandError("the split needs a keeper and a writer in each of the two groups")
    written = written_groups(columns, vdd, voltages)
    times = columns["time"]
    powers = {name: [volts * amps for volts, amps in zip(columns["v(vst1)"], columns[name])] for name in keeps}
    totals = {account: [0.0, 0.0] for account in ("write_rise", "other_rise", "write", "other")}
    writer = 0.0
    for cycle, group_written in written.items():
        start = cycle * 4 * QUARTER
        for name, group in keeps.items():
            account = "write" if group == group_written else "other"
            for suffix, stop in (("_rise", start + QUARTER), ("", start + 4 * QUARTER)):
                stop = min(stop, times[-1])
                totals[account + suffix][0] += energy.integrate(times, powers[name], start, stop)
                totals[account + suffix][1] += energy.integrate(times, columns[name], start, stop)
        for name, group in writes.items():
            if group == group_written:
                writer += energy.integrate(times, columns[name], start, min(start + QUARTER, times[-1]))
    accounts = {account: (joules / len(written), coulombs / len(written)) for account, (joules, coulombs) in
                totals.items()}
    return accounts, writer / len(written)


# BENCH

DECK = Template("""\
flq hand check of ${cell}: PC gross energy, PC_N charge and VST energy of a toggling cycle

.include ${header}
.include ${netlist}

.param tq=${quarter} per={4*tq} tin=50p cload=${load} toggle=1

* POWER CLOCK
Vpc1 pc1 0 PULSE(0 {vdd} 0 {tq} {tq} {tq} {4*tq})
Vpcn1 pcn1 0 PULSE({vdd} 0 0 {tq} {tq} {tq} {4*tq})

* STATIC SUPPLIES
Vvst1 vst1 0 {vdd}
Vvdd1 vdd1 0 {vdd}

* INPUT DATA
* A changes in the middle of the low quarter, every cycle when toggle = 1.
VA a 0 PULSE(0 {vdd*toggle} {3.5*tq} {tin} {tin} {per-tin} {2*per})
VAN a_n 0 PULSE({vdd} {vdd*(1-toggle)} {3.5*tq} {tin} {tin} {per-tin} {2*per})

* CELL AND LOADS
X1 ${ports} ${cell}
Cy y 0 {cload}
Cyn y_n 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1)${paths}
alterparam toggle=1
reset
tran 10p ${stop} 0 25p
wrdata hand_${frequency}mhz_toggle.dat v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1)${paths}
alterparam toggle=0
reset
tran 10p ${stop} 0 25p
wrdata hand_${frequency}mhz_idle.dat v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1)
.endc
.end
""")
DECK_NETS = {"y": "y", "y_n": "y_n", "a": "a", "a_n": "a_n", "pc": "pc1", "pc_n": "pcn1", "vst": "vst1",
             "vdd": "vdd1", "vss": "0"}
NGSPICE_ERROR = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|doanalyses", re.I | re.M)


def write_deck(folder, netlist, header, netlist_path, load, paths=()):
    if unknown := [port for port in netlist.ports if port not in DECK_NETS]:
        raise HandError(f"{netlist.cell}: port {unknown[0].upper()} has no net in the deck")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandError("PDK_ROOT is not set, so the kit's OSDI models can't be loaded")
    osdi = [Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name for name in OSDI]
    if missing := [path for path in osdi if not path.is_file()]:
        raise HandError(f"{missing[0]}: no such OSDI model")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "hand.sp").write_text(DECK.substitute(
        cell=netlist.cell, header=Path(header).resolve(), netlist=Path(netlist_path).resolve(),
        quarter=f"{QUARTER:g}", load=f"{load:g}", stop=f"{CYCLES * 4 * QUARTER:g}", frequency=FREQUENCY_MHZ,
        ports=" ".join(DECK_NETS[port] for port in netlist.ports), paths="".join(f" {name}" for name in paths)))


def simulate(folder, ngspice):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "hand.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise HandError(f"ngspice exited with {result.returncode}, see ngspice.log")
    if match := NGSPICE_ERROR.search(log):
        raise HandError(f"ngspice: '{match.group(0).strip()}', see ngspice.log")


def measure(folder, data, vdd, currents=None, voltages=None, keeps=None, writes=None):
    """Figures a cycle of one run: PC_N charge while PC_N rises (C), VST energy (J), PC gross energy by quarter
    (J), PC net energy of the rise quarter (J), the charge that PC delivers in the rise quarter (C), the charge it
    delivers less what it takes back over the cycle (C), with currents and voltages the split of rise_split, and
    with keeps that of keep_split."""
    columns = energy.read_waveforms(Path(folder) / f"hand_{FREQUENCY_MHZ}mhz_{data}.dat")
    stop = CYCLES * 4 * QUARTER
    times = columns["time"]
    if times[-1] < stop - 1e-12:
        raise HandError(f"the {data} run ends at {times[-1] * 1e9:.3f} ns, short of {stop * 1e9:g} ns")
    if "i(vpc1)" not in columns:
        raise HandError(f"the {data} run holds no PC current")
    energies, cycles = energy.quarter_energies(columns, 4 * QUARTER, WARMUP, vdd)
    if cycles % 2:
        raise HandError(f"{cycles} cycles counted; an even count gives both outputs the same number of edges")

    delivered = [-amps for amps in columns["i(vpc1)"]]

    def charge(first, last):
        return sum(energy.integrate(times, delivered, (cycle + first) * 4 * QUARTER,
                                    min((cycle + last) * 4 * QUARTER, times[-1]))
                   for cycle in range(WARMUP, WARMUP + cycles)) / cycles

    figures = {
        "pcn_charge": sum(value for (source, account, _), value in energies.items()
                          if source == "pcn1" and account == "rising") / vdd,
        "vst_energy": sum(value for (source, account, _), value in energies.items()
                          if source == "vst1" and account == "net"),
        "pc_gross": {quarter: energies[("pc1", "gross", quarter)] for quarter in energy.QUARTERS},
        "pc_net_rise": energies[("pc1", "net", "rise")],
        "pc_rise_charge": charge(0.0, 0.25),
        "pc_kept": charge(0.0, 1.0),
        "cycles": cycles,
    }
    if currents is not None:
        figures["split"] = rise_split(columns, vdd, currents, voltages)
    if keeps:
        figures["keep"], figures["writer"] = keep_split(columns, vdd, keeps, writes or {}, voltages)
    return figures


def estimates(netlist, kit, vdd, load):
    terms, gates = pcn_estimate(netlist, kit, vdd)
    rails = {"vss": 0.0, "vdd": vdd, "vst": vdd}
    own = [output_capacitance(netlist, kit, output, vdd, rails) for output in ("y", "y_n")]
    if sum(terms.values()) <= 0:
        raise HandError("the PC_N estimate is not positive")
    pc_terms = pc_gross_estimate(netlist, kit, vdd)
    pc_charge = sum(pc_terms.values())
    if pc_charge <= 0:
        raise HandError("the PC gross estimate is not positive")
    keep_terms = keep_estimate(netlist, kit, vdd)
    return {
        # A linear ramp from 0 to V that charges a capacitance in step with its own voltage delivers the integral
        # of v dQ, which is Q V / 2 (C V^2 / 2), not Q V. That holds for the coupling to PC_N as well, whose
        # charge 2 C v also grows in step with PC.
        "pc_gross_estimate_fj": pc_charge * vdd / 2 * 1e15,
        "pc_gross_charge_fc": pc_charge * 1e15,
        **{f"pc_gross_{term}_fc": pc_terms[term] * 1e15 for term in PC_TERMS},
        "pcn_estimate_fc": sum(terms.values()) * 1e15,
        "pcn_gates": gates,
        "pcn_oxide_fc": terms["oxide"] * 1e15,
        "pcn_overlap_fc": terms["overlap"] * 1e15,
        "pcn_wiring_pc_fc": terms["wiring_pc"] * 1e15,
        "pcn_wiring_fc": terms["wiring"] * 1e15,
        "vst_load_ff": load * 1e15,
        "vst_own_y_ff": own[0] * 1e15,
        "vst_own_y_n_ff": own[1] * 1e15,
        "vst_keep_fc": sum(keep_terms.values()) * 1e15,
        **{f"vst_keep_{term}_fc": keep_terms[term] * 1e15 for term in KEEP_TERMS},
        # One rising edge a cycle of a toggling input, on Y and Y_N in turn, and the kept net that the keepers
        # charge from VST once the other group is written low. Both are charged from a static supply at VST.
        "vst_estimate_fj": ((load + sum(own) / len(own)) * vdd + sum(keep_terms.values())) * vdd * 1e15,
    }


def measured(folder, vdd, currents, voltages, keeps=None, writes=None):
    toggle = measure(folder, "toggle", vdd, currents, voltages, keeps, writes)
    idle = measure(folder, "idle", vdd)
    # The holding stage leaks as much with idle data as with toggling data, and no edge causes it
    keep = toggle.get("keep", {})
    return {
        "pcn_charge_fc": toggle["pcn_charge"] * 1e15,
        "vst_toggle_fj": toggle["vst_energy"] * 1e15,
        "vst_idle_fj": idle["vst_energy"] * 1e15,
        "vst_edge_fj": (toggle["vst_energy"] - idle["vst_energy"]) * 1e15,
        **{f"pc_gross_{quarter}_fj": toggle["pc_gross"][quarter] * 1e15 for quarter in energy.QUARTERS},
        "pc_gross_idle_rise_fj": idle["pc_gross"]["rise"] * 1e15,
        "pc_net_rise_fj": toggle["pc_net_rise"] * 1e15,
        **{f"pc_rise_{account}_fj": joules * 1e15 for account, (joules, _) in toggle["split"].items()},
        **{f"pc_rise_{account}_fc": coulombs * 1e15 for account, (_, coulombs) in toggle["split"].items()},
        "pc_rise_charge_fc": toggle["pc_rise_charge"] * 1e15,
        "pc_kept_fc": toggle["pc_kept"] * 1e15,
        **{f"vst_keep_{account}_fj": joules * 1e15 for account, (joules, _) in keep.items()},
        **{f"vst_keep_{account}_fc": coulombs * 1e15 for account, (_, coulombs) in keep.items()},
        **({"writer_rise_fc": toggle["writer"] * 1e15} if "writer" in toggle else {}),
        "hand_cycles": toggle["cycles"],
    }


def ratios(results):
    """Each simulated figure over its estimate, and the PC and VST figures without the current that flows into the
    group written low, which no estimate holds."""
    found = {
        "pcn_ratio": results["pcn_charge_fc"] / results["pcn_estimate_fc"],
        "vst_ratio": results["vst_edge_fj"] / results["vst_estimate_fj"],
        # The estimate is the charge taken while PC ramps, so it stands against the rise quarter
        "pc_gross_ratio": results["pc_gross_rise_fj"] / results["pc_gross_estimate_fj"],
        "pc_gross_ratio_without_other": ((results["pc_gross_rise_fj"] - results["pc_rise_other_fj"])
                                         / results["pc_gross_estimate_fj"]),
    }
    if "vst_keep_other_fj" in results:
        found["vst_ratio_without_other"] = ((results["vst_edge_fj"] - results["vst_keep_other_fj"])
                                            / results["vst_estimate_fj"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="PC gross energy, PC_N charge and VST edge energy of one cell "
                                                 "against estimates from its extracted netlist and the kit's model "
                                                 "cards")
    parser.add_argument("--cell", default="flq_bufn_1")
    parser.add_argument("--load-ff", type=float, default=10.0, help="load on each of Y and Y_N")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise HandError(f"{missing[0]} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise HandError(f"{folder}: no such run folder")
        vdd = spice_number(os.environ["SIGNOFF_VDD"])
        if vdd <= 0:
            raise HandError("SIGNOFF_VDD is not positive")
        netlist = read_netlist(os.environ["SIGNOFF_NETLIST"], args.cell)
        kit = Kit(os.environ["SIGNOFF_HEADER"])
        load = args.load_ff * 1e-15
        results = estimates(netlist, kit, vdd, load)
        # A 0 V source on each channel from PC and on each keeper measures its current and changes nothing else
        kept = set().union(*(pc_frame(netlist, kit).kept(group) for group in (0, 1)))
        text, sources, keepers, writers = pc_path_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), args.cell,
                                                          kept)
        (folder / "cell_paths.spice").write_text(text)
        currents, voltages, keeps, writes = path_vectors(netlist, kit, sources, keepers, writers)
        write_deck(folder, netlist, os.environ["SIGNOFF_HEADER"], folder / "cell_paths.spice", load,
                   [*currents, *voltages, *keeps, *writes])
        simulate(folder, args.ngspice)
        results.update(measured(folder, vdd, currents, voltages, keeps, writes))
        results.update(ratios(results))
    except (HandError, energy.MeasureError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
