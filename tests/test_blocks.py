import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, built, environment_path, kit_cells

sys.path.insert(0, str(ROOT / "blocks" / "flow"))

import gds  # noqa: E402
import place_report  # noqa: E402

BLOCK = ROOT / "blocks" / "flq_first"
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", re.MULTILINE)


def instances(text):
    return [(master, name) for master, name in INSTANCE.findall(text) if master not in ("module", "input", "output", "inout", "wire")]


def first_release():
    with open(ROOT / "signoff" / "first.toml", "rb") as config:
        return tomllib.load(config)["library"]["cells"]


def kit_macros():
    return set(re.findall(r"^MACRO (\S+)", (kit_cells() / "lef" / "sg13g2_stdcell.lef").read_text(), re.MULTILINE))


# NETLIST

def test_netlist_uses_every_first_release_cell_several_times():
    masters = [master for master, _ in instances((BLOCK / "flq_first.v").read_text())]
    for cell in first_release():
        assert masters.count(cell) >= 2, cell
    kit = [master for master in masters if master.startswith("sg13g2_")]
    assert kit and set(kit) <= kit_macros()
    assert set(masters) <= set(first_release()) | kit_macros()


def test_netlist_ports_and_rows():
    text = (BLOCK / "flq_first.v").read_text()
    header = re.search(r"module flq_first \(([^)]*)\);", text).group(1)
    assert {"PC", "PC_N", "VST"} <= {port.strip() for port in header.split(",")}
    rows = int(re.search(r"^set core_rows (\d+)$", (BLOCK / "config.tcl").read_text(), re.MULTILINE).group(1))
    assert rows >= 4


def test_instance_parser_sees_a_cell_missing_from_the_release():
    assert ("flq_none_1", "u0") in instances("module top (a);\n  flq_none_1 u0 (.A(a));\nendmodule\n")


def sizes(text):
    return {name: float(width) * float(height)
            for name, width, height in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)}


def cell_areas():
    areas = sizes((kit_cells() / "lef" / "sg13g2_stdcell.lef").read_text())
    for cell in first_release():
        areas.update(sizes((ROOT / "lef" / f"{cell}.lef").read_text()))
    return areas


def core_area():
    """Core area of the block's configuration, in um2."""
    config = (BLOCK / "config.tcl").read_text()
    sites, rows = (int(re.search(rf"^set {key} (\d+)$", config, re.MULTILINE).group(1))
                   for key in ("core_width_sites", "core_rows"))
    return sites * 0.48 * rows * 3.78


def test_utilisation_in_the_notes_matches_the_netlist_and_the_lefs():
    areas = cell_areas()
    masters = [master for master, _ in instances((BLOCK / "flq_first.v").read_text())]
    total = sum(areas[master] for master in masters)
    notes = (ROOT / "doc" / "blocks.md").read_text()
    assert f"| cells (without filler) | {len(masters)}, {total:.2f} um2 |" in notes
    assert f"| utilisation | {100 * total / core_area():.1f} % |" in notes


# FLOW ERRORS

def flow(tmp_path, steps, config_extra="", netlist_extra=""):
    """Runs the flow's steps in order into tmp_path, stopping at the first that fails."""
    block = tmp_path / "block"
    block.mkdir()
    netlist = (BLOCK / "flq_first.v").read_text().replace("endmodule", netlist_extra + "endmodule")
    (block / "flq_first.v").write_text(netlist)
    (block / "config.tcl").write_text((BLOCK / "config.tcl").read_text() + config_extra)
    environment = dict(os.environ, PROJECT_DIR=str(ROOT), BLOCK_DIR=str(block), OUT_DIR=str(tmp_path), THREADS="1")
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    for step in steps:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "blocks" / "flow" / f"{step}.tcl")],
                                env=environment, capture_output=True, text=True, timeout=120)
        if result.returncode:
            break
    return result


def floorplan(tmp_path, config_extra="", netlist_extra=""):
    return flow(tmp_path, ["1_floorplan"], config_extra, netlist_extra)


def test_floorplan_of_the_block_as_committed(tmp_path):
    result = floorplan(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "1_floorplan.odb").exists()


