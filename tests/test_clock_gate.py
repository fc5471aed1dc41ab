# ----------------------------------------------------------------------
# test_clock_gate.py  kit clock gate against the clearable latch
# ----------------------------------------------------------------------
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "clock_gate_bench.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
TRACE = re.compile(r"^\d+ [01xz]{4}$")


def kit_models():
    verilog = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [verilog / "sg13g2_udp.v", verilog / "sg13g2_stdcell.v"]


def trace(folder, rtl, *options):
    program = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, *options, BENCH, rtl],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    return [line for line in result.stdout.splitlines() if TRACE.match(line)]


def kit_trace(folder, rtl):
    return trace(folder, rtl, "-DSYNTHESIS", *kit_models())


@pytest.fixture(scope="module")
def latch_trace(tmp_path_factory):
    return trace(tmp_path_factory.mktemp("latch"), RTL)


# same outputs at every nanosecond

def test_kit_gate_matches_latch(tmp_path, latch_trace):
    assert kit_trace(tmp_path, RTL) == latch_trace


def test_trace_gates_the_clock(latch_trace):
    known = [line.split()[1] for line in latch_trace if int(line.split()[0]) > 3000]
    assert set("".join(known)) == {"0", "1"}
    assert [outputs[-1] for outputs in known].count("1") > 200


# a gate whose clock ignores rst_n must differ

def test_gate_clock_without_reset_differs(tmp_path, latch_trace):
    source = RTL.read_text()
    assert source.count("clk & rst_n") == 1
    mutant = tmp_path / "sequencer.sv"
    mutant.write_text(source.replace("clk & rst_n", "clk"))
    assert kit_trace(tmp_path, mutant) != latch_trace
