# ----------------------------------------------------------------------
# test_logic.py  tests of the sequencer testbench and reset test
# ----------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "sequencer.sv"


def patched(tmp_path, case):
    """A copy of the RTL with one deliberate test bug from tests/cases applied."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    with open(CASES / case) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], stdin=patch, check=True)
    return copy / "rtl" / "sequencer.sv"


def run(capsys, tmp_path, *sources):
    code = logic.main(["--out", str(tmp_path), *[str(source) for source in sources]])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}, out


# known answers

def test_design_passes(capsys, tmp_path):
    code, figures, _ = run(capsys, tmp_path, RTL)
    assert code == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


# Each patch moves one edge, one phase or one clear of the design.
@pytest.mark.parametrize("case", [
    "sequencer_run_late.patch",
    "sequencer_ok_single.patch",
    "sequencer_gate_high.patch",
    "sequencer_bias_reset.patch",
])
def test_wrong_edge_fails_the_bench(capsys, tmp_path, case):
    code, figures, _ = run(capsys, tmp_path, patched(tmp_path, case))
    assert code == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_ready_outside_reset_is_unknown(capsys, tmp_path):
    code, figures, _ = run(capsys, tmp_path, patched(tmp_path, "sequencer_ready_no_reset.patch"))
    assert code == 0
    assert figures["failures"] > 0 and figures["unknown_outputs"] > 0


# Each patch works as the testbench expects but leaves an output unknown
# after reset. A gate without reset leaves clk_gated unknown while clk is held
# high in reset. Flops cleared by an edge of the combined clear alone stay
# unknown after a reset that falls while en or bias_ok is already low.
@pytest.mark.parametrize("case, seen", [
    ("sequencer_gate_no_reset.patch", "clk_gated x"),
    ("sequencer_edge_clear.patch", "run x, ready x"),
])
def test_unknown_after_reset(capsys, tmp_path, case, seen):
    code, figures, _ = run(capsys, tmp_path, patched(tmp_path, case))
    assert code == 0
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] > 0
    assert seen in (tmp_path / "sequencer_reset_tb.log").read_text()


# A reset test whose settled copies are clocked before their reset no longer
# reaches the power-up state, and must stop.
def test_settled_copy_clocked_early_fails(capsys, tmp_path, monkeypatch):
    benches = tmp_path / "copy" / "benches"
    benches.mkdir(parents=True)
    for bench in logic.RUNS:
        shutil.copy(ROOT / "benches" / f"{bench[0]}.sv", benches)
    with open(CASES / "reset_tb_early_edge.patch") as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(benches.parent)], stdin=patch, check=True)
    monkeypatch.setattr(logic, "BENCHES", benches)
    code, figures, out = run(capsys, tmp_path, RTL)
    assert code == 1 and "vvp exited" in out
    assert "settled copies had known outputs" in (tmp_path / "sequencer_reset_tb.log").read_text()


# missing or garbled input

@pytest.mark.parametrize("text", [
    "",
    "12 cases\n",
    "failures = 3\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures=0\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_log_line():
    assert logic.figure("794 cases\nmismatch: run is 1\nfailures = 12\n", "failures") == 12
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_tools_fail(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, figures, out = run(capsys, tmp_path, RTL)
    assert code == 1 and "iverilog not found" in out
    assert figures == {}


def test_missing_source_fails(capsys, tmp_path):
    code, figures, out = run(capsys, tmp_path, tmp_path / "none.sv")
    assert code == 1 and "no such source" in out
    assert figures == {}


def test_broken_source_fails(capsys, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    code, figures, out = run(capsys, tmp_path, broken)
    assert code == 1 and "iverilog exited" in out
    assert figures == {}


def test_stopped_simulation_fails(capsys, tmp_path):
    stopped = tmp_path / "stopped.sv"
    stopped.write_text(RTL.read_text().replace("endmodule", "initial #5 $fatal(1, \"stopped\");\nendmodule"))
    code, figures, out = run(capsys, tmp_path, stopped)
    assert code == 1 and "vvp exited" in out
    assert figures == {}
