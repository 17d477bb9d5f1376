#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(REPO / "benches" / "prelayout"))
import energy  # noqa: E402
import hand  # noqa: E402
import run_prelayout  # noqa: E402

MAX_JOBS = 3
STYLES = ("base", "half", "keep", "clocked", "nokeep")
KEEPER_STYLES = ("half", "keep", "clocked")
REMOVING_STYLES = ("half", "clocked", "nokeep")   # styles without the PC_N transmission-gate devices
MIN_WIDTH = 0.15    # um, LV MOS of the kit
MIN_LENGTH = 0.13   # um
CLOCKED_LENGTH = 0.13   # um, the PC-gated device in series with a clocked keeper

# STAGE_TRAP RUNS
# The names and counts of benches/stage/stage_trap.sp and of its post line in signoff/first.toml.
PREFIX = "trap"
DATA = ("toggle", "idle")
STAGES = 4
WARMUP = 2
SOURCES = ("pc_net", "pcn", "vst", "vdd")
HEADLINE = ("energy_fj", "idle_energy_fj", "energy_50mhz_fj", "idle_energy_50mhz_fj")

# RACE RUNS
RACE_DECKS = ("chain_5ns", "xor2n_5ns", "and2n_5ns")
RACE_CORNER = "ff"


class CandidateError(Exception):
    pass


# CANDIDATES
# Widths and lengths in um. The keeper size and the pull-up width apply to the cells of both types, and the PC_N
# transmission-gate width to every type whose style keeps those devices.

@dataclasses.dataclass(frozen=True)
class Candidate:
    n_style: str = "base"
    p_style: str = "base"
    keeper_width: float | None = None
    keeper_length: float | None = None
    pcn_width: float | None = None
    pullup_width: float | None = None

    def style(self, kind):
        return self.n_style if kind == "n" else self.p_style

    def check(self):
        for kind in ("n", "p"):
            if self.style(kind) not in STYLES:
                raise CandidateError(f"unknown {kind.upper()}-type style '{self.style(kind)}', "
                                     f"expected one of {', '.join(STYLES)}")
        keepers = {self.n_style, self.p_style} & set(KEEPER_STYLES)
        sized = (self.keeper_width, self.keeper_length) != (None, None)
        if keepers and None in (self.keeper_width, self.keeper_length):
            raise CandidateError(f"the style {sorted(keepers)[0]} needs a keeper width and length")
        if sized and not keepers:
            raise CandidateError("a keeper size is given, but neither style has a keeper")
        if self.pcn_width is not None and self.n_style in REMOVING_STYLES and self.p_style in REMOVING_STYLES:
            raise CandidateError("a PC_N transmission-gate width is given, but both styles remove those devices")
        for name, value, least in (("keeper width", self.keeper_width, MIN_WIDTH),
                                   ("keeper length", self.keeper_length, MIN_LENGTH),
                                   ("PC_N transmission-gate width", self.pcn_width, MIN_WIDTH),
                                   ("pull-up width", self.pullup_width, MIN_WIDTH)):
            if value is not None and not (math.isfinite(value) and value >= least - 1e-9):
                raise CandidateError(f"the {name} {value} um is below the kit's {least} um")
        return self

    def label(self):
        text = f"n_{self.n_style}_p_{self.p_style}"
        if self.keeper_width is not None:
            text += f"_keeper_{self.keeper_width:g}_{self.keeper_length:g}"
        if self.pcn_width is not None:
            text += f"_pcn_{self.pcn_width:g}"
        if self.pullup_width is not None:
            text += f"_pullup_{self.pullup_width:g}"
        return text

    def describe(self):
        parts = [f"N {self.n_style}", f"P {self.p_style}"]
        if self.keeper_width is not None:
            parts.append(f"keeper {self.keeper_width:g}/{self.keeper_length:g} um")
        if self.pcn_width is not None:
            parts.append(f"PC_N transmission gates {self.pcn_width:g} um")
        if self.pullup_width is not None:
            parts.append(f"pull-ups {self.pullup_width:g} um")
        return ", ".join(parts)


