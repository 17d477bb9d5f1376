import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_cells
from flqgen import library

BLOCK = ROOT / "blocks" / "flq_first" / "flq_first.v"
NAME = re.compile(r"[A-Za-z_]\w*")
HEADER = re.compile(r"^\s*module\s+(\w+)\s*(?:\(([^)]*)\))?\s*;", re.MULTILINE)
DECLARATION = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.MULTILINE)
PIN = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.MULTILINE | re.DOTALL)
INSTANCE = re.compile(r"^\s*(flq_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", re.MULTILINE)
CONNECTION = re.compile(r"\.(\w+)\s*\(")

# The kit's models use specify and timing-check forms that Icarus Verilog only warns about.
KIT_MESSAGES = re.compile(r"(?P<path>\S+):\d+: (?:sorry: ifnone with an edge-sensitive path is not supported\."
                          r"|warning: Timing checks are not supported and delayed signal \"\w+\" will not be driven\.)")

TAP_WITHOUT_PORTS = "module flq_tap_1 ();\nendmodule\n"


class PortError(Exception):
    pass


# PORTS OF EACH VIEW

def names(text):
    found = [name.strip() for name in text.split(",") if name.strip()]
    for name in found:
        if not NAME.fullmatch(name):
            raise PortError(f"can't read the port name {name!r}")
    return found


def module_ports(text):
    """[(port, direction)] of the only module in text, in the order of its header."""
    headers = HEADER.findall(text)
    if len(headers) != 1:
        raise PortError(f"{len(headers)} module headers instead of one")
    ports = names(headers[0][1])
    directions = {}
    for direction, declared in DECLARATION.findall(text):
        for name in names(declared):
            if name in directions:
                raise PortError(f"port {name} is declared twice")
            directions[name] = direction
    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise PortError(f"no direction for {', '.join(undeclared)}")
    stray = [name for name in directions if name not in ports]
    if stray:
        raise PortError(f"{', '.join(stray)} declared but not in the module header")
    return [(port, directions[port]) for port in ports]


def lef_signal_pins(text):
    """[(pin, direction)] of the pins that carry no supply (USE SIGNAL or CLOCK), in the order of the LEF."""
    pins = PIN.findall(text)
    if not pins:
        raise PortError("no PIN in the LEF")
    found = []
    for name, body in pins:
        direction = re.search(r"^\s*DIRECTION (\w+) ;", body, re.MULTILINE)
        use = re.search(r"^\s*USE (\w+) ;", body, re.MULTILINE)
        if not direction or not use:
            raise PortError(f"pin {name} has no DIRECTION or no USE")
        if use[1] in ("SIGNAL", "CLOCK"):
            found.append((name, direction[1].lower()))
        elif use[1] not in ("POWER", "GROUND"):
            raise PortError(f"pin {name} has USE {use[1]}")
    return found


def instance_pins(text):
    """{(master, instance): [pin]} for every instance of a flqgen cell, read from its named connections."""
    starts = re.findall(r"^\s*flq_\w+\s+\w+", text, re.MULTILINE)
    instances = INSTANCE.findall(text)
    if len(instances) != len(starts):
        raise PortError(f"{len(starts)} flqgen instances start, {len(instances)} can be read")
    found = {}
    for master, name, body in instances:
        pins = CONNECTION.findall(body)
        if body.strip() and not pins:
            raise PortError(f"{name} connects by order, which can't be compared with ports")
        found[(master, name)] = pins
    return found


# ELABORATION

