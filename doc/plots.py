#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""Usage: plots.py SPEC_FOLDER RUN OUTPUT_FOLDER

SPEC_FOLDER is the spec folder that `signoff run` or `signoff sim` writes for
signoff/isense.toml, with one folder a bench and one a corner below it. RUN
names that run in each title.
"""

import json
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
SOURCE = "extracted core, other cells schematic"

# hold edges of the benches
SETTLE_EDGE = 4.501e-6
HOLD_EDGE = 3.5e-6
WAKE_START = 12.0e-6


def raw(folder, bench, corner, name):
    path = pathlib.Path(folder, bench, corner, name)
    if not path.is_file():
        raise stress.MeasureError(f"no {path}")
    return stress.read_raw(path)


def figure(height=3.2):
    return plt.subplots(figsize=(6.4, height), dpi=100)


def save(plot, title, target):
    plot.suptitle(title, fontsize=9)
    plot.tight_layout()
    plot.savefig(target)
    plt.close(plot)
    print(f"written {target}")


# ======================================================================
# Held output against the input
# ======================================================================

def transfer(folder, run, target):
    plot, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        path = pathlib.Path(folder, "model", corner, "model.json")
        if not path.is_file():
            raise stress.MeasureError(f"no {path}")
        record = json.loads(path.read_text())
        level = np.array(record["levels_mv"], dtype=float)
        held = np.array(record["transistors_v"]) * 1e3
        model = np.array(record["model_v"]) * 1e3
        top.plot(level, held, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
        top.plot(level, model, "-", color=COLOURS[corner], linewidth=0.8)
        bottom.plot(level, held - 6 * level, "o-", color=COLOURS[corner], markersize=4, linewidth=0.8)
        bottom.plot(level, model - 6 * level, ":", color=COLOURS[corner], linewidth=0.8)
    top.set_ylabel("outp - outn (mV)")
    top.legend(fontsize=8, title="lines: model", title_fontsize=8)
    bottom.set_ylabel("held - 6 x input (mV)")
    bottom.set_xlabel("ks - sw (mV)")
    save(plot, f"Held output 400 ns after the hold edge, {SOURCE} and model, {run}", target)


# ======================================================================
# Settling of a full-scale step
# ======================================================================

def settling(folder, run, target):
    plot, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        vectors = raw(folder, "settle", corner, "settle.raw")
        time = vectors["time"]
        held = vectors["outp"] - vectors["outn"]
        start = np.interp(SETTLE_EDGE - 0.6e-6, time, held)
        final = held[(time > 5.9e-6) & (time < 5.95e-6)].mean()
        shown = (time > SETTLE_EDGE - 50e-9) & (time < SETTLE_EDGE + 500e-9)
        time_ns = (time[shown] - SETTLE_EDGE) * 1e9
        top.plot(time_ns, held[shown], color=COLOURS[corner], linewidth=0.9, label=corner)
        error = (held[shown] - final) / abs(final - start) * 100
        bottom.plot(time_ns, error, color=COLOURS[corner], linewidth=0.9)
    top.set_ylabel("outp - outn (V)")
    top.legend(fontsize=8)
    bottom.axhspan(-0.5, 0.5, color="0.9")
    bottom.axvline(400, color="0.4", linestyle=":", linewidth=0.8)
    bottom.set_ylim(-2, 2)
    bottom.set_xlabel("time after the hold edge (ns)")
    bottom.set_ylabel("error (% of step)")
    save(plot, f"Full-scale step, 0.5% band shaded, {SOURCE}, {run}", target)


# ======================================================================
# Hold through one sw swing
# ======================================================================

def hold(folder, run, target, corner="tt"):
    vectors = raw(folder, "hold", corner, "hold.raw")
    time = vectors["time"]
    shown = (time > HOLD_EDGE - 0.2e-6) & (time < 4.02e-6)
    time_us = time[shown] * 1e6
    swinging = (vectors["outp"] - vectors["outn"])[shown] / 6 * 1e3
    still = (vectors["outp_r"] - vectors["outn_r"])[shown] / 6 * 1e3

    plot, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    top.plot(time_us, still, color="0.6", linewidth=1.6, label="sw held at its tracked level")
    top.plot(time_us, swinging, color="C0", linewidth=0.8, label="sw swinging")
    top.axvspan(3.9, 4.02, color="0.92")
    top.set_ylabel("(outp - outn)/6 (mV)")
    top.legend(fontsize=8, loc="lower right")
    bottom.plot(time_us, vectors["sw"][shown], color="C3", linewidth=0.8)
    bottom.set_ylabel("sw (V)")
    bottom.set_xlabel("time (us), valid window shaded")
    save(plot, f"Hold through one sw swing at {corner}, {SOURCE}, {run}", target)


# ======================================================================
# Wake sequence
# ======================================================================

def wake(folder, run, target, corner="tt"):
    vectors = raw(folder, "wake", corner, "wake.raw")
    time = vectors["time"]
    shown = time > WAKE_START
    time_us = (time[shown] - WAKE_START) * 1e6
    plot, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for name, offset in (("en", 0.0), ("bias_ok", -1.6), ("ready", -3.2)):
        level = vectors[name][shown]
        top.plot(time_us, level / max(level.max(), 1e-9) + offset, linewidth=0.9)
        top.text(time_us[-1], offset + 0.3, name, fontsize=8, ha="right")
    top.set_yticks([])
    held = (vectors["outp"] - vectors["outn"])[shown] / 6 * 1e3
    source = (vectors["ks"] - vectors["sw"])[shown] * 1e3
    bottom.plot(time_us, source, color="0.6", linewidth=0.6, label="ks - sw")
    bottom.plot(time_us, held, color="C0", linewidth=0.9, label="(outp - outn)/6")
    bottom.set_ylim(-20, 220)
    bottom.set_ylabel("mV")
    bottom.set_xlabel(f"time (us) after {WAKE_START * 1e6:g} us")
    bottom.legend(fontsize=8, loc="upper left")
    save(plot, f"Wake from power-down at {corner}, {SOURCE}, {run}", target)


# ======================================================================
# Noise spectrum
# ======================================================================

def noise(folder, run, target, corner="tt"):
    track = raw(folder, "noise", corner, "noise_track.raw")
    held = raw(folder, "noise", corner, "noise_hold.raw")
    plot, axis = figure()
    axis.loglog(track["frequency"], track["onoise_spectrum"] * 1e9, label="track, sampled charge")
    axis.loglog(held["frequency"], held["onoise_spectrum"] / 6 * 1e9, label="hold, output over 6")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8)
    save(plot, f"Noise spectra from .noise at {corner}, {SOURCE}, {run}", target)


def main(folder, run, output):
    pathlib.Path(output).mkdir(parents=True, exist_ok=True)
    transfer(folder, run, pathlib.Path(output, "transfer.png"))
    settling(folder, run, pathlib.Path(output, "settling.png"))
    hold(folder, run, pathlib.Path(output, "hold.png"))
    wake(folder, run, pathlib.Path(output, "wake.png"))
    noise(folder, run, pathlib.Path(output, "noise.png"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (stress.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
