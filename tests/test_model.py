# ----------------------------------------------------------------------
# test_model.py  tests of the model and its fits
# ----------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, channel, measure, records  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNITS = {(1e-5, 1e-5): 150e-15, (5e-6, 5e-6): 37.5e-15}


def plate(sample, feedback, ground=0.0):
    return channel.TopPlate(sample=sample, cross_sample=0.0, feedback=feedback,
                            cross_feedback=0.0, ground=ground)


# ======================================================================
# Numbers and printed figures
# ======================================================================

@pytest.mark.parametrize("text, value", [("21u", 21e-6), ("1.5e-15", 1.5e-15), ("3f", 3e-15),
                                         ("2meg", 2e6), ("1m", 1e-3), ("-0.5", -0.5)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "nan"])
def test_spice_number_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


def test_printed_known_answer():
    values = measure.printed((CASES / "model_printed.log").read_text(), ["ron_ohm", "held_v", "azsw_ff"])
    assert values == {"ron_ohm": pytest.approx(267.06144154), "held_v": pytest.approx(5.54077e-05),
                      "azsw_ff": pytest.approx(6.1667110928)}


@pytest.mark.parametrize("name", ["offset_v", "vcm_v", "phi2_delay_ns"])
def test_printed_missing_or_garbled(name):
    with pytest.raises(measure.MeasureError):
        measure.printed((CASES / "model_printed.log").read_text(), [name])


def test_columns_known_answer():
    table = measure.columns(CASES / "model_ac.txt", ["frequency", "gain_mag"])
    assert table["frequency"][-1] == 1e3
    assert table["gain_mag"][0] == 1e3


@pytest.mark.parametrize("path, name", [("model_ac.txt", "held"), ("model_garbled.txt", "gain_mag"),
                                        ("no_such_file.txt", "gain_mag")])
def test_columns_missing_or_garbled(path, name):
    with pytest.raises(measure.MeasureError):
        measure.columns(CASES / path, ["frequency", name])


# ======================================================================
# Capacitances of the extracted core
# ======================================================================

def core_case():
    lines = measure.subcircuit((CASES / "model_core.spice").read_text(), "core")
    return measure.capacitances(lines, UNITS)


def test_mim_sizes():
    lines = measure.subcircuit((CASES / "model_core.spice").read_text(), "core")
    assert measure.mim_sizes(lines) == [(5e-6, 5e-6), (1e-5, 1e-5)]


def test_core_capacitances_known_answer():
    between = core_case()
    assert measure.pair(between, "xp", "hp") == pytest.approx(302e-15)
    assert measure.pair(between, "hn", "xn") == pytest.approx(303e-15)
    assert measure.pair(between, "xp", "outp") == pytest.approx(37.5e-15)
    assert measure.pair(between, "xp", "hn") == pytest.approx(1e-15)
    assert measure.pair(between, "xn", "xp") == pytest.approx(4e-15)
    assert measure.pair(between, "sw", "xn") == pytest.approx(0.5e-15)
    assert measure.pair(between, "sw", "xp") == 0.0
    assert measure.node_total(between, "xp") == pytest.approx(444.5e-15)


def test_core_without_unit_value_fails():
    lines = measure.subcircuit((CASES / "model_core.spice").read_text(), "core")
    with pytest.raises(measure.MeasureError):
        measure.capacitances(lines, {(1e-5, 1e-5): 150e-15})


@pytest.mark.parametrize("netlist", ["", ".subckt core a b\nX1 a b cap_cmim l=1u w=1u\n",
                                     ".subckt corex a b\n.ends corex\n"])
def test_core_missing_fails(netlist):
    with pytest.raises(measure.MeasureError):
        measure.subcircuit(netlist, "core")


def test_mim_without_size_fails():
    with pytest.raises(measure.MeasureError):
        measure.mim_sizes(["X1 a b cap_cmim l=1u"])


# ======================================================================
# OTA fits
# ======================================================================

def single_pole(a0=1000.0, pole=10e3):
    frequency = np.logspace(1, 9, 161)
    return frequency, a0 / np.abs(1 + 1j * frequency / pole)


def test_open_loop_known_answer():
    a0, gbw = measure.open_loop(*single_pole())
    assert a0 == pytest.approx(1000.0, rel=1e-3)
    assert gbw == pytest.approx(10e6, rel=0.01)


def test_open_loop_not_flat_fails():
    frequency, magnitude = single_pole(pole=5.0)
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency, magnitude)


