import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT

NETLIST = ROOT / "build/seq/sagpulse_seq.v"
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)\s*\)")


def clock_loads(text):
    """Return (cell, instance, pin) for every cell pin on clk, after checking that clk is not aliased."""
    instances = INSTANCE.findall(text)
    if not instances:
        raise ValueError("no kit cell instances in the netlist")
    if re.search(r"(?m)^\s*assign\b.*\bclk\b", text):
        raise ValueError("clk is assigned to another net")
    loads = []
    for cell, name, body in instances:
        for pin, net in PIN.findall(body):
            if net == "clk":
                loads.append((cell, name, pin))
    return loads


def only_clock_gate(text):
    loads = clock_loads(text)
    return len(loads) == 1 and loads[0][0] == "sg13g2_lgcp_1" and loads[0][2] == "CLK"


def test_routed_netlist_has_only_the_clock_gate_on_clk():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build first"
    loads = clock_loads(NETLIST.read_text())
    assert only_clock_gate(NETLIST.read_text()), f"clk drives {loads}"


def test_routed_netlist_has_no_physical_only_cells():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make build first"
    assert not re.search(r"\bsg13g2_(fill|decap)", NETLIST.read_text())


def test_buffer_on_clk_is_rejected():
    text = (CASES / "clk_buffer.v").read_text()
    assert clock_loads(text) == [("sg13g2_buf_2", "clkbuf_0_clk", "A")]
    assert not only_clock_gate(text)


def test_second_load_beside_the_gate_is_rejected():
    text = (CASES / "clk_buffer.v").read_text().replace(".CLK(clknet_0_clk)", ".CLK(clk)")
    assert len(clock_loads(text)) == 2
    assert not only_clock_gate(text)


def test_clk_on_the_gate_input_is_rejected():
    text = "sg13g2_lgcp_1 clock_gate (.GATE(clk),\n    .CLK(en),\n    .GCLK(gclk));\n"
    assert not only_clock_gate(text)


def test_aliased_clk_fails():
    with pytest.raises(ValueError, match="assigned"):
        clock_loads("assign clk_copy = clk;\n sg13g2_lgcp_1 g (.GATE(en), .CLK(clk_copy), .GCLK(gclk));\n")


def test_netlist_without_cells_fails():
    with pytest.raises(ValueError, match="no kit cell"):
        clock_loads("module sagpulse_seq (clk);\n input clk;\nendmodule\n")


def test_cosimulation_top_follows_the_bridge_order():
    deck = (ROOT / "spice/sagpulse_cosim.spice").read_text()
    vectors = re.search(r"(?m)^aseq\s+\[([^\]]*)\]\s+\[([^\]]*)\]", deck)
    assert vectors, "no aseq line in spice/sagpulse_cosim.spice"
    bridged = [net.removesuffix("_d") for net in (vectors[1] + " " + vectors[2]).split()]
    top = (ROOT / "flow/sagpulse_seq_cosim.v").read_text()
    ports = re.findall(r"(?m)^\s*(?:input|output)\s+(\w+)", top)
    assert ports == bridged
