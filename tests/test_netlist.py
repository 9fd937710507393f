import pytest

from bumtbf import kit
from bumtbf.netlist import NetlistError, latch_pair

SIZE = "w=420.00n l=130.00n"

PASS_PAIR = f"""\
.subckt pass_pair Q D CLK CLK_B VDD VSS
XN0 D CLK a VSS sg13_lv_nmos {SIZE}
XP0 D CLK_B a VDD sg13_lv_pmos {SIZE}
XN1 b a VSS VSS sg13_lv_nmos {SIZE}
XP1 b a VDD VDD sg13_lv_pmos {SIZE}
XN2 a b VSS VSS sg13_lv_nmos {SIZE}
XP2 a b VDD VDD sg13_lv_pmos {SIZE}
XN3 Q b VSS VSS sg13_lv_nmos {SIZE}
XP3 Q b VDD VDD sg13_lv_pmos {SIZE}
.ends
"""

CHAIN = f"""\
.subckt chain Q D VDD VSS
XN0 a D VSS VSS sg13_lv_nmos {SIZE}
XP0 a D VDD VDD sg13_lv_pmos {SIZE}
XN1 b a VSS VSS sg13_lv_nmos {SIZE}
XP1 b a VDD VDD sg13_lv_pmos {SIZE}
XN2 Q b VSS VSS sg13_lv_nmos {SIZE}
XP2 Q b VDD VDD sg13_lv_pmos {SIZE}
.ends
"""

# two latches in series, each holding through a clocked stack in its feedback
MASTER = f"""\
XN0 D CLK_B m VSS sg13_lv_nmos {SIZE}
XP0 D CLK m VDD sg13_lv_pmos {SIZE}
XN1 m_b m VSS VSS sg13_lv_nmos {SIZE}
XP1 m_b m VDD VDD sg13_lv_pmos {SIZE}
XN2 m CLK m_n VSS sg13_lv_nmos {SIZE}
XN3 m_n m_b VSS VSS sg13_lv_nmos {SIZE}
XP2 m CLK_B m_p VDD sg13_lv_pmos {SIZE}
XP3 m_p m_b VDD VDD sg13_lv_pmos {SIZE}
"""

SLAVE = f"""\
XN4 m_b CLK s VSS sg13_lv_nmos {SIZE}
XP4 m_b CLK_B s VDD sg13_lv_pmos {SIZE}
XN5 s_b s VSS VSS sg13_lv_nmos {SIZE}
XP5 s_b s VDD VDD sg13_lv_pmos {SIZE}
XN6 s CLK_B s_n VSS sg13_lv_nmos {SIZE}
XN7 s_n s_b VSS VSS sg13_lv_nmos {SIZE}
XP6 s CLK s_p VDD sg13_lv_pmos {SIZE}
XP7 s_p s_b VDD VDD sg13_lv_pmos {SIZE}
XN8 Q s_b VSS VSS sg13_lv_nmos {SIZE}
XP8 Q s_b VDD VDD sg13_lv_pmos {SIZE}
"""


def flop(*bodies):
    return ".subckt flop Q D CLK CLK_B VDD VSS\n" + "".join(bodies) + ".ends\n"


@pytest.mark.parametrize("cell, data_pin, pair", [
    ("sg13g2_dfrbp_1", "D", ("net6", "net4")),
    ("sg13g2_dfrbp_2", "D", ("net6", "net4")),
    ("sg13g2_dfrbpq_1", "D", ("net6", "net4")),
    ("sg13g2_dlhq_1", "D", ("qint", "qint_b")),
])
def test_kit_master_latch(cell, data_pin, pair):
    assert latch_pair(kit.read_subckt(cell), data_pin) == pair


def test_inverter_pair_behind_pass_gate():
    assert latch_pair(PASS_PAIR, "D") == ("a", "b")


def test_chain_without_feedback():
    with pytest.raises(NetlistError, match="no cross-coupled pair reached from D"):
        latch_pair(CHAIN, "D")


def test_data_pin_not_a_port():
    with pytest.raises(NetlistError, match="'DIN' is not a port"):
        latch_pair(PASS_PAIR, "DIN")


def test_truncated_transistor_line():
    text = PASS_PAIR.replace(f"XN2 a b VSS VSS sg13_lv_nmos {SIZE}", "XN2 a b VSS")
    with pytest.raises(NetlistError, match="too few fields.*XN2"):
        latch_pair(text, "D")


@pytest.mark.parametrize("bodies", [(MASTER, SLAVE), (SLAVE, MASTER)],
                         ids=["master_first", "slave_first"])
def test_nearer_pair_wins(bodies):
    assert latch_pair(flop(*bodies), "D") == ("m", "m_b")