CANDIDATES = {
    "base": Candidate(),
    "half_both": Candidate("half", "half", 0.15, 0.6),
    "half_n_015_06": Candidate("half", "base", 0.15, 0.6),
    "half_n_015_03": Candidate("half", "base", 0.15, 0.3),
    "half_n_015_013": Candidate("half", "base", 0.15, 0.13),
    "half_n_03_013": Candidate("half", "base", 0.3, 0.13),
    "half_n_03_026": Candidate("half", "base", 0.3, 0.26),
    "half_n_056_013": Candidate("half", "base", 0.56, 0.13),
    "half_n_keep_p": Candidate("half", "keep", 0.15, 0.6),
    "keep_both": Candidate("keep", "keep", 0.15, 0.6),
    "clocked_n": Candidate("clocked", "base", 0.3, 0.13),
    "clocked_both": Candidate("clocked", "clocked", 0.15, 0.6),
    "nokeep_n": Candidate("nokeep", "base"),
    "narrow_pcn": Candidate(pcn_width=0.15),
    "pullup_030": Candidate(pullup_width=0.30),
}


def named(name):
    if name not in CANDIDATES:
        raise CandidateError(f"unknown candidate '{name}', expected one of {', '.join(CANDIDATES)}")
    return CANDIDATES[name].check()


# NETLIST EDITS

class Device:
    def __init__(self, line, number):
        fields = line.split()
        if len(fields) < 6 or any("=" in field for field in fields[:6]):
            raise CandidateError(f"line {number}: '{line}' is not X NAME D G S B MODEL with parameters")
        if any(not re.fullmatch(r"\w+=\S+", field) for field in fields[6:]):
            raise CandidateError(f"line {number}: '{line}' has a parameter that is not NAME=VALUE")
        self.line = line
        self.number = number
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.parameters = {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields[6:]}
        kinds = [kind for kind in ("nmos", "pmos") if kind in self.model.lower()]
        self.kind = kinds[0] if len(kinds) == 1 else None
        if self.kind:
            self.width = self.number_of("w")
            if self.width is None:
                raise CandidateError(f"line {number}: {self.name} has no width")

    def number_of(self, name):
        if name not in self.parameters:
            return None
        try:
            return hand.spice_number(self.parameters[name])
        except hand.HandError as error:
            raise CandidateError(f"line {self.number}: {self.name} {name}: {error}") from None

    def joins(self, first, second):
        return {self.drain.lower(), self.source.lower()} == {first, second}

    def resized(self, width):
        """The line with the width in um, and AD and AS scaled with it."""
        scale = width * 1e-6 / self.width
        line, found = re.subn(r"(?i)(?<=\sw=)\S+", f"{width:g}u", self.line)
        if found != 1:
            raise CandidateError(f"line {self.number}: can't set the width of {self.name}")
        for name in ("ad", "as"):
            if name not in self.parameters:
                continue
            self.number_of(name)
            value, suffix = re.fullmatch(r"(.*?)([a-z]*)", self.parameters[name], re.IGNORECASE).groups()
            scaled = f"{float(value) * scale:.4g}{suffix}"
            line = re.sub(rf"(?i)(?<=\s{name}=)\S+", scaled, line)
        return line