def test_open_loop_never_below_one_fails():
    frequency, magnitude = single_pole()
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency[:60], magnitude[:60])


@pytest.mark.parametrize("damage", ["nan", "negative", "short"])
def test_open_loop_garbled_fails(damage):
    frequency, magnitude = single_pole()
    if damage == "nan":
        magnitude[40] = np.nan
    elif damage == "negative":
        magnitude[40] = -1.0
    else:
        frequency, magnitude = frequency[:2], magnitude[:2]
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency, magnitude)


def slewing_step(direction=1.0, rate=10e6, tau=20e-9, size=0.9):
    """Flat until 20 ns, slews at rate down to the last rate*tau, then a pole."""
    time = np.linspace(0, 400e-9, 4001)
    linear = rate * tau
    slewing = (size - linear) / rate
    elapsed = np.clip(time - 20e-9, 0, None)
    error = np.where(elapsed < slewing, size - rate * elapsed,
                     linear * np.exp(-(elapsed - slewing) / tau))
    return time, direction * (size - error)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_slew_rate_known_answer(direction):
    time, wave = slewing_step(direction)
    assert measure.slew_rate(time, wave, 22e-9) == pytest.approx(10e6, rel=0.02)


def test_slew_rate_too_short_fails():
    time, wave = slewing_step()
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(time[:200], wave[:200], 22e-9)


def test_slew_rate_flat_fails():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(time, np.zeros_like(time), 22e-9)


# ======================================================================
# Worst difference
# ======================================================================

@pytest.mark.parametrize("model, transistors, worst, index", [
    ([0.0, 0.30, 0.60], [0.0, 0.31, 0.60], 0.01, 1),
    ([0.0, 0.31, 0.60], [0.0, 0.30, 0.60], 0.01, 1),
    ([0.0, 0.30, 0.60], [0.002, 0.30, 0.59], 0.01, 2),
    ([0.0, 0.30, 0.59], [0.002, 0.30, 0.60], 0.01, 2),
    ([0.0, 0.30, 0.60], [0.01, 0.302, 0.60], 0.01, 0),
])
def test_worst_difference_both_orders(model, transistors, worst, index):
    assert measure.worst_difference(model, transistors) == (pytest.approx(worst), index)


@pytest.mark.parametrize("model, transistors", [([], []), ([0.1, 0.2], [0.1]),
                                                ([0.1, np.nan], [0.1, 0.2])])
def test_worst_difference_bad_input_fails(model, transistors):
    with pytest.raises(measure.MeasureError):
        measure.worst_difference(model, transistors)


# ======================================================================
# Model equations
# ======================================================================

def test_charge_transfer_ideal_gain_and_sign():
    side = plate(6e-12, 1e-12)
    assert channel.charge_transfer(0.0, -0.15, side, side, 0.0, 1e12) == pytest.approx(0.9, rel=1e-9)
    assert channel.charge_transfer(0.15, 0.0, side, side, 0.0, 1e12) == pytest.approx(0.9, rel=1e-9)
    assert channel.charge_transfer(0.0, 0.15, side, side, 0.0, 1e12) == pytest.approx(-0.9, rel=1e-9)


def test_charge_transfer_matches_closed_loop_gain():
    side = plate(6e-12, 1e-12, ground=0.5e-12)
    expected = channel.closed_loop_gain(6e-12, 1e-12, 0.5e-12, 500.0) * 0.1
    assert channel.charge_transfer(0.05, -0.05, side, side, 0.0, 500.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.6 / (1 + 7.5 / 500), rel=1e-12)


def test_charge_transfer_common_mode_conversion():
    """An uneven top-plate parasitic turns the common-mode step into a differential one."""
    even = channel.charge_transfer(0.0, -0.15, plate(6e-12, 1e-12, 0.1e-12), plate(6e-12, 1e-12, 0.1e-12), 0.0, 1e12)
    uneven = channel.charge_transfer(0.0, -0.15, plate(6e-12, 1e-12, 0.12e-12), plate(6e-12, 1e-12, 0.1e-12), 0.0, 1e12)
    assert even == pytest.approx(0.9, rel=1e-9)
    # dx_cm = Cs dh_cm / Ct = 6 * 0.075 / 7.11, and 20 fF / 1 pF of it reaches the output
    assert uneven - even == pytest.approx(6 * 0.075 / 7.11 * 0.02, rel=0.01)


