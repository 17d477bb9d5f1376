import subprocess
import sys

import pytest

from conftest import ROOT
from test_stage_energy import MICROAMP, VDD, stage_run, write

sys.path.insert(0, str(ROOT / "benches" / "stage"))
import by_cell  # noqa: E402
import energy  # noqa: E402

SCRIPT = ROOT / "benches" / "stage" / "by_cell.py"
CYCLE_FJ = VDD * MICROAMP * 10e-9 * 1e15   # 1 uA at VDD for one 100 MHz cycle


def run_file(tmp_path):
    path = tmp_path / "trap_100mhz_toggle.dat"
    write(path, stage_run(100, "toggle"))
    return path


# The VST current of stage k is k times 0.5 uA, so the stages of one cell type average to unequal values.
@pytest.mark.parametrize("cells, first, second", [("n,p,n,p", 2.0, 3.0), ("p,n,p,n", 3.0, 2.0)])
def test_each_cell_type_takes_the_mean_of_its_own_stages(tmp_path, cells, first, second):
    figures, cycles = by_cell.by_cell(energy.read_waveforms(run_file(tmp_path)), 10e-9, 2, VDD, cells.split(","))
    assert cycles == 2
    assert figures[("n", "vst", "net")] == pytest.approx(first * 0.5 * CYCLE_FJ, rel=1e-9, abs=0)
    assert figures[("p", "vst", "net")] == pytest.approx(second * 0.5 * CYCLE_FJ, rel=1e-9, abs=0)


def test_pc_n_charge_is_printed_in_fc(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(run_file(tmp_path)), "--cells", "n,p,n,p",
                             "--megahertz", "100", "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    # 1 uA through the quarter in which PC_N rises, counted at VDD, as energy.py counts it
    assert float(lines["n_pcn_rising_fj"]) == pytest.approx(0.25 * CYCLE_FJ, rel=1e-5, abs=0)
    assert float(lines["n_pcn_charge_fc"]) == pytest.approx(float(lines["n_pcn_rising_fj"]) / VDD, rel=1e-5, abs=0)


def test_stage_count_that_differs_from_the_waveform_fails(tmp_path):
    with pytest.raises(energy.MeasureError, match=r"sources of stages \[1, 2, 3, 4\], not of the 3 stages"):
        by_cell.by_cell(energy.read_waveforms(run_file(tmp_path)), 10e-9, 2, VDD, ["n", "p", "n"])


def test_missing_or_garbled_run_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat"), "--cells", "n,p",
                              "--megahertz", "100", "--vdd", "1.2"], capture_output=True, text=True)
    assert missing.returncode == 1 and "no such waveform file" in missing.stderr
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(pc1)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), "--cells", "n", "--megahertz", "100",
                             "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 1 and "is not a number" in result.stderr
