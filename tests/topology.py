import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?$", re.IGNORECASE)
NET = re.compile(r"^[\w<>\[\]:.#!$/-]+$")
KEY = re.compile(r"^[A-Za-z_]\w*$")
PARTIAL_SEARCH_STEPS = 200_000


class NetlistError(Exception):
    pass


class TopologyMismatch(AssertionError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: tuple
    line: int

    def text(self):
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    origin: str


@dataclass(frozen=True)
class BulkDifference:
    reference_device: str
    candidate_device: str
    reference_bulk: str
    expected_bulk: str  # reference bulk in candidate net names
    candidate_bulk: str


@dataclass
class Comparison:
    pairs: dict  # reference device name to candidate device name
    net_map: dict  # reference internal net to candidate internal net
    bulk_differences: list


# PARSER

def logical_lines(text, origin):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def parse_parameters(tokens, where, numeric):
    parameters = {}
    for token in tokens:
        key, separator, value = token.partition("=")
        if not separator or not KEY.match(key) or not value or "=" in value:
            raise NetlistError(f"{where}: cannot read parameter {token!r}")
        if key.lower() in parameters:
            raise NetlistError(f"{where}: parameter {key} given twice")
        if numeric and not NUMBER.match(value):
            raise NetlistError(f"{where}: parameter {key}={value} is not a number")
        parameters[key.lower()] = value
    return tuple(sorted(parameters.items()))


def parse_device(number, line, origin, models, numeric):
    where = f"{origin}:{number}"
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) != 5:
        raise NetlistError(
            f"{where}: {tokens[0]} must read NAME DRAIN GATE SOURCE BULK MODEL, found {len(positional)} "
            f"fields after the name: {line!r}"
        )

    *nets, model = positional
    for net in nets:
        if not NET.match(net):
            raise NetlistError(f"{where}: {net!r} is not a net name")
    if model not in models:
        raise NetlistError(f"{where}: model {model!r} is not one of {', '.join(sorted(models))}")

    parameters = parse_parameters(tokens[1 + len(positional):], where, numeric)
    return Device(tokens[0], *nets, model, parameters, number)


def parse_netlist(text, origin, models, numeric_parameters, device_letters="mx"):
    subcircuits = {}
    current = None
    seen_devices = set()

    for number, line in logical_lines(text, origin):
        where = f"{origin}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 3:
                raise NetlistError(f"{where}: .subckt needs a name and ports")
            name, ports = tokens[1], tokens[2:]
            if any("=" in port or not NET.match(port) for port in ports):
                raise NetlistError(f"{where}: cannot read the ports of .subckt {name}")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: .subckt {name} lists a port twice")
            if name in subcircuits:
                raise NetlistError(f"{where}: .subckt {name} defined twice")
            current = Subcircuit(name, ports, [], origin)
            seen_devices = set()

        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise NetlistError(f"{where}: {line!r} does not close .subckt {current.name}")
            if not current.devices:
                raise NetlistError(f"{where}: .subckt {current.name} has no devices")
            subcircuits[current.name] = current
            current = None

        elif keyword[0] in "mx":
            if current is None:
                raise NetlistError(f"{where}: device {tokens[0]} outside any .subckt")
            if keyword[0] not in device_letters.lower():
                raise NetlistError(
                    f"{where}: device {tokens[0]} in a netlist of {' or '.join(device_letters.upper())} lines")
            device = parse_device(number, line, origin, models, numeric_parameters)
            if device.name.lower() in seen_devices:
                raise NetlistError(f"{where}: device {device.name} defined twice")
            seen_devices.add(device.name.lower())
            current.devices.append(device)

        else:
            raise NetlistError(f"{where}: cannot read {line!r}")

    if current is not None:
        raise NetlistError(f"{origin}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{origin}: no .subckt found")
    return subcircuits


