#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_channel.py  held output of the channel bench against its input
# ----------------------------------------------------------------------
"""Usage: plot_channel.py RUN_FOLDER CORNER PNG

RUN_FOLDER is the folder that signoff writes for the channel bench, and the
plot is taken from the run of CORNER below it.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stress  # noqa: E402


def main(folder, corner, target):
    raws = [pathlib.Path(folder, "spec", "channel", corner, "channel.raw")]
    if not raws[0].is_file():
        print(f"Error: no {raws[0]}")
        return 1
    vectors = stress.read_raw(raws[0])
    time = vectors["time"] * 1e6
    held = (vectors["outp"] - vectors["outn"]) / 6 * 1e3
    source = (vectors["ks"] - vectors["sw"]) * 1e3

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, dpi=100)
    top.plot(time, source, color="0.6", linewidth=0.6, label="ks - sw")
    top.plot(time, held, color="C0", linewidth=1.0, label="(outp - outn) / 6")
    top.set_ylim(-20, 220)
    top.set_ylabel("mV")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"Channel bench at {raws[0].parent.name}, extracted core, other cells schematic", fontsize=9)
    bottom.plot(time, vectors["sw"], color="C3", linewidth=0.6)
    bottom.set_ylabel("sw (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot written to {target} from {raws[0]}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
