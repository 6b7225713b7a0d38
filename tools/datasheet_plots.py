#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py  the datasheet's curves from recorded runs
# ---------------------------------------------------------------------------
"""Draw the datasheet's curves as small PNGs from the run folders of `make datasheet`.

    tools/datasheet_plots.py --curves DIR --settle DIR --model DIR --command "make datasheet"
"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from meas.waves import MeasurementError, read_wrdata  # noqa: E402
from record_doc import commit  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def note(text):
    """A plot names the run that made it."""
    plt.figtext(0.01, 0.01, text, fontsize=6, color="0.4")


def save(path):
    plt.tight_layout(rect=(0, 0.03, 1, 1))
    plt.savefig(path, dpi=DPI)
    plt.close()
    print(f"wrote {path}")


def gain_curves(folder, run, out):
    plt.figure(figsize=SIZE)
    for code in range(25):
        freq, wave = read_wrdata(folder / f"code{code}" / "gain.wrdata", ["gain"])
        plt.semilogx(freq, 20 * np.log10(wave["gain"]), lw=0.8,
                     color="C0" if code % 2 == 0 else "C1")
    plt.xlim(1e3, 1e9)
    plt.ylim(-20, 55)
    plt.grid(True, which="both", lw=0.3)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("gain (dB)")
    plt.title("Gain at codes 0 to 24, slow mode")
    note(run)
    save(out / "gain_curves.png")


def settle_step(folder, run, out, t0):
    t, wave = read_wrdata(folder / "settle.wrdata", ["out", "pins"])
    keep = t >= t0 - 1e-6
    plt.figure(figsize=SIZE)
    plt.plot((t[keep] - t0) * 1e6, wave["out"][keep] * 1e3, lw=0.8)
    final = wave["out"][-1] * 1e3
    for edge in (final - 20, final + 20):
        plt.axhline(edge, color="0.5", lw=0.5, ls="--")
    plt.ylim(final - 400, final + 400)
    plt.grid(True, lw=0.3)
    plt.xlabel("time after the code change (us)")
    plt.ylabel("differential output (mV)")
    plt.title("Step from 0 to 48 dB in fast mode, 10 mV DC at the input")
    note(run)
    save(out / "settle_step.png")


def spectrum(folder, run, out):
    freq, wave = read_wrdata(folder / "spectrum.wrdata", ["dbc"])
    plt.figure(figsize=SIZE)
    plt.plot(freq / 1e6, wave["dbc"], lw=0.8)
    plt.xlim(0, 10)
    plt.ylim(-140, 5)
    plt.grid(True, lw=0.3)
    plt.xlabel("frequency (MHz)")
    plt.ylabel("dBc")
    plt.title("Output spectrum, 48 dB, 1 MHz, 0.6 Vppd")
    note(run)
    save(out / "hd3_spectrum.png")


def highpass(folder, run, out):
    plt.figure(figsize=SIZE)
    for name, label in (("hp_slow", "slow"), ("hp_fast", "fast"), ("hp_hold", "hold")):
        freq, wave = read_wrdata(folder / f"{name}.wrdata", ["gain"])
        plt.semilogx(freq, 20 * np.log10(wave["gain"]), lw=0.9, label=label)
    plt.xlim(10, 1e8)
    plt.ylim(0, 55)
    plt.grid(True, which="both", lw=0.3)
    plt.legend(loc="lower right", fontsize=8)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("gain (dB)")
    plt.title("High-pass response at 48 dB in slow, fast and hold mode")
    note(run)
    save(out / "highpass.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--curves", type=pathlib.Path, required=True)
    parser.add_argument("--settle", type=pathlib.Path, required=True)
    parser.add_argument("--model", type=pathlib.Path, required=True)
    parser.add_argument("--command", required=True, help="the command named on each plot")
    parser.add_argument("--settle-t0", type=float, default=2.01e-6)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    run = f"{args.command} on commit {commit()}"
    try:
        gain_curves(args.curves, f"{run}: curves bench, tt, transistors", args.out)
        settle_step(args.settle, f"{run}: settle bench, tt, transistors", args.out,
                    args.settle_t0)
        spectrum(args.model, f"{run}: model at tt", args.out)
        highpass(args.model, f"{run}: model at tt", args.out)
    except (MeasurementError, OSError) as err:
        sys.exit(f"datasheet_plots: {err}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
