"""The energy split finds each block's devices on VDD, with the sign of the current that they draw."""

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


def test_control_lines_sum_each_block_with_its_sign():
    branches = [("@n.a[ids]", -1.0, "ODT, DQ"), ("@r.b[i]", 1.0, "ODT, DQ"), ("@n.c[ids]", -1.0, "demux")]
    blocks, lines = energy.control_lines(branches, "blocks.txt")
    assert blocks == ["ODT, DQ", "demux"]
    assert "let blk_odt_dq = blk_odt_dq - @n.a[ids]" in lines
    assert "let blk_odt_dq = blk_odt_dq + @r.b[i]" in lines
    assert lines[-1] == "wrdata blocks.txt blk_odt_dq blk_demux"
    assert all(len(line.split()) <= 17 for line in energy.save_lines(branches * 10))


def test_missing_top_or_vector_fails():
    with pytest.raises(BenchError):
        energy.supply_branches(NETLIST, top="nothing")
    with pytest.raises(BenchError):
        energy.supply_branches(NETLIST.replace("Xdemux mid OUT", "Xdemux mid"))
