import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, built

sys.path.insert(0, str(ROOT / "blocks" / "flow"))

import gds  # noqa: E402

BLOCK = ROOT / "blocks" / "flq_first"
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", re.MULTILINE)


def environment_path(name, *parts):
    if name not in os.environ:
        pytest.fail(f"{name} is not set, so the flow's inputs can't be found")
    return pathlib.Path(os.environ[name], *parts)


def kit_cells():
    return environment_path("PDK_ROOT", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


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


def test_utilisation_in_the_notes_matches_the_netlist_and_the_lefs():
    areas = sizes((kit_cells() / "lef" / "sg13g2_stdcell.lef").read_text())
    for cell in first_release():
        areas.update(sizes((ROOT / "lef" / f"{cell}.lef").read_text()))
    config = (BLOCK / "config.tcl").read_text()
    sites, rows = (int(re.search(rf"^set {key} (\d+)$", config, re.MULTILINE).group(1)) for key in ("core_width_sites", "core_rows"))
    masters = [master for master, _ in instances((BLOCK / "flq_first.v").read_text())]
    total = sum(areas[master] for master in masters)
    notes = (ROOT / "doc" / "blocks.md").read_text()
    assert f"| cells (without filler) | {len(masters)}, {total:.2f} um2 |" in notes
    assert f"| utilisation | {100 * total / (sites * 0.48 * rows * 3.78):.1f} % |" in notes


# FLOW ERRORS

def floorplan(tmp_path, config_extra="", netlist_extra=""):
    block = tmp_path / "block"
    block.mkdir()
    netlist = (BLOCK / "flq_first.v").read_text().replace("endmodule", netlist_extra + "endmodule")
    (block / "flq_first.v").write_text(netlist)
    (block / "config.tcl").write_text((BLOCK / "config.tcl").read_text() + config_extra)
    environment = dict(os.environ, PROJECT_DIR=str(ROOT), BLOCK_DIR=str(block), OUT_DIR=str(tmp_path), THREADS="1")
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    return subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "blocks" / "flow" / "1_floorplan.tcl")],
                          env=environment, capture_output=True, text=True, timeout=120)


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
