import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import seq_state  # noqa: E402

NETLIST = """* sequencer cut down to seven flops and an inverter
.SUBCKT sagpulse_seq clk rst_n en ch_1 ch_0 core_en ref_en hold ready sel1 sel3 VDD VSS
X_1_ count_0 gclk _1_ rst_n VDD VSS sg13g2_dfrbpq_1
X_2_ count_1 gclk _2_ rst_n VDD VSS sg13g2_dfrbpq_1
X_3_ count_2 gclk _3_ rst_n VDD VSS sg13g2_dfrbpq_1
X_4_ charged gclk _4_ rst_n VDD VSS sg13g2_dfrbpq_1
X_5_ ready gclk _5_ rst_n VDD VSS sg13g2_dfrbpq_1
X_6_ _1_ count_0 VDD VSS sg13g2_inv_1
X_7_ sel1 gclk _7_ rst_n VDD VSS sg13g2_dfrbpq_1
X_8_ sel3 gclk _8_ rst_n VDD VSS sg13g2_dfrbpq_1
.ENDS sagpulse_seq
"""


def levels(text):
    return {line.split("(")[1].split(".")[2]: line.split("=")[-1] for line in text.splitlines() if line.startswith(".ic")}


def test_on_state_sets_count_four_at_channel_2():
    got = levels(seq_state.initial_conditions(NETLIST, "xdut.xseq", "on"))
    assert got == {"x_1_": "0", "x_2_": "0", "x_3_": "{vdd}", "x_4_": "{vdd}", "x_5_": "{vdd}",
                   "x_7_": "0", "x_8_": "0"}


def test_node_is_the_slave_latch_under_the_prefix():
    text = seq_state.initial_conditions(NETLIST, "xtop.xs", "on")
    assert ".ic v(xtop.xs.x_4_.net5)={vdd}" in text.splitlines()


def test_unknown_flop_output_fails():
    with pytest.raises(seq_state.StateError, match="spare"):
        seq_state.initial_conditions(NETLIST.replace("ready gclk", "spare gclk"), "xdut.xseq", "on")


def test_flop_without_known_latch_node_fails():
    with pytest.raises(seq_state.StateError, match="sg13g2_dfrbp_1"):
        seq_state.initial_conditions(NETLIST.replace("VSS sg13g2_dfrbpq_1\nX_5_", "VSS sg13g2_dfrbp_1\nX_5_"), "xdut.xseq", "on")


def test_netlist_without_flops_fails():
    with pytest.raises(seq_state.StateError, match="no flip-flops"):
        seq_state.initial_conditions(".SUBCKT sagpulse_seq a\n.ENDS\n", "xdut.xseq", "on")


def test_flop_output_is_followed_through_port_buffers():
    buffered = NETLIST.replace("X_5_ ready gclk", "X_5_ net4 gclk").replace(
        ".ENDS", "X_7_ net7 net4 VDD VSS sg13g2_buf_1\nX_8_ ready net7 VDD VSS sg13g2_buf_1\n.ENDS")
    assert levels(seq_state.initial_conditions(buffered, "xdut.xseq", "on"))["x_5_"] == "{vdd}"


def test_inverter_is_not_followed():
    inverted = NETLIST.replace("X_5_ ready gclk", "X_5_ net4 gclk").replace(
        ".ENDS", "X_7_ ready net4 VDD VSS sg13g2_inv_1\n.ENDS")
    with pytest.raises(seq_state.StateError, match="net4"):
        seq_state.initial_conditions(inverted, "xdut.xseq", "on")


def test_delay_cell_is_not_a_flop():
    delayed = NETLIST.replace(".ENDS", "X_9_ net9 rst_n VDD VSS sg13g2_dlygate4sd3_1\n.ENDS")
    assert len(levels(seq_state.initial_conditions(delayed, "xdut.xseq", "on"))) == 7
