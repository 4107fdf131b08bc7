#!/usr/bin/env python3
"""Datasheet curves of HERD"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STEP_TIME = 27e-6
FINAL_WINDOW = (27.9e-6, 27.99e-6)


def read_columns(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_curves: missing {path}: run 'make plots'")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    if header != names:
        raise SystemExit(f"plot_curves: {path} has columns {header}, expected {names}")
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise SystemExit(f"plot_curves: {path} holds no usable data")
    return data.T


def plot_step(path, out):
    time, vdiff = read_columns(path, ["time", "vdiff"])
    window = (time > STEP_TIME - 20e-9) & (time < STEP_TIME + 300e-9)
    final = np.mean(vdiff[(time > FINAL_WINDOW[0]) & (time < FINAL_WINDOW[1])])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, dpi=80)
    top.plot((time[window] - STEP_TIME) * 1e9, vdiff[window], color="tab:blue")
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title("0.8 Vpp differential step, tt, OTA core extracted")
    top.grid(True, alpha=0.3)
    error = (vdiff[window] - final) / 0.8 * 100
    bottom.plot((time[window] - STEP_TIME) * 1e9, error, color="tab:red")
    bottom.axhline(0.1, color="gray", linestyle="--")
    bottom.axhline(-0.1, color="gray", linestyle="--")
    bottom.set_ylim(-0.5, 0.5)
    bottom.set_ylabel("error (% of step)")
    bottom.set_xlabel("time after the input edge (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def plot_loop(path, out):
    frequency, mag_dm, ph_dm, mag_cm, ph_cm = read_columns(
        path, ["frequency", "mag_dm", "ph_dm", "mag_cm", "ph_cm"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, dpi=80)
    top.semilogx(frequency, mag_dm, label="differential")
    top.semilogx(frequency, mag_cm, label="common mode")
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Loop gain by double injection, tt, OTA core extracted")
    top.legend()
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, ph_dm, label="differential")
    bottom.semilogx(frequency, ph_cm, label="common mode")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-360, 0)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", default="build/signoff/herd.sim.step/spec/step/tt/step_response.dat")
    parser.add_argument("--loop", default="build/signoff/herd.sim.loop/spec/loop/tt/loop_gain.dat")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    # draw both curves
    plot_step(args.step, Path(args.out) / "step_tt.png")
    plot_loop(args.loop, Path(args.out) / "loop_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