def load_subcircuit(path, name, models, numeric_parameters, device_letters="mx"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not UTF-8 text ({error})") from None

    subcircuits = parse_netlist(text, path.name, models, numeric_parameters, device_letters)
    if name not in subcircuits:
        raise NetlistError(f"{path}: no .subckt {name} (found {', '.join(subcircuits)})")
    return subcircuits[name]


# MATCHER

class Matcher:
    def __init__(self, reference, candidate, port_map, model_map):
        self.reference = reference
        self.candidate = candidate
        self.port_map = dict(port_map)
        self.model_map = dict(model_map)
        self.candidate_ports = set(candidate.ports)

        self.net_map = {}
        self.taken = set()
        self.used = set()
        self.assignment = {}
        self.order = self.search_order()

    def search_order(self):
        known = set(self.port_map)
        remaining = list(self.reference.devices)
        order = []
        while remaining:
            best = max(remaining, key=lambda device: sum(
                net in known for net in (device.drain, device.gate, device.source)))
            remaining.remove(best)
            order.append(best)
            known.update((best.drain, best.gate, best.source))
        return order

    def bind(self, reference_net, candidate_net, added):
        if reference_net in self.port_map:
            return self.port_map[reference_net] == candidate_net
        if reference_net in self.net_map:
            return self.net_map[reference_net] == candidate_net
        if candidate_net in self.candidate_ports or candidate_net in self.taken:
            return False
        self.net_map[reference_net] = candidate_net
        self.taken.add(candidate_net)
        added.append(reference_net)
        return True

    def unbind(self, added):
        for net in added:
            self.taken.discard(self.net_map.pop(net))

    def orientations(self, reference, candidate):
        # Drain and source are interchangeable, so both ways round are tried.
        if self.model_map.get(reference.model) != candidate.model:
            return
        ways = [(candidate.drain, candidate.source)]
        if candidate.drain != candidate.source:
            ways.append((candidate.source, candidate.drain))
        for drain, source in ways:
            added = []
            try:
                if (self.bind(reference.gate, candidate.gate, added)
                        and self.bind(reference.drain, drain, added)
                        and self.bind(reference.source, source, added)):
                    yield
            finally:
                self.unbind(added)

    def translate(self, net):
        return self.port_map.get(net, self.net_map.get(net))

    def bulk_differences(self):
        found = []
        for reference in self.reference.devices:
            candidate = self.assignment[reference.name]
            expected = self.translate(reference.bulk)
            if expected != candidate.bulk:
                found.append(BulkDifference(
                    reference.name, candidate.name, reference.bulk,
                    expected if expected is not None else f"?{reference.bulk}", candidate.bulk))
        return found

    def exact(self):
        best = None

        def search(index):
            nonlocal best
            if index == len(self.order):
                differences = self.bulk_differences()
                if best is None or len(differences) < len(best.bulk_differences):
                    best = Comparison(
                        {name: device.name for name, device in self.assignment.items()},
                        dict(self.net_map), differences)
                return not differences

            reference = self.order[index]
            for position, candidate in enumerate(self.candidate.devices):
                if position in self.used:
                    continue
                for _ in self.orientations(reference, candidate):
                    self.used.add(position)
                    self.assignment[reference.name] = candidate
                    done = search(index + 1)
                    del self.assignment[reference.name]
                    self.used.discard(position)
                    if done:
                        return True
            return False

        if len(self.reference.devices) == len(self.candidate.devices):
            search(0)
        return best

    def largest_partial(self):
        # A reference device may be left out here, so the search is capped.
        # The report then names what could not be placed rather than timing out.
        best = {"pairs": {}, "net_map": {}}
        steps = 0

        def search(index):
            nonlocal steps
            steps += 1
            if steps > PARTIAL_SEARCH_STEPS:
                return
            if len(self.assignment) > len(best["pairs"]):
                best["pairs"] = dict(self.assignment)
                best["net_map"] = dict(self.net_map)
            if index == len(self.order):
                return
            if len(self.assignment) + len(self.order) - index <= len(best["pairs"]):
                return

            reference = self.order[index]
            for position, candidate in enumerate(self.candidate.devices):
                if position in self.used:
                    continue
                for _ in self.orientations(reference, candidate):
                    self.used.add(position)
                    self.assignment[reference.name] = candidate
                    search(index + 1)
                    del self.assignment[reference.name]
                    self.used.discard(position)
            search(index + 1)

        search(0)
        return best["pairs"], best["net_map"]


# COMPARISON

def check_ports(reference, candidate, port_map):
    unmapped = [port for port in reference.ports if port not in port_map]
    if unmapped:
        raise TopologyMismatch(f"{reference.name}: no mapping for thesis ports {', '.join(unmapped)}")

    expected = set(port_map.values())
    missing = sorted(expected - set(candidate.ports))
    extra = sorted(set(candidate.ports) - expected)
    if missing or extra:
        raise TopologyMismatch(
            f"{candidate.name} ports differ from {reference.name}: "
            f"missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'}")


def mismatch_report(reference, candidate, port_map, model_map, pairs, net_map):
    def ours(net):
        return port_map.get(net) or net_map.get(net) or f"?{net}"

    placed = {device.name for device in pairs.values()}
    lines = [
        f"{candidate.name} ({candidate.origin}) does not match {reference.name} ({reference.origin}): "
        f"{len(reference.devices)} thesis devices, {len(candidate.devices)} of ours, "
        f"at most {len(pairs)} matched by gate, drain/source and type"]

    lines.append("thesis devices without a counterpart, in our net names (? marks an unmatched internal net):")
    for device in reference.devices:
        if device.name not in pairs:
            lines.append(
                f"  {device.name}: D={ours(device.drain)} G={ours(device.gate)} "
                f"S={ours(device.source)} {model_map.get(device.model, device.model)}")

    lines.append("our devices without a counterpart:")
    for device in candidate.devices:
        if device.name not in placed:
            lines.append(f"  {device.text()} (line {device.line})")
    return "\n".join(lines)


def compare(reference, candidate, port_map, model_map):
    check_ports(reference, candidate, port_map)

    unknown = sorted({device.model for device in reference.devices} - set(model_map))
    if unknown:
        raise TopologyMismatch(f"{reference.name}: no model mapping for {', '.join(unknown)}")

    comparison = Matcher(reference, candidate, port_map, model_map).exact()
    if comparison is not None:
        return comparison

    pairs, net_map = Matcher(reference, candidate, port_map, model_map).largest_partial()
    raise TopologyMismatch(mismatch_report(reference, candidate, port_map, model_map, pairs, net_map))
