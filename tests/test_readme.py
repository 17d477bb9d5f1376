import math
import os
import pathlib
import re

import pytest

from conftest import ROOT
from flqgen import library

KIT_LEF = pathlib.PurePosixPath("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
SITE_WIDTH = 0.48   # um
SITE_HEIGHT = 3.78  # um
AREA_STEP = 0.005   # um2, half the last digit of an area stated to two decimals

COLUMNS = {"cell": "cell", "sites": "width (sites)", "area": "area (um2)", "nearest": "nearest kit cells, area (um2)"}


class ReadmeError(Exception):
    pass


class LefError(Exception):
    pass


# LEF SIZES

def lef_sizes(text):
    """{macro: (width, height)} in um from the SIZE statement of every MACRO."""
    sizes, macro = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["END"] and macro and words[1:] == [macro]:
            if macro not in sizes:
                raise LefError(f"MACRO {macro} has no SIZE")
            macro = None
        elif words[:1] == ["SIZE"] and macro:
            match = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", line.strip())
            if not match:
                raise LefError(f"line {number}: can't read {line.strip()!r}")
            sizes[macro] = (float(match.group(1)), float(match.group(2)))
    if macro:
        raise LefError(f"MACRO {macro} has no END")
    return sizes


def lef_size(path, macro, shown):
    if not path.is_file():
        raise LefError(f"no LEF at {shown}")
    sizes = lef_sizes(path.read_text())
    if macro not in sizes:
        raise LefError(f"{shown} has no MACRO {macro}")
    return sizes[macro]


def kit_lef(environ=os.environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set, so the kit's LEF can't be read")
    return pathlib.Path(root) / KIT_LEF


def expected(name, root=ROOT, kit=None):
    """Width in sites, area and nearest kit cells with their areas, from our LEF and the kit's."""
    kit = kit or kit_lef()
    width, height = lef_size(root / "lef" / f"{name}.lef", name, f"lef/{name}.lef")
    nearest = []
    for kit_cell in library.cell(name).nearest:
        kit_width, kit_height = lef_size(kit, kit_cell, f"$PDK_ROOT/{KIT_LEF}")
        nearest.append((kit_cell, kit_width * kit_height))
    return {"width": width, "height": height, "area": width * height, "nearest": nearest}


# CELL TABLE OF THE README

def cell_rows(text):
    """{cell: {column: text}} from the table under the heading Cells."""
    section = re.search(r"^## Cells\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not section:
        raise ReadmeError("no section Cells")
    lines = [line.strip() for line in section.group(1).splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ReadmeError("the section Cells holds no table")

    def cells(line):
        if not line.endswith("|"):
            raise ReadmeError(f"a table row doesn't end in '|': {line}")
        return [cell.strip() for cell in line.strip("|").split("|")]

    header = cells(lines[0])
    missing = [title for title in COLUMNS.values() if title not in header]
    if missing:
        raise ReadmeError(f"the cell table has no column {', '.join(missing)}")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells(lines[1])):
        raise ReadmeError("the cell table has no separator under its header")
    index = {key: header.index(title) for key, title in COLUMNS.items()}
    rows = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(header):
            raise ReadmeError(f"{len(found)} columns where the header has {len(header)}: {line}")
        name = found[index["cell"]]
        if name in rows:
            raise ReadmeError(f"two rows for {name}")
        rows[name] = {key: found[column] for key, column in index.items()}
    return rows


def number(text):
    return float(text) if re.fullmatch(r"\d+(\.\d+)?", text) else None


def row_problems(name, rows, want):
    """What the row of one cell states wrongly or leaves out."""
    if name not in rows:
        return [f"{name}: no row in the cell table"]
    row, found = rows[name], []
    if not math.isclose(want["height"], SITE_HEIGHT, abs_tol=1e-6):
        found.append(f"{name}: the LEF gives a height of {want['height']} um, not {SITE_HEIGHT}")
    sites = want["width"] / SITE_WIDTH
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        found.append(f"{name}: the LEF gives a width of {want['width']} um, not a whole number of sites")
    if not re.fullmatch(r"\d+", row["sites"]):
        found.append(f"{name}: the width {row['sites']!r} is not a number of sites")
    elif int(row["sites"]) != round(sites):
        found.append(f"{name}: the table states {row['sites']} sites, the LEF {want['width']} um ({sites:g} sites)")
    stated = number(row["area"])
    if stated is None:
        found.append(f"{name}: the area {row['area']!r} is not a number")
    elif abs(stated - want["area"]) > AREA_STEP:
        found.append(f"{name}: the table states {row['area']} um2, the LEF gives {want['area']:.4f} um2")
    pieces = [piece.split() for piece in row["nearest"].split(",")] if row["nearest"] else []
    if any(len(piece) != 2 or number(piece[1]) is None for piece in pieces):
        found.append(f"{name}: can't read the kit cells {row['nearest']!r} as 'name area, name area'")
        return found
    if [piece[0] for piece in pieces] != [kit_cell for kit_cell, _ in want["nearest"]]:
        found.append(f"{name}: the table names {[piece[0] for piece in pieces]} as nearest kit cells, the library "
                     f"{[kit_cell for kit_cell, _ in want['nearest']]}")
        return found
    for (kit_cell, stated_area), (_, area) in zip(pieces, want["nearest"]):
        if abs(number(stated_area) - area) > AREA_STEP:
            found.append(f"{name}: the table states {stated_area} um2 for {kit_cell}, the kit's LEF gives {area:.4f} um2")
    return found


# README AGAINST THE LEFS

@pytest.mark.parametrize("name", library.names())
def test_cell_row_matches_the_lefs(name):
    rows = cell_rows((ROOT / "README.md").read_text())
    assert row_problems(name, rows, expected(name)) == []


def test_cell_table_lists_exactly_the_library():
    assert sorted(cell_rows((ROOT / "README.md").read_text())) == sorted(library.names())


def missing_paths(text, root):
    """Repository files the text names that do not exist."""
    words = (word.strip("`()[]{},.;:'\"") for word in text.split())
    named = {word for word in words if re.fullmatch(r"(?:[\w.-]+/)+[\w.-]+\.(?:toml|py|md|rst)", word)}
    return sorted(path for path in named if not (root / path).is_file())


def test_readme_names_only_files_that_exist():
    text = (ROOT / "README.md").read_text()
    for path in ("signoff/first.toml", "signoff/second.toml", "signoff/blocks.toml", "signoff/first.limits.toml",
                 "signoff/second.limits.toml", "signoff/blocks.limits.toml", "flqgen/editor_library.py"):
        assert path in text
    assert missing_paths(text, ROOT) == []


def test_planted_missing_path_is_found(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "first.toml").write_text("")
    text = "Run signoff/first.toml, then signoff/qapg.toml, from $PDK_ROOT/ihp-sg13g2/x.py."
    assert missing_paths(text, tmp_path) == ["signoff/qapg.toml"]


def test_readme_names_the_signoff_tool_and_its_passing_verdict():
    text = (ROOT / "README.md").read_text()
    assert "`signoff`" in text
    assert "signed off only when the last line of `signoff run` reads SIGNOFF PASS" in text


# CHECKS ON PLANTED TABLES AND LEFS

PLANTED = """# lib

## Cells

| cell | function | width (sites) | area (um2) | nearest kit cells, area (um2) |
|---|---|---|---|---|
| flq_bufn_1 | buffer | 16 | 29.03 | sg13g2_buf_1 7.26, sg13g2_inv_1 5.44 |
| flq_tap_1 | tap | 2 | 3.63 | sg13g2_fill_2 3.63 |

## Next
"""

PLANTED_WANT = {
    "flq_bufn_1": {"width": 7.68, "height": 3.78, "area": 7.68 * 3.78,
                   "nearest": [("sg13g2_buf_1", 1.92 * 3.78), ("sg13g2_inv_1", 1.44 * 3.78)]},
    "flq_tap_1": {"width": 0.96, "height": 3.78, "area": 0.96 * 3.78, "nearest": [("sg13g2_fill_2", 0.96 * 3.78)]},
}


def planted_problems(text=PLANTED, name="flq_bufn_1", **changed):
    return row_problems(name, cell_rows(text), dict(PLANTED_WANT[name], **changed))


def test_planted_table_passes():
    assert planted_problems() == [] and planted_problems(name="flq_tap_1") == []


def test_planted_missing_row_fails():
    assert planted_problems(PLANTED.replace("| flq_tap_1 | tap | 2 | 3.63 | sg13g2_fill_2 3.63 |\n", ""), "flq_tap_1") == \
        ["flq_tap_1: no row in the cell table"]


@pytest.mark.parametrize("area", ["29.02", "29.04", "30.84"])
def test_planted_wrong_area_fails(area):
    found = planted_problems(PLANTED.replace("| 29.03 |", f"| {area} |"))
    assert found == [f"flq_bufn_1: the table states {area} um2, the LEF gives 29.0304 um2"]


@pytest.mark.parametrize("sites", ["15", "17"])
def test_planted_wrong_width_fails(sites):
    found = planted_problems(PLANTED.replace("| 16 |", f"| {sites} |"))
    assert found == [f"flq_bufn_1: the table states {sites} sites, the LEF 7.68 um (16 sites)"]


@pytest.mark.parametrize("kit_area", ["5.43", "5.45"])
def test_planted_wrong_kit_area_fails(kit_area):
    found = planted_problems(PLANTED.replace("sg13g2_inv_1 5.44", f"sg13g2_inv_1 {kit_area}"))
    assert found == [f"flq_bufn_1: the table states {kit_area} um2 for sg13g2_inv_1, the kit's LEF gives 5.4432 um2"]


@pytest.mark.parametrize("nearest", ["sg13g2_buf_1 7.26", "sg13g2_inv_1 5.44, sg13g2_buf_1 7.26"])
def test_planted_wrong_kit_cells_fail(nearest):
    found = planted_problems(PLANTED.replace("sg13g2_buf_1 7.26, sg13g2_inv_1 5.44", nearest))
    assert len(found) == 1 and "as nearest kit cells" in found[0]


def test_planted_blank_width_and_area_fail():
    found = planted_problems(PLANTED.replace("| 16 | 29.03 |", "|  |  |"))
    assert found == ["flq_bufn_1: the width '' is not a number of sites", "flq_bufn_1: the area '' is not a number"]


@pytest.mark.parametrize("nearest", ["sg13g2_buf_1, sg13g2_inv_1", "sg13g2_buf_1 7.26 um2, sg13g2_inv_1 5.44"])
def test_planted_unreadable_kit_cells_fail(nearest):
    found = planted_problems(PLANTED.replace("sg13g2_buf_1 7.26, sg13g2_inv_1 5.44", nearest))
    assert len(found) == 1 and "can't read the kit cells" in found[0]


def test_planted_lef_off_the_site_grid_fails():
    found = planted_problems(width=7.70, area=7.70 * 3.78)
    assert "flq_bufn_1: the LEF gives a width of 7.7 um, not a whole number of sites" in found


def test_planted_lef_of_another_height_fails():
    found = planted_problems(height=3.6, area=7.68 * 3.6)
    assert found[0] == "flq_bufn_1: the LEF gives a height of 3.6 um, not 3.78"


@pytest.mark.parametrize("text, message", [
    ("# lib\n\n## Other\n", "no section Cells"),
    ("## Cells\n\nNo table.\n", "holds no table"),
    (PLANTED.replace("| width (sites) |", "| width |"), "no column width \\(sites\\)"),
    (PLANTED.replace("|---|---|---|---|---|", "| - | x | - | - | - |"), "no separator"),
    (PLANTED.replace("| tap | 2 |", "| 2 |"), "4 columns where the header has 5"),
    (PLANTED.replace("sg13g2_fill_2 3.63 |", "sg13g2_fill_2 3.63"), "doesn't end in"),
    (PLANTED.replace("| flq_tap_1 | tap |", "| flq_bufn_1 | tap |"), "two rows for flq_bufn_1"),
])
def test_planted_unreadable_table_fails(text, message):
    with pytest.raises(ReadmeError, match=message):
        cell_rows(text)


PLANTED_LEF = """MACRO flq_bufn_1
  CLASS CORE ;
  SIZE 7.68 BY 3.78 ;
  SITE CoreSite ;
END flq_bufn_1
"""


def test_planted_lef_is_read():
    assert lef_sizes(PLANTED_LEF) == {"flq_bufn_1": (7.68, 3.78)}


@pytest.mark.parametrize("text, message", [
    (PLANTED_LEF.replace("7.68 BY", "7.68 X"), "can't read"),
    (PLANTED_LEF.replace("  SIZE 7.68 BY 3.78 ;\n", ""), "has no SIZE"),
    (PLANTED_LEF.replace("END flq_bufn_1\n", ""), "has no END"),
])
def test_planted_garbled_lef_fails(text, message):
    with pytest.raises(LefError, match=message):
        lef_sizes(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="no LEF at lef/flq_bufn_1.lef"):
        expected("flq_bufn_1", root=tmp_path, kit=tmp_path / "kit.lef")


def test_lef_without_the_macro_fails(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "flq_bufn_1.lef").write_text(PLANTED_LEF.replace("flq_bufn_1", "flq_other_1"))
    with pytest.raises(LefError, match="has no MACRO flq_bufn_1"):
        expected("flq_bufn_1", root=tmp_path, kit=tmp_path / "kit.lef")


def test_kit_lef_without_a_nearest_cell_fails(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "flq_bufn_1.lef").write_text(PLANTED_LEF)
    (tmp_path / "kit.lef").write_text(PLANTED_LEF.replace("flq_bufn_1", "sg13g2_buf_1"))
    with pytest.raises(LefError, match="has no MACRO sg13g2_inv_1"):
        expected("flq_bufn_1", root=tmp_path, kit=tmp_path / "kit.lef")


def test_missing_pdk_root_fails():
    with pytest.raises(LefError, match="PDK_ROOT is not set"):
        kit_lef({})
