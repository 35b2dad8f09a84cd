import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_run  # noqa: E402

PRINTS_TWO = """module top;
  initial begin
    $display("FAIL edge 3: hold is 0, expected 1");
    $display("failures = 2");
    $finish;
  end
endmodule
"""

ENDS_SILENT = """module top;
  initial #10 $finish;
endmodule
"""

FATAL_AFTER_FIGURE = """module top;
  initial begin
    $display("failures = 0");
    $fatal(1, "crash after the figure");
  end
endmodule
"""

# Stand-ins for the netlist: hold undriven and ready unknown, every output stuck low, or outputs
# that follow en and ch with one select given by SEL1 and SEL3, ref_en held by keep and core_en a
# cycle late with lag high.
PORTS = """module sagpulse_seq (input clk, input rst_n, input en, input keep, input lag, input [1:0] ch,
                    output core_en, output ref_en, output hold, output ready, output sel1, output sel3);
"""

PARTLY_UNKNOWN = PORTS + """  assign core_en = 1'b0;
  assign ref_en = rst_n;
  assign ready = 1'bx;
  assign {sel1, sel3} = 2'b00;
endmodule
"""

STUCK_LOW = PORTS + """  assign {core_en, ref_en, hold, ready, sel1, sel3} = 6'b000000;
endmodule
"""

FOLLOWS = PORTS + """  reg late = 1'b0;
  always @(posedge clk) late <= en;
  assign core_en = lag ? late : en;
  assign ref_en = en || keep;
  assign {hold, ready} = {2{en}};
  assign sel1 = SEL1;
  assign sel3 = SEL3;
endmodule
"""


def source(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return str(path)


# FIGURE LINE
def test_figure_known_answers():
    assert logic_run.figure("checked 10 edges\nfailures = 3\n$finish called\n", "failures") == 3
    assert logic_run.figure("unknown_outputs = 12\n", "unknown_outputs") == 12
    assert logic_run.figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "checked 10 edges\n", "unknown_outputs = 0\n"])
def test_figure_missing_fails(text):
    with pytest.raises(logic_run.RunError, match="did not reach its end"):
        logic_run.figure(text, "failures")


@pytest.mark.parametrize("line", ["failures = three", "failures = -1", "failures = 2.5", "failures =", "failures = 1 2"])
def test_figure_garbled_fails(line):
    with pytest.raises(logic_run.RunError, match="unreadable"):
        logic_run.figure(f"checked 10 edges\n{line}\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(logic_run.RunError, match="2 times"):
        logic_run.figure("failures = 0\nfailures = 4\n", "failures")


# ICARUS RUNS
def test_simulate_returns_the_printed_count(tmp_path):
    output, value = logic_run.simulate("top", [source(tmp_path, "top.sv", PRINTS_TWO)], "failures", tmp_path)
    assert value == 2
    assert "FAIL edge 3" in output


def test_testbench_without_its_end_fails(tmp_path):
    with pytest.raises(logic_run.RunError, match="did not reach its end"):
        logic_run.simulate("top", [source(tmp_path, "top.sv", ENDS_SILENT)], "failures", tmp_path)


def test_crash_after_the_figure_fails(tmp_path):
    with pytest.raises(logic_run.RunError, match="vvp exited"):
        logic_run.simulate("top", [source(tmp_path, "top.sv", FATAL_AFTER_FIGURE)], "failures", tmp_path)


def test_compile_error_fails(tmp_path):
    broken = source(tmp_path, "top.sv", PRINTS_TWO.replace("endmodule", ""))
    with pytest.raises(logic_run.RunError, match="iverilog exited"):
        logic_run.simulate("top", [broken], "failures", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_run.RunError, match="missing"):
        logic_run.simulate("top", [str(tmp_path / "absent.sv")], "failures", tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_run.RunError, match="iverilog is not on the PATH"):
        logic_run.simulate("top", [source(tmp_path, "top.sv", PRINTS_TWO)], "failures", tmp_path)


def test_main_prints_no_figure_on_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: logic bench: missing" in captured.err


# RESET TESTBENCH
def test_reset_counts_each_unknown_output(tmp_path):
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", PARTLY_UNKNOWN)]
    output, value = logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)
    assert value == 2
    assert "UNKNOWN hold is z" in output
    assert "UNKNOWN ready is x" in output


def test_reset_without_a_wake_fails(tmp_path):
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", STUCK_LOW)]
    with pytest.raises(logic_run.RunError, match="vvp exited"):
        logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)


def test_reset_passes_known_selects(tmp_path):
    stand_in = FOLLOWS.replace("SEL1", "en && ch == 2'b01").replace("SEL3", "en && ch == 2'b11")
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", stand_in)]
    assert logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)[1] == 0


@pytest.mark.parametrize("sel1, sel3, name", [("1'bx", "en && ch == 2'b11", "sel1"),
                                              ("en && ch == 2'b01", "1'bz", "sel3")])
def test_reset_counts_an_unknown_select(tmp_path, sel1, sel3, name):
    stand_in = FOLLOWS.replace("SEL1", sel1).replace("SEL3", sel3)
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", stand_in)]
    output, value = logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)
    assert value == 1
    assert f"UNKNOWN {name} is" in output