def logical_lines(text):
    """(first line number, text) of every line, continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise CandidateError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw))
    return lines


class Cell:
    def __init__(self, header, number):
        fields = header.split()
        if len(fields) < 2:
            raise CandidateError(f"line {number}: .subckt without a name")
        self.name = fields[1]
        self.ports = {field.lower(): field for field in fields[2:] if "=" not in field}
        self.lines = [(number, header)]
        self.devices = []

    def add(self, number, line):
        self.lines.append((number, line))
        if line.strip()[:1].lower() == "x":
            self.devices.append(Device(line.strip(), number))

    def spelled(self, net):
        for device in self.devices:
            for name in (device.drain, device.gate, device.source, device.bulk):
                if name.lower() == net:
                    return name
        return self.ports.get(net, net)

    def port(self, net):
        if net not in self.ports:
            raise CandidateError(f"{self.name}: no port {net.upper()}")
        return self.ports[net]

    def holding(self):
        return {"eval", "held", "eval_n", "held_n"} <= {
            name.lower() for device in self.devices for name in (device.drain, device.source)}

    def transmission_gates(self, gate):
        """{side: [devices]} of the devices gated by gate between eval and held, and between eval_n and held_n."""
        return {f"held{side}": [device for device in self.devices if device.kind and device.gate.lower() == gate
                                and device.joins(f"eval{side}", f"held{side}")] for side in ("", "_n")}

    def kind(self):
        """n when the PC-gated transmission gates are nmos (transparent while PC is high), p when they are pmos."""
        clocked = {device.kind for devices in self.transmission_gates("pc").values() for device in devices}
        if clocked == {"nmos"}:
            return "n"
        if clocked == {"pmos"}:
            return "p"
        raise CandidateError(f"{self.name}: the transmission gates on PC are {sorted(clocked) or 'missing'}, "
                             f"so the cell is neither N-type nor P-type")

    def outputs(self, kind, supply):
        """{output: [devices]} of the devices of kind between supply and Y, and between supply and Y_N."""
        return {output.upper(): [device for device in self.devices
                                 if device.kind == kind and device.joins(supply, output)] for output in ("y", "y_n")}


def found_on_each(cell, groups, what):
    for side, devices in groups.items():
        if not devices:
            raise CandidateError(f"{cell.name}: no {what} on {side}")
    return [device for devices in groups.values() for device in devices]


def keeper_lines(cell, kind, candidate):
    """Cross-coupled keepers on held and held_n: pmos from VST in an N-type cell, nmos to VSS in a P-type one."""
    if kind == "n":
        supply, bulk = cell.port("vst"), cell.port("vdd")
        model = found_on_each(cell, cell.outputs("pmos", "vst"), "holding pull-up")[0].model
    else:
        supply, bulk = cell.port("vss"), cell.port("vss")
        model = found_on_each(cell, cell.outputs("nmos", "vss"), "holding pull-down")[0].model
    held, held_n = cell.spelled("held"), cell.spelled("held_n")
    width, length = candidate.keeper_width, candidate.keeper_length
    names = {device.name.lower() for device in cell.devices}
    nets = {name.lower() for device in cell.devices for name in (device.drain, device.gate, device.source)}
    if names & {"xkeep1", "xkeep2", "xkeepclk"} or "keep_tail" in nets:
        raise CandidateError(f"{cell.name}: the keeper names XKEEP1, XKEEP2, XKEEPCLK or keep_tail are taken")
    # The keepers have no layout, so they carry no AD, AS or wiring and keep the model's pre_layout default, as the
    # study's runs did. Their junction and wiring load on held and held_n is therefore only the model's estimate.
    sizes = f"{model} w={width:g}u l={length:g}u ng=1 m=1"
    lines = []
    if candidate.style(kind) == "clocked":
        lines.append(f"XKEEPCLK keep_tail {cell.port('pc')} {supply} {bulk} {model} "
                     f"w={width:g}u l={CLOCKED_LENGTH:g}u ng=1 m=1")
        supply = "keep_tail"
    lines.append(f"XKEEP1 {held} {held_n} {supply} {bulk} {sizes}")
    lines.append(f"XKEEP2 {held_n} {held} {supply} {bulk} {sizes}")
    return lines


def edit_cell(cell, candidate):
    """The cell's lines with the candidate's holding stage; the lines unchanged for a cell without one."""
    if not cell.holding():
        return [line for _, line in cell.lines]
    kind = cell.kind()
    style = candidate.style(kind)
    removed, replaced = set(), {}

    gates_on_pcn = cell.transmission_gates("pc_n")
    if style in REMOVING_STYLES:
        removed |= {device.number for device in found_on_each(cell, gates_on_pcn, "transmission gate on PC_N")}
    elif candidate.pcn_width is not None:
        for device in found_on_each(cell, gates_on_pcn, "transmission gate on PC_N"):
            replaced[device.number] = device.resized(candidate.pcn_width)

    if candidate.pullup_width is not None:
        for device in found_on_each(cell, cell.outputs("pmos", "vst"), "holding pull-up"):
            replaced[device.number] = device.resized(candidate.pullup_width)

    added = keeper_lines(cell, kind, candidate) if style in KEEPER_STYLES else []
    lines = []
    for number, line in cell.lines[:-1]:
        if number not in removed:
            lines.append(replaced.get(number, line))
    return lines + added + [cell.lines[-1][1]]


def edit_netlist(text, candidate):
    """A cell netlist with the candidate applied to every cell that has a holding stage."""
    candidate.check()
    lines, cell, holding = [], None, 0
    for number, line in logical_lines(text):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            if cell:
                raise CandidateError(f"line {number}: .subckt inside {cell.name}")
            cell = Cell(line, number)
        elif cell is None:
            lines.append(line)
        elif keyword == ".ends":
            cell.lines.append((number, line))
            lines += edit_cell(cell, candidate)
            holding += cell.holding()
            cell = None
        else:
            cell.add(number, line)
    if cell:
        raise CandidateError(f"{cell.name} has no .ends")
    if not holding and candidate != Candidate():
        raise CandidateError("no cell with a holding stage (eval, held, eval_n, held_n) to edit")
    return "\n".join(lines) + "\n"


# RUNS

def ngspice(folder, deck):
    """Run ngspice on one thread; (return code, log text, core-seconds)."""
    environment = dict(os.environ, PDK=run_prelayout.PDK, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / "ngspice.log").read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def single_thread(spiceinit):
    """The kit's .spiceinit leaves num_threads unset; set it to one, as the sign-off .spiceinit does."""
    text = spiceinit.read_text()
    if not re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        spiceinit.write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


