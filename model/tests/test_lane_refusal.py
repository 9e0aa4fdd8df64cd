import os
import subprocess
import sys
from pathlib import Path

import pytest

from munodt import spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def run_lane(tmp_path, netlist):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "model"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_RES_SCALE="1.0", SIGNOFF_CAP_SCALE="1.0",
                       SIGNOFF_VDDQ="0.7", SIGNOFF_HEADER=str(CASES / "header_tt.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "munodt.bench", "lane"], env=environment, capture_output=True,
                          text=True, timeout=60)


def test_lane_refuses_a_planted_bsource(tmp_path):
    done = run_lane(tmp_path, CASES / "planted_bsource.spice")
    assert done.returncode == 1
    assert "sr_latch: Bhelp" in done.stderr
    assert done.stdout == ""
    assert not list(tmp_path.glob("*.sp")), "the lane simulated before it refused"


@pytest.mark.parametrize("line", ["Bx a 0 V = {v(b)}", "Ex a 0 b 0 2", "Gx a 0 b 0 1m", "Fx a 0 vx 1", "Hx a 0 vx 1",
                                  "Sx a 0 b 0 sw", "Wx a 0 vx sw", "Ax [a] [b] bridge", "Vx a 0 0.5", "Ix a 0 1u",
                                  "Lx a 0 1n", "Tx a 0 b 0 z0=50 td=10p", ".model sw sw"])
def test_foreign_elements_inside_a_cell(line):
    text = f".subckt cell a b VDD VSS\n{line}\n.ends\n"
    assert spice.foreign_elements(text) == [f"cell: {line[:80]}"]


def test_devices_resistors_capacitors_and_instances_pass():
    text = ".subckt cell a b VDD VSS wl=0.15f\nN1 a b VSS VSS nmos_lvt nfin=4 l=20n\nR1 a b '1k*res_scale'\n" \
           "C1 a VSS 'wl*cap_scale' m=1\nX1 a b VDD VSS other wl={wl}\n.param half={vdd/2}\n.ends\n"
    assert spice.foreign_elements(text) == []