def test_reset_without_channel_3_fails(tmp_path):
    stand_in = FOLLOWS.replace("SEL1", "en && ch == 2'b01").replace("SEL3", "1'b0")
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", stand_in)]
    with pytest.raises(logic_run.RunError, match="channels 1 and 3"):
        logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)


def test_reset_without_the_kept_state_fails(tmp_path):
    stand_in = FOLLOWS.replace("SEL1", "en && ch == 2'b01").replace("SEL3", "en && ch == 2'b11")
    stand_in = stand_in.replace("assign ref_en = en || keep;", "assign ref_en = en;")
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", stand_in)]
    with pytest.raises(logic_run.RunError, match="kept state"):
        logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)


def test_reset_without_the_late_stage_fails(tmp_path):
    stand_in = FOLLOWS.replace("SEL1", "en && ch == 2'b01").replace("SEL3", "en && ch == 2'b11")
    stand_in = stand_in.replace("assign core_en = lag ? late : en;", "assign core_en = en;")
    sources = [str(ROOT / "benches/logic_reset.sv"), source(tmp_path, "seq.v", stand_in)]
    with pytest.raises(logic_run.RunError, match="late stage"):
        logic_run.simulate("logic_reset", sources, "unknown_outputs", tmp_path)


# LOGIC BENCH ON THE RTL AND ON THE PLANTED FAULTS
def copy_for_bench(folder):
    """The files that the logic bench reads, with the kit cells stripped as make cosim does."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "build/seq").mkdir(parents=True)
    cells = (logic_run.KIT_VERILOG / "sg13g2_stdcell.v").read_text().splitlines(keepends=True)
    kept = [line for line in cells if line.strip() != "ifnone"]
    (folder / "build/seq/sg13g2_stdcell_cosim.v").write_text("".join(kept))


def bench_failures(folder, monkeypatch):
    monkeypatch.chdir(folder)
    top, sources, name = logic_run.RUNS["bench"]
    return logic_run.simulate(top, sources + logic_run.CELLS, name, folder)[1]


def test_bench_passes_the_rtl(tmp_path, monkeypatch):
    copy_for_bench(tmp_path)
    assert bench_failures(tmp_path, monkeypatch) == 0


@pytest.mark.parametrize("fault", ["hold_two_cycles", "ref_dropped_on_kept_cut"])
def test_bench_catches_the_planted_fault(tmp_path, monkeypatch, fault):
    copy_for_bench(tmp_path)
    patch = ROOT / f"tests/faults/{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    assert bench_failures(tmp_path, monkeypatch) > 0


# Slips in the channel register that the bench must catch, written into the copy of the RTL.
SLIPS = {
    "decode swapped": ("sel1 <= ch == 2'b01;\n      sel3 <= ch == 2'b11;",
                       "sel1 <= ch == 2'b11;\n      sel3 <= ch == 2'b01;"),
    "ch on every gated edge": ("assign wake = en && (charged ? !core_on : count == WIDTH'(PRECHARGE));",
                               "assign wake = 1'b1;"),
    "not at the end of precharge": ("assign wake = en && (charged ? !core_on : count == WIDTH'(PRECHARGE));",
                                    "assign wake = en && charged && !core_on;"),
    "not at a cancelled cut": ("assign wake = en && (charged ? !core_on : count == WIDTH'(PRECHARGE));",
                               "assign wake = en && (charged ? !core_on && !ref_on : count == WIDTH'(PRECHARGE));"),
    "selects with core_en": ("always_ff @(posedge gclk or negedge rst_n) begin\n    if (!rst_n) begin\n      sel1",
                             "always_ff @(negedge gclk or negedge rst_n) begin\n    if (!rst_n) begin\n      sel1"),
    "ch opens the gate": ("assign gate = !charged ||", "assign gate = ch[0] || !charged ||"),
}


# Slips in the kept state and the late stage.
KEPT_SLIPS = {
    "hold closed on a short wake edge": ("      short   <= kept;\n", "      short   <= kept;\n      hold_on <= kept;\n"),
    "keep ignored on a cut": ("kept    <= keep;", "kept    <= 1'b0;"),
    "late stage on the falling edge": ("always_ff @(posedge gclk or negedge rst_n) begin\n    if (!rst_n) begin\n      core_late",
                                       "always_ff @(negedge gclk or negedge rst_n) begin\n    if (!rst_n) begin\n      core_late"),
    "gate open in the kept state": ("(kept ? (en || !keep) :", "(kept ? 1'b1 :"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS) + sorted(KEPT_SLIPS))
def test_bench_catches_a_slip(tmp_path, monkeypatch, slip):
    copy_for_bench(tmp_path)
    rtl = tmp_path / "rtl/sagpulse_seq.sv"
    old, new = {**SLIPS, **KEPT_SLIPS}[slip]
    text = rtl.read_text()
    assert old in text
    rtl.write_text(text.replace(old, new))
    assert bench_failures(tmp_path, monkeypatch) > 0
