import json
import math
import os
import pathlib

import pytest

from flqgen import tech

TABLE = pathlib.PurePosixPath("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
AREA_RULES = {"M1.d", "Mn.d"}  # nm2 in RULES, um2 in the kit's table


class KitTableError(Exception):
    pass


def kit_rules(environ=os.environ):
    """The techParams of the kit's PCell rule table, keyed by names such as NW_b1, values in um."""
    root = environ.get("PDK_ROOT")
    if not root:
        raise KitTableError("PDK_ROOT is not set, so the kit's rule table can't be read")
    path = pathlib.Path(root) / TABLE
    if not path.is_file():
        raise KitTableError(f"no rule table at $PDK_ROOT/{TABLE}")
    try:
        params = json.loads(path.read_text()).get("techParams")
    except (json.JSONDecodeError, AttributeError) as error:
        raise KitTableError(f"$PDK_ROOT/{TABLE} is not a JSON object: {error}") from None
    if not isinstance(params, dict):
        raise KitTableError(f"$PDK_ROOT/{TABLE} has no techParams table")
    return params


def kit_nm(table, key, scale=1000):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitTableError(f"the kit states {key} as {value!r}, not a number")
    return value * scale


def differences(rules, table):
    """Every rule of ours that the kit's table lacks or states with another value."""
    found = []
    for name, ours in rules.items():
        key = name.replace(".", "_")
        area = name in AREA_RULES
        unit = "nm2" if area else "nm"
        if key not in table:
            found.append(f"{name}: the kit's table has no {key}")
            continue
        if isinstance(ours, bool) or not isinstance(ours, int):
            found.append(f"{name}: {ours!r} is not a whole number of {unit}")
            continue
        try:
            kit = kit_nm(table, key, 1e6 if area else 1e3)
        except KitTableError as error:
            found.append(f"{name}: {error}")
            continue
        if not math.isclose(kit, ours, rel_tol=0, abs_tol=1e-3):
            found.append(f"{name}: ours is {ours} {unit}, the kit's {key} is {table[key]} um{'2' if area else ''}")
    return found


# AGAINST THE KIT

def test_every_rule_matches_the_kit():
    assert differences(tech.RULES, kit_rules()) == []


def test_least_length_is_the_kit_gate_length():
    assert math.isclose(tech.MIN_L, kit_nm(kit_rules(), "Gat_a"), abs_tol=1e-3)


def test_least_width_holds_a_source_or_drain_contact():
    table = kit_rules()
    assert math.isclose(tech.MIN_W, kit_nm(table, "Cnt_a") + 2 * kit_nm(table, "Cnt_c"), abs_tol=1e-3)
    assert tech.MIN_W == 300


def test_least_width_is_above_the_kit_least_diffusion_width():
    # The kit allows 0.15 um diffusion (Act.a), too narrow for a contact, so the generator refuses it.
    assert kit_nm(kit_rules(), "Act_a") == pytest.approx(150)
    assert tech.MIN_W > kit_nm(kit_rules(), "Act_a")


# COMPARISON ON PLANTED TABLES

PLANTED_RULES = {"Act.a": 150, "Gat.a": 130, "M1.d": 90000}
PLANTED_TABLE = {"Act_a": 0.15, "Gat_a": 0.13, "M1_d": 0.09}


def test_planted_equal_table_passes():
    assert differences(PLANTED_RULES, PLANTED_TABLE) == []


@pytest.mark.parametrize("kit", [0.145, 0.155])
def test_planted_kit_value_one_grid_step_away_fails(kit):
    found = differences(PLANTED_RULES, dict(PLANTED_TABLE, Act_a=kit))
    assert len(found) == 1 and found[0].startswith("Act.a: ours is 150 nm")


@pytest.mark.parametrize("ours", [125, 135])
def test_planted_rule_one_grid_step_away_fails(ours):
    found = differences(dict(PLANTED_RULES, **{"Gat.a": ours}), PLANTED_TABLE)
    assert len(found) == 1 and found[0].startswith(f"Gat.a: ours is {ours} nm")


@pytest.mark.parametrize("ours", [85000, 95000, 90])
def test_planted_area_off_fails(ours):
    found = differences(dict(PLANTED_RULES, **{"M1.d": ours}), PLANTED_TABLE)
    assert len(found) == 1 and "nm2" in found[0]


def test_planted_rule_the_kit_lacks_fails():
    found = differences(dict(PLANTED_RULES, **{"Act.q": 150}), PLANTED_TABLE)
    assert found == ["Act.q: the kit's table has no Act_q"]


@pytest.mark.parametrize("kit", ["0.15", None, True])
def test_planted_kit_value_not_a_number_fails(kit):
    found = differences(PLANTED_RULES, dict(PLANTED_TABLE, Act_a=kit))
    assert len(found) == 1 and "not a number" in found[0]


def test_planted_rule_off_the_nanometre_grid_fails():
    found = differences(dict(PLANTED_RULES, **{"Act.a": 150.0}), PLANTED_TABLE)
    assert len(found) == 1 and "not a whole number" in found[0]


# READING THE KIT'S TABLE

def test_missing_pdk_root_fails():
    with pytest.raises(KitTableError, match="PDK_ROOT is not set"):
        kit_rules({})


def test_missing_table_fails(tmp_path):
    with pytest.raises(KitTableError, match="no rule table"):
        kit_rules({"PDK_ROOT": str(tmp_path)})


def planted_table(tmp_path, text):
    path = tmp_path / TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return {"PDK_ROOT": str(tmp_path)}


@pytest.mark.parametrize("text", ['{"techParams": {"Act_a": 0.15', "[1, 2]"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(KitTableError, match="not a JSON object"):
        kit_rules(planted_table(tmp_path, text))


def test_table_without_tech_params_fails(tmp_path):
    with pytest.raises(KitTableError, match="no techParams"):
        kit_rules(planted_table(tmp_path, '{"Layers": {}}'))


def test_planted_table_is_read(tmp_path):
    assert kit_rules(planted_table(tmp_path, json.dumps({"techParams": PLANTED_TABLE}))) == PLANTED_TABLE