def test_flow_stops_on_a_missing_lef(tmp_path):
    result = floorplan(tmp_path, config_extra="lappend cell_lefs $project_dir/lef/flq_none_1.lef\n")
    assert result.returncode != 0
    assert re.search(r"flow: LEF \S+/lef/flq_none_1\.lef is missing", result.stdout + result.stderr)
    assert not (tmp_path / "1_floorplan.odb").exists()


def test_flow_stops_on_an_unknown_cell(tmp_path):
    result = floorplan(tmp_path, netlist_extra="  flq_none_1 stray (.A(d[0]));\n")
    assert result.returncode != 0
    assert "flow: no LEF defines the netlist cells: flq_none_1" in result.stdout + result.stderr
    assert not (tmp_path / "1_floorplan.odb").exists()


# GRID AND PLACEMENT

DUMP = """read_db $::env(ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
puts "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach row [$block getRows] {
    puts "row [lindex [$row getOrigin] 1] [$row getOrient]"
}
foreach inst [$block getInsts] {
    if {[$inst getSourceType] ne "DIST" && [[$inst getMaster] getName] eq "flq_tap_1"} {
        puts "tap [$inst getName] [join [$inst getLocation]] [$inst getOrient] [$inst getPlacementStatus]"
    }
}
foreach net [$block getNets] {
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia]} {
                puts "wire [$net getName] [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }
        }
    }
}
"""


def dump(odb):
    script = odb.parent / "dump.tcl"
    script.write_text(DUMP)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=dict(os.environ, ODB=str(odb)),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    found = {"core": None, "row": {}, "tap": [], "wire": []}
    for line in result.stdout.splitlines():
        kind, *fields = line.split() or [""]
        if kind == "core":
            found["core"] = tuple(map(int, fields))
        elif kind == "row":
            found["row"][int(fields[0])] = fields[1]
        elif kind == "tap":
            found["tap"].append((fields[0], int(fields[1]), int(fields[2]), fields[3], fields[4]))
        elif kind == "wire":
            found["wire"].append((fields[0], fields[1], *map(int, fields[2:])))
    return found


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    out = tmp_path_factory.mktemp("placed")
    result = flow(out, ["1_floorplan", "2_pdn", "3_place"])
    assert result.returncode == 0, result.stderr
    return result.stdout, dump(out / "3_place.odb")


def test_strap_stripes_run_the_whole_core_width(placed):
    _, found = placed
    x_low, _, x_high, _ = found["core"]
    rows = len(found["row"])
    for net in ("VST", "PC", "PC_N"):
        stripes = [wire for wire in found["wire"] if wire[:2] == (net, "Metal3")]
        assert len(stripes) == rows, net
        assert {(wire[2], wire[4]) for wire in stripes} == {(x_low, x_high)}, net


def test_supply_rails_end_at_their_own_ring(placed):
    _, found = placed
    for net in ("VDD", "VSS"):
        ring = [wire for wire in found["wire"] if wire[:2] == (net, "TopMetal1")]
        rails = [wire for wire in found["wire"] if wire[:2] == (net, "Metal1")]
        assert ring and rails, net
        outer = (min(wire[2] for wire in ring), max(wire[4] for wire in ring))
        assert {(wire[2], wire[4]) for wire in rails} == {outer}, net


def test_netlist_taps_are_fixed_in_separate_row_pairs(placed):
    _, found = placed
    rows = sorted(found["row"])
    taps = found["tap"]
    assert len(taps) == sum(master == "flq_tap_1" for master, _ in instances((BLOCK / "flq_first.v").read_text()))
    pairs = [rows.index(y) // 2 for _, _, y, _, _ in taps]
    assert len(set(pairs)) == len(taps)
    assert len({x for _, x, _, _, _ in taps}) == len(taps)
    for name, _, y, orient, status in taps:
        assert (orient, status) == (found["row"][y], "FIRM"), name


@pytest.mark.parametrize("config_extra, message", [("unset netlist_tap\n", 'can\'t read "netlist_tap"'),
                                                    ("set netlist_tap flq_none_1\n",
                                                     "flow: no LEF defines the netlist tap flq_none_1")])
def test_placement_stops_on_a_missing_or_unknown_netlist_tap(tmp_path, config_extra, message):
    result = flow(tmp_path, ["1_floorplan", "2_pdn", "3_place"], config_extra=config_extra)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "3_place.odb").exists()


