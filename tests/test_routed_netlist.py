# Routed netlist conversion tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flow.routed_netlist import PORTS, NetlistError, cell_definitions, convert, net_name  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = """.subckt sg13g2_buf_2 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
"""


def test_names():
    assert net_name("HOLD_N[3]") == "HOLD_N3"
    assert net_name("PLATE_SEL[15]") == "PLATE_SEL15"
    assert net_name("index_gray\\[1\\]") == "index_gray_1"
    assert net_name("Xindex_gray\\[0\\]$_DFF_PN0_") == "Xindex_gray_0__DFF_PN0_"


def test_ports_in_rtl_order():
    text, cells = convert((CASES / "controller_final.cdl").read_text())
    header = text.splitlines()[0].split()
    assert header[1] == "controller_routed"
    assert header[2:] == PORTS
    assert header[2:6] == ["RESET_N", "TEST", "STROBE", "RUN"]
    assert header[-2:] == ["VDD", "VSS"]
    assert cells == {"sg13g2_nor2b_1", "sg13g2_buf_2", "sg13g2_dfrbpq_1"}


def test_continuation_joined():
    text, _ = convert((CASES / "controller_final.cdl").read_text())
    flop = [line for line in text.splitlines() if line.startswith("Xindex_gray_0")]
    assert flop == ["Xindex_gray_0__DFF_PN0_ index_gray_0 clknet_0_STROBE _00_ net46 VDD VSS sg13g2_dfrbpq_1"]


def test_missing_port_raises():
    text = (CASES / "controller_final.cdl").read_text().replace(" RUN ", " ")
    with pytest.raises(NetlistError):
        convert(text)


def test_no_subckt_raises():
    with pytest.raises(NetlistError):
        convert("X1 a b VDD VSS sg13g2_buf_2\n")


def test_cells_copied():
    definitions = cell_definitions(LIBRARY, {"sg13g2_buf_2"})
    assert len(definitions) == 1 and definitions[0].startswith(".subckt sg13g2_buf_2")
    assert "sg13g2_nor2b_1" not in definitions[0]


def test_missing_cell_raises():
    with pytest.raises(NetlistError):
        cell_definitions(LIBRARY, {"sg13g2_buf_2", "sg13g2_dfrbpq_1"})