# ENERGY MODE

def deck_vdd(deck):
    """The last .param vdd of run.sp, which is the one ngspice keeps; sign-off sets the corner's after the bench's."""
    values = re.findall(r"(?im)^\.param\b.*?\bvdd\s*=\s*(\S+)", deck)
    if not values:
        raise CandidateError("run.sp sets no vdd")
    try:
        vdd = float(values[-1])
    except ValueError:
        raise CandidateError(f"run.sp sets vdd to '{values[-1]}', not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise CandidateError(f"run.sp sets vdd to {values[-1]}")
    return vdd


def spiceinit_of(run):
    """The sign-off .spiceinit: spice/ of the sim folder, three levels above a corner's run folder."""
    path = run.parent.parent.parent / "spice" / ".spiceinit"
    if not path.is_file():
        raise CandidateError(f"{path}: no sign-off .spiceinit for the run folder {run}")
    return path


def prepare_energy(run, name, candidate, out, vdd=None):
    run = Path(run).resolve()
    for file in ("run.sp", "cells.spice"):
        if not (run / file).is_file():
            raise CandidateError(f"{run}: no {file}, so this is not a stage_trap run folder")
    deck = (run / "run.sp").read_text()
    if not re.search(r"(?im)^\.include\s+cells\.spice\s*$", deck):
        raise CandidateError(f"{run}/run.sp does not include cells.spice")
    corner_vdd = deck_vdd(deck)
    if vdd is not None and abs(vdd - corner_vdd) > 1e-9:
        raise CandidateError(f"--vdd {vdd} differs from the {corner_vdd} V of {run}/run.sp")
    spiceinit = spiceinit_of(run)
    cells = edit_netlist((run / "cells.spice").read_text(), candidate)

    folder = Path(out) / "energy" / name / run.name
    fresh(folder)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(spiceinit, folder / ".spiceinit")
    single_thread(folder / ".spiceinit")
    (folder / "candidate.txt").write_text(f"candidate = {name}\ndescription = {candidate.describe()}\n"
                                          f"run = {run}\nvdd = {corner_vdd:g}\n")
    return {"mode": "energy", "candidate": name, "corner": run.name, "folder": folder, "vdd": corner_vdd}


def measure_energy(folder, vdd, returncode, log):
    """Headline figures and per-source totals at 100 MHz of a finished run."""
    if returncode != 0 or run_prelayout.NGSPICE_ERROR.search(log):
        raise CandidateError(f"ngspice failed in {folder}, see ngspice.log")
    runs = [(f"{PREFIX}_{megahertz}mhz_{data}", megahertz) for megahertz in (100, 50) for data in DATA]
    try:
        figures = energy.measure(folder, runs, STAGES, WARMUP, vdd)
        shown = energy.headline(figures, PREFIX, DATA)
        supply = energy.read_waveforms(Path(folder) / f"{runs[0][0]}.dat").get("v(vst1)")
    except energy.MeasureError as error:
        raise CandidateError(f"{folder}: {error}") from None
    if not supply or max(abs(volts - vdd) for volts in supply) > 1e-3:
        raise CandidateError(f"{folder}: v(vst1) is not the {vdd:g} V of run.sp")
    for data in DATA:
        for source in SOURCES:
            name = f"{PREFIX}_100mhz_{data}_{source}_fj"
            if name not in figures:
                raise CandidateError(f"{folder}: no figure {name}")
            shown[name] = figures[name]
    return shown


def run_energy(job):
    returncode, log, seconds = ngspice(job["folder"], "run.sp")
    job = dict(job, seconds=seconds)
    try:
        job["figures"] = measure_energy(job["folder"], job["vdd"], returncode, log)
    except CandidateError as error:
        job["error"] = str(error)
    return job


# RACE MODE

def prepare_race(views, name, candidate, deck, out):
    views = Path(views).resolve()
    folder = Path(out) / "race" / name / f"{deck}_{RACE_CORNER}"
    cells, _ = run_prelayout.deck_files(deck)
    edited = {}
    for cell in cells:
        view = views / f"{cell}.spice"
        if not view.is_file():
            raise CandidateError(f"{views}: no view {cell}.spice for the deck {deck}")
        edited[cell] = edit_netlist(view.read_text(), candidate)
    run_prelayout.prepare(folder, deck, RACE_CORNER, {}, "")
    for cell, text in edited.items():
        (folder / f"{cell}.spice").write_text(text)
    single_thread(folder / ".spiceinit")
    (folder / "candidate.txt").write_text(f"candidate = {name}\ndescription = {candidate.describe()}\n"
                                          f"views = {views}\ndeck = {deck}\ncorner = {RACE_CORNER}\n")
    return {"mode": "race", "candidate": name, "deck": deck, "folder": folder}


def run_race(job):
    returncode, log, seconds = ngspice(job["folder"], run_prelayout.DECKS[job["deck"]].file)
    figures, failed = run_prelayout.judge(log, "", returncode, run_prelayout.DECKS[job["deck"]].limits)
    return dict(job, seconds=seconds, figures=figures, failed=failed, verdict="FAIL" if failed else "PASS")


# TABLES

def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def shown_path(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(REPO)) if folder.is_relative_to(REPO) else str(folder)


def energy_tables(results):
    lines = ["| Candidate | Corner | energy_fj | idle_energy_fj | energy_50mhz_fj | idle_energy_50mhz_fj | Run |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        figures = result.get("figures", {})
        values = " | ".join(number(figures.get(name)) for name in HEADLINE)
        lines.append(f"| {result['candidate']} | {result['corner']} | {values} | {shown_path(result['folder'])} |")
    lines += ["", "Per source at 100 MHz, in fJ a stage a cycle:", "",
              "| Candidate | Corner | " + " | ".join(f"{data} {source}" for data in DATA for source in SOURCES) + " |",
              "|---|---|" + "---|" * (len(DATA) * len(SOURCES))]
    for result in results:
        figures = result.get("figures", {})
        values = " | ".join(number(figures.get(f"{PREFIX}_100mhz_{data}_{source}_fj"))
                            for data in DATA for source in SOURCES)
        lines.append(f"| {result['candidate']} | {result['corner']} | {values} |")
    return lines


RACE_COLUMNS = ("word_errors", "swing_bufp_pct", "out_high_min_pct", "out_low_max_pct")


def race_table(results):
    lines = ["| Candidate | Deck | Verdict | swing_bufn_pct or swing_gate_pct | "
             + " | ".join(RACE_COLUMNS) + " | Run |",
             "|---|---|---|---|" + "---|" * len(RACE_COLUMNS) + "---|"]
    for result in results:
        figures = result["figures"]
        swing = figures.get("swing_bufn_pct", figures.get("swing_gate_pct"))
        verdict = result["verdict"] + (f" ({', '.join(result['failed'])})" if result["failed"] else "")
        values = " | ".join(number(figures.get(name), 6) for name in RACE_COLUMNS)
        lines.append(f"| {result['candidate']} | {result['deck']} | {verdict} | {number(swing, 6)} | {values} | "
                     f"{shown_path(result['folder'])} |")
    return lines


# COMMAND LINE

def candidates_of(args):
    custom = (args.n_style, args.p_style, args.keeper_width, args.keeper_length, args.pcn_width, args.pullup_width)
    if args.candidate and any(value is not None for value in custom):
        raise CandidateError("give either --candidate or a description, not both")
    if args.candidate:
        names = list(CANDIDATES) if args.candidate == ["all"] else args.candidate
        return [(name, named(name)) for name in names]
    candidate = Candidate(args.n_style or "base", args.p_style or "base", args.keeper_width, args.keeper_length,
                          args.pcn_width, args.pullup_width).check()
    return [(candidate.label(), candidate)]


def run_jobs(jobs, runner, count):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(count, MAX_JOBS))) as pool:
        return list(pool.map(runner, jobs))