def test_settling_linear_and_slewing():
    # small step: a single pole from the start
    assert channel.settling_error(0.01, 10e6, 20e-9, 40e-9) == pytest.approx(0.01 * math.exp(-2), rel=1e-9)
    # large step: slews for (0.9 - 0.2)/10 V/us = 70 ns, then the pole
    assert channel.settling_error(0.9, 10e6, 20e-9, 50e-9) == pytest.approx(0.4, rel=1e-9)
    assert channel.settling_error(-0.9, 10e6, 20e-9, 90e-9) == pytest.approx(-0.2 * math.exp(-1), rel=1e-9)
    assert channel.settling_error(0.9, 10e6, 20e-9, -1e-9) == 0.9


def test_time_constant():
    assert channel.time_constant(10e6, 0.1, 300.0, 4e-12) == pytest.approx(1 / (2 * math.pi * 1e6) + 1.2e-9)


def test_coupling_sign():
    assert channel.coupling(1e-15, 0.0, 4e-12, 6.0, 3.75) == pytest.approx(6 * 3.75 / 4000)
    assert channel.coupling(0.0, 1e-15, 4e-12, 6.0, 3.75) == pytest.approx(-6 * 3.75 / 4000)


def test_ktc_noise():
    assert channel.ktc_noise(4e-12, 27.0) == pytest.approx(45.5e-6, rel=0.01)


# ======================================================================
# Bench plumbing
# ======================================================================

def test_deck_with_unfilled_field_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.write_deck(tmp_path, "noise.sp", header="h", netlist="n", decks="d")


@pytest.mark.parametrize("control", ['echo "Error: a measurement failed"', "let x = v(nowhere)", "quit 1"])
def test_failing_simulation_fails(tmp_path, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for this test")
    deck = tmp_path / "case.sp"
    deck.write_text(f"* failing deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(bench.SimulationError):
        bench.simulate(deck)


# A folder with a capital letter, whose path ngspice would lowercase in the
# d_cosim line, must still load the compiled sequencer.
def test_sequencer_loads_under_capitals(tmp_path):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for this test")
    root = tmp_path / "Clone"
    (root / "build").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "sequencer.vvp"),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    folder = tmp_path / "Run"
    folder.mkdir()
    sequencer = bench.place_sequencer(folder, root)
    deck = folder / "cosim.sp"
    deck.write_text(
        "* sequencer through d_cosim\n"
        "vin  in 0 pulse(0 1 10n 1n 1n 40n 100n)\n"
        "aadc [in in in in] [d1 d2 d3 d4] bridge_in\n"
        "aseq [d1 d2 d3 d4] [q1 q2 q3 q4] sequencer_model\n"
        ".model bridge_in adc_bridge(in_low=0.5 in_high=0.5)\n"
        f'.model sequencer_model d_cosim simulation="ivlng" sim_args=["{sequencer}"]\n'
        ".control\ntran 1n 200n\n.endc\n.end\n")
    text = bench.simulate(deck)
    assert "Unable to open" not in text and "mismatched" not in text


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.place_sequencer(tmp_path, tmp_path)


# ======================================================================
# Records
# ======================================================================

def ideal_parameters(offset_injection=0.0, a0=1e12):
    side = plate(6e-12, 1e-12)
    return channel.Parameters(plate_p=side, plate_n=side, bridge=0.0, coupling_sw_xp=0.0,
                              coupling_sw_xn=0.0, a0=a0, gbw=50e6, slew_rate=20e6, ron_phi2=300.0,
                              offset_autozero=0.0, offset_injection=offset_injection, phi2_delay=6e-9,
                              sampled_noise=50e-6, hold_noise=40e-6, temperature=27.0)


def test_calibration_known_answer():
    result = records.calibration(ideal_parameters(offset_injection=1e-3))
    assert result["gain"] == pytest.approx(6.0, rel=1e-6)
    assert result["offset"] == pytest.approx(1e-3, abs=1e-7)
    assert result["residual"] < 1e-7


def test_linearity_known_answer():
    result = records.linearity(ideal_parameters(a0=500.0))
    assert result["gain"] == pytest.approx(channel.closed_loop_gain(6e-12, 1e-12, 0.0, 500.0), rel=1e-6)
    assert abs(result["worst"]) < 1e-7


def test_failed_fit_is_recorded(tmp_path):
    failed = dict(corner="ss_cold", status="failed", reason="the command of bench model exited with 1",
                  commit="abc1234", date="2026-12-20", cpu_minutes=0.5)
    document = tmp_path / "calibration.rst"
    with pytest.raises(SystemExit):
        records.document_calibration([failed], document)
    assert "failed" in document.read_text()
    assert "exited with 1" in document.read_text()