def kit_models():
    files = [kit_cells() / "verilog" / "sg13g2_stdcell.v", kit_cells() / "verilog" / "sg13g2_udp.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        pytest.fail(f"the kit's Verilog models are missing: {', '.join(missing)}")
    return files


def elaborate(models, out):
    """Every line that Icarus Verilog prints while it elaborates flq_first, bar the kit's known warnings."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    kit = kit_models()
    command = ["iverilog", "-g2012", "-s", "flq_first", "-o", str(out / "flq_first.vvp"), str(BLOCK),
               *map(str, models), *map(str, kit)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    problems = []
    for line in (result.stdout + result.stderr).splitlines():
        known = KIT_MESSAGES.fullmatch(line)
        if not (known and pathlib.Path(known["path"]) in kit):
            problems.append(line)
    if result.returncode and not problems:
        problems.append(f"iverilog exited {result.returncode} and printed nothing else")
    return problems


def shipped_models():
    return sorted((ROOT / "verilog").glob("*.v"))


# SHIPPED VIEWS

@pytest.mark.parametrize("name", library.names())
def test_model_ports_are_the_lef_signal_pins(name):
    model = module_ports((ROOT / "verilog" / f"{name}.v").read_text())
    assert model == lef_signal_pins((ROOT / "lef" / f"{name}.lef").read_text())


def test_flq_first_connects_only_ports_of_the_models():
    connected = instance_pins(BLOCK.read_text())
    assert set(library.names()) <= {master for master, _ in connected}
    unknown = []
    for (master, name), pins in connected.items():
        ports = [port for port, _ in module_ports((ROOT / "verilog" / f"{master}.v").read_text())]
        unknown += [f"{name}.{pin} ({master})" for pin in pins if pin not in ports]
    assert not unknown


def test_flq_first_elaborates_with_the_shipped_models(tmp_path):
    assert elaborate(shipped_models(), tmp_path) == []


# PLANTED MODELS

TAP_PINS = [("PC", "input"), ("PC_N", "input")]


@pytest.mark.parametrize("text", [
    TAP_WITHOUT_PORTS,
    "module flq_tap_1 (PC_N, PC);\n  input PC_N, PC;\nendmodule\n",
    "module flq_tap_1 (PC, PC_N);\n  input PC;\n  output PC_N;\nendmodule\n",
    "module flq_tap_1 (PC, PC_N, VST);\n  input PC, PC_N;\n  inout VST;\nendmodule\n",
])
def test_a_wrong_tap_model_differs_from_the_lef(text):
    assert lef_signal_pins((ROOT / "lef" / "flq_tap_1.lef").read_text()) == TAP_PINS
    assert module_ports(text) != TAP_PINS


def test_flq_first_does_not_elaborate_with_a_tap_model_without_ports(tmp_path):
    models = []
    for path in shipped_models():
        copy = tmp_path / path.name
        copy.write_text(TAP_WITHOUT_PORTS if path.name == "flq_tap_1.v" else path.read_text())
        models.append(copy)
    problems = elaborate(models, tmp_path)
    assert any("port ``PC'' is not a port of tap_0" in line for line in problems), problems


@pytest.mark.parametrize("status, printed, problem", [
    (0, "{kit}:12: warning: some other warning.\n", "{kit}:12: warning: some other warning."),
    (1, "{kit}:42: sorry: ifnone with an edge-sensitive path is not supported.\n", "iverilog exited 1 and printed nothing else"),
])
def test_elaboration_reports_what_it_does_not_know(tmp_path, monkeypatch, status, printed, problem):
    kit = kit_models()[0]
    monkeypatch.setattr(subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, status, "", printed.format(kit=kit)))
    assert elaborate(shipped_models(), tmp_path) == [problem.format(kit=kit)]


# UNREADABLE INPUTS

@pytest.mark.parametrize("text, message", [
    ("", "0 module headers"),
    ("module a (X);\n  input X;\nendmodule\nmodule b (X);\n  input X;\nendmodule\n", "2 module headers"),
    ("module a (X, Y);\n  input X;\nendmodule\n", "no direction for Y"),
    ("module a (X);\n  input X, Y;\nendmodule\n", "Y declared but not in the module header"),
    ("module a (X);\n  input X;\n  output X;\nendmodule\n", "declared twice"),
    ("module a (X[0]);\n  input X;\nendmodule\n", "can't read the port name"),
])
def test_an_unreadable_model_fails(text, message):
    with pytest.raises(PortError, match=re.escape(message)):
        module_ports(text)


@pytest.mark.parametrize("text, message", [
    ("MACRO flq_tap_1\nEND flq_tap_1\n", "no PIN"),
    ("  PIN PC\n    DIRECTION INPUT ;\n  END PC\n", "no DIRECTION or no USE"),
    ("  PIN PC\n    DIRECTION INPUT ;\n    USE ANALOG ;\n  END PC\n", "USE ANALOG"),
])
def test_an_unreadable_lef_fails(text, message):
    with pytest.raises(PortError, match=re.escape(message)):
        lef_signal_pins(text)


@pytest.mark.parametrize("text, message", [
    ("  flq_tap_1 tap_0 (.PC(PC), .PC_N(PC_N))\n", "1 flqgen instances start, 0 can be read"),
    ("  flq_tap_1 tap_0 (PC, PC_N);\n", "tap_0 connects by order"),
])
def test_an_unreadable_instance_fails(text, message):
    with pytest.raises(PortError, match=re.escape(message)):
        instance_pins(text)