def movable_and_free(core):
    """Area of the netlist's cells less its taps, and of the core less its taps, in um2."""
    areas = cell_areas()
    masters = [master for master, _ in instances((BLOCK / "flq_first.v").read_text())]
    taps = sum(areas[master] for master in masters if master == "flq_tap_1")
    return sum(areas[master] for master in masters) - taps, core - taps


def test_place_density_is_the_floorplans_own_and_kept(placed):
    log, found = placed
    x_low, y_low, x_high, y_high = found["core"]
    movable, free = movable_and_free((x_high - x_low) * (y_high - y_low) / 1e6)
    density = math.ceil(100 * movable / free) / 100
    assert f"flow: place density {density:.2f}, {movable:.2f} um2 of cells in {free:.2f} um2 of free core" in log
    assert place_report.judge(log) == (density, 2)


def inverters_to_fill(over):
    """Unconnected kit inverters that bring the movable area just over (or just under) the free core."""
    movable, free = movable_and_free(core_area())
    inverter = cell_areas()["sg13g2_inv_1"]
    # the gap stays short of one inverter on either side, also where it is a whole number of inverters
    gap = (free - movable) / inverter
    count = math.floor(gap + 1e-6) + 1 if over else math.ceil(gap - 1e-6) - 1
    netlist = "".join(f"  sg13g2_inv_1 extra_{index} ();\n" for index in range(count))
    return netlist, movable + count * inverter, free


def test_cells_just_over_the_free_core_stop_placement(tmp_path):
    netlist, movable, free = inverters_to_fill(over=True)
    assert 0 < movable - free < 10
    result = flow(tmp_path, ["1_floorplan", "2_pdn", "3_place"], netlist_extra=netlist)
    assert result.returncode != 0
    message = f"flow: the cells ({movable:.2f} um2) do not fit in the {free:.2f} um2 of core left free"
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "3_place.odb").exists()


def test_cells_just_inside_the_free_core_get_density_one(tmp_path):
    netlist, movable, free = inverters_to_fill(over=False)
    assert 0 < free - movable < 10
    result = flow(tmp_path, ["1_floorplan", "2_pdn", "3_place"], netlist_extra=netlist)
    assert f"flow: place density 1.00, {movable:.2f} um2 of cells in {free:.2f} um2 of free core" in result.stdout
    assert "do not fit" not in result.stdout + result.stderr


# STREAM OUT

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 3780 ) ;
COMPONENTS 2 ;
    - tap0 flq_tap_1 + PLACED ( 0 0 ) N ;
    - fill0 sg13g2_fill_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
"""


def stream(tmp_path, with_tap_gds):
    layout, cell, _ = built("flq_tap_1")
    layout.write(str(tmp_path / "flq_tap_1.gds"))
    (tmp_path / "tiny.def").write_text(DEF)
    gds_files = [str(kit_cells() / "gds" / "sg13g2_stdcell.gds")] + ([str(tmp_path / "flq_tap_1.gds")] if with_tap_gds else [])
    lefs = [str(kit_cells() / "lef" / "sg13g2_tech.lef"), str(kit_cells() / "lef" / "sg13g2_stdcell.lef"), str(ROOT / "lef" / "flq_tap_1.lef")]
    map_file = environment_path("FLOW_HOME", "platforms", "ihp-sg13g2", "sg13g2.map")
    gds.merge(str(tmp_path / "tiny.def"), lefs, gds_files, str(map_file), "tiny", str(tmp_path / "tiny.gds"))
    result = db.Layout()
    result.read(str(tmp_path / "tiny.gds"))
    return result


def test_stream_out_takes_each_cell_from_its_gds(tmp_path):
    layout = stream(tmp_path, with_tap_gds=True)
    assert [cell.name for cell in layout.top_cells()] == ["tiny"]
    nwell = layout.find_layer(db.LayerInfo(31, 0))
    for name in ("flq_tap_1", "sg13g2_fill_1"):
        assert not layout.cell(name).bbox_per_layer(nwell).empty(), name


def test_stream_out_refuses_a_cell_with_no_gds(tmp_path):
    with pytest.raises(SystemExit, match="no GDS holds the cells flq_tap_1"):
        stream(tmp_path, with_tap_gds=False)
