"""The energy split finds each block's devices on VDD, with the sign of the current that they draw."""

import numpy as np
import pytest

from munodt import energy
from munodt.corner import BenchError

NETLIST = """
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt nfin=2 l=20n
Nn Y A VSS VSS nmos_lvt nfin=1 l=20n
.ends
.subckt munodt_rx IN OUT VDD VSS wl=0.15f
Xctle IN mid VDD VSS inv
Rload_p VDD mid 450
Xdemux mid OUT
+ VDD VSS inv
Nfollow VDD OUT tap VSS nmos_lvt nfin=1 l=20n
.ends
"""


def test_branches_carry_block_and_sign():
    branches = energy.supply_branches(NETLIST)
    assert ("@n.xrx.xctle.np[ids]", -1.0, "CTLE") in branches
    assert ("@r.xrx.rload_p[i]", 1.0, "receiver level") in branches
    assert ("@n.xrx.xdemux.np[ids]", -1.0, "demux") in branches
    assert ("@n.xrx.nfollow[ids]", 1.0, "receiver level") in branches
    assert not any("nn[" in vector for vector, _, _ in branches)


def test_split_integrates_per_bit():
    branches = [("@n.a[ids]", -1.0, "CTLE"), ("@r.b[i]", 1.0, "CTLE"), ("@n.c[ids]", -1.0, "demux")]
    time = np.linspace(0, 1e-9, 101)
    columns = {"@n.a[ids]": np.full(101, -1e-3), "@r.b[i]": np.full(101, 1e-3), "@n.c[ids]": np.full(101, -2e-3)}
    by_block = energy.split(time, columns, branches, 0.7, 0, 1e-9, 10)
    assert by_block["CTLE"] == pytest.approx(0.7 * 2e-3 * 1e-9 / 10)
    assert by_block["demux"] == pytest.approx(0.7 * 2e-3 * 1e-9 / 10)


def test_missing_top_or_vector_fails():
    with pytest.raises(BenchError):
        energy.supply_branches(NETLIST, top="nothing")
    with pytest.raises(BenchError):
        energy.split(np.linspace(0, 1, 3), {}, [("@n.a[ids]", 1.0, "CTLE")], 0.7, 0, 1, 1)
