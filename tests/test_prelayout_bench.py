import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "prelayout"))
import run_prelayout  # noqa: E402

GOOD = {"swing_bufn_pct": "99.99", "swing_bufp_pct": "0.01", "word_errors": "0"}


def printed(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def test_a_clean_run_passes():
    figures, failed = run_prelayout.judge(printed(GOOD), "", 0)
    assert failed == [] and figures["swing_bufn_pct"] == 99.99


@pytest.mark.parametrize("name, at_limit, past_limit", [
    ("swing_bufn_pct", "90", "89.99"),
    ("swing_bufp_pct", "10", "10.01"),
    ("word_errors", "0", "1"),
])
def test_limits(name, at_limit, past_limit):
    assert run_prelayout.judge(printed(GOOD | {name: at_limit}), "", 0)[1] == []
    assert run_prelayout.judge(printed(GOOD | {name: past_limit}), "", 0)[1] == [name]


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_figure_fails(name):
    figures = dict(GOOD)
    del figures[name]
    assert name in run_prelayout.judge(printed(figures), "", 0)[1]


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_garbled_figure_fails(value):
    assert "swing_bufn_pct" in run_prelayout.judge(printed(GOOD | {"swing_bufn_pct": value}), "", 0)[1]


def test_ngspice_error_fails():
    assert run_prelayout.judge(printed(GOOD), "Error: no such vector eval", 0)[1] == ["ngspice error, see ngspice.log"]
    assert run_prelayout.judge(printed(GOOD), "", 1)[1] == ["ngspice error, see ngspice.log"]