def print_list():
    print(f"{'candidate':16}{'N-type':10}{'P-type':10}{'keeper W/L um':16}{'PC_N TG um':12}{'pull-up um':10}")
    for name, candidate in CANDIDATES.items():
        keeper = f"{candidate.keeper_width:g}/{candidate.keeper_length:g}" if candidate.keeper_width else "-"
        pcn = f"{candidate.pcn_width:g}" if candidate.pcn_width else "-"
        pullup = f"{candidate.pullup_width:g}" if candidate.pullup_width else "-"
        print(f"{name:16}{candidate.n_style:10}{candidate.p_style:10}{keeper:16}{pcn:12}{pullup:10}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Holding-stage candidates on the extracted stage_trap runs and the "
                                                 "pre-layout race decks")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("list", help="print the named candidates")
    energy_mode = modes.add_parser("energy", help="re-run stage_trap corner folders with edited cells")
    energy_mode.add_argument("--run", action="append", required=True,
                             help="a corner's run folder of 'signoff sim CONFIG stage_trap', repeatable")
    energy_mode.add_argument("--vdd", type=float, help="checked against the vdd of the run folder's run.sp")
    race_mode = modes.add_parser("race", help="run the 5 ns decks at ff on edited pre-layout views")
    race_mode.add_argument("--views", required=True, help="a folder of pre-layout cell views (spice/)")
    for mode in (energy_mode, race_mode):
        mode.add_argument("--candidate", action="append", help="a named candidate, repeatable, or all")
        mode.add_argument("--n-style", choices=STYLES)
        mode.add_argument("--p-style", choices=STYLES)
        mode.add_argument("--keeper-width", type=float, help="um")
        mode.add_argument("--keeper-length", type=float, help="um")
        mode.add_argument("--pcn-width", type=float, help="um, the PC_N transmission-gate devices")
        mode.add_argument("--pullup-width", type=float, help="um, the holding pull-ups from VST")
        mode.add_argument("--out", default=str(REPO / "build" / "candidates"), help="output folder root")
        mode.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice processes at once, at most {MAX_JOBS}")
        mode.add_argument("--markdown", help="write the results table to this file")
    args = parser.parse_args(argv)

    if args.mode == "list":
        print_list()
        return 0

    # EVERY FOLDER BEFORE ANY RUN
    try:
        candidates = candidates_of(args)
        if args.mode == "energy":
            names = [Path(run).resolve().name for run in args.run]
            if len(set(names)) != len(names):
                raise CandidateError("two run folders have the same corner name")
            if args.vdd is not None and len(args.run) > 1:
                raise CandidateError("--vdd checks one run folder")
            jobs = [prepare_energy(run, name, candidate, args.out, args.vdd)
                    for name, candidate in candidates for run in args.run]
        else:
            jobs = [prepare_race(args.views, name, candidate, deck, args.out)
                    for name, candidate in candidates for deck in RACE_DECKS]
    except CandidateError as error:
        print(f"holding_candidates: {error}", file=sys.stderr)
        return 1

    results = run_jobs(jobs, run_energy if args.mode == "energy" else run_race, args.jobs)

    failed = False
    for result in results:
        where = result["corner"] if args.mode == "energy" else f"{result['deck']} at {RACE_CORNER}"
        print(f"{result['candidate']} {where}: {shown_path(result['folder'])} ({result['seconds']:.1f} core-seconds)")
        if "error" in result:
            print(f"holding_candidates: {result['error']}", file=sys.stderr)
            failed = True
            continue
        if args.mode == "race":
            print(f"verdict = {result['verdict']}" + (f" ({', '.join(result['failed'])})" if result["failed"] else ""))
            failed |= result["verdict"] != "PASS"
            keys = run_prelayout.DECKS[result["deck"]].keys
            figures = {key: result["figures"][key] for key in keys if key in result["figures"]}
        else:
            figures = result["figures"]
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    print(f"core-seconds = {sum(result['seconds'] for result in results):.1f}")

    if args.markdown:
        lines = energy_tables(results) if args.mode == "energy" else race_table(results)
        Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
        Path(args.markdown).write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
