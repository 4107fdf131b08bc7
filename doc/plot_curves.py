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


def harmonics_dbc(time, signal, frequency, count=10, points=1024):
    """Resample the last period onto a uniform grid and return harmonics 1 to count in dB below the fundamental."""
    period = 1.0 / frequency
    end = time[-1]
    if end - time[0] < period:
        raise SystemExit("plot_curves: the THD record is shorter than one period")
    grid = end - period + np.arange(points) * period / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) / points * 2
    levels = spectrum[1:count + 1]
    return 20 * np.log10(np.maximum(levels, 1e-300) / levels[0])


def plot_spectrum(path, out):
    time, vdiff = read_columns(path, ["time", "vdiff"])
    levels = harmonics_dbc(time, vdiff, 1e6)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=80)
    orders = np.arange(1, len(levels) + 1)
    axis.bar(orders[1:], levels[1:] + 140, bottom=-140, color="tab:blue")
    axis.axhline(-60, color="gray", linestyle="--")
    axis.set_xticks(orders[1:])
    axis.set_ylim(-140, 0)
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("level (dBc)")
    axis.set_title("Harmonics of a 0.8 Vpp 1 MHz output, tt, OTA core extracted")
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def read_offsets(path, corner="tt"):
    """Pair the untrimmed and trimmed offsets of each seed from a values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_curves: missing {path}: run 'make plots'")
    rows = {"offset_untrimmed": {}, "offset_trimmed": {}}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) < 3 or fields[0] not in rows:
            continue
        where = fields[1]
        if not where.startswith(corner + " sample "):
            continue
        rows[fields[0]][int(where.split()[-1])] = float(fields[2])
    seeds = sorted(rows["offset_untrimmed"])
    if len(seeds) < 2 or seeds != sorted(rows["offset_trimmed"]):
        raise SystemExit(f"plot_curves: {path} lacks paired offsets over the seeds at {corner}")
    return (np.array(seeds), np.array([rows["offset_untrimmed"][k] for k in seeds]),
            np.array([rows["offset_trimmed"][k] for k in seeds]))


def plot_offsets(path, out):
    seeds, untrimmed, trimmed = read_offsets(path)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=80)
    axis.plot(seeds, untrimmed, "o", color="tab:gray", label="before trim")
    axis.plot(seeds, trimmed, "o", color="tab:blue", label="after trim")
    axis.axhline(0.6, color="tab:red", linestyle="--")
    axis.axhline(-0.6, color="tab:red", linestyle="--")
    axis.set_xticks(seeds)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("input offset (mV)")
    axis.set_title(f"Input offset over {len(seeds)} seeds, tt, whole IP, OTA core extracted")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def settling_error(time, vod, step_at, before, after):
    """Return the time after the edge and the error in percent of the step."""
    initial = np.mean(vod[(time > before[0]) & (time < before[1])])
    final = np.mean(vod[(time > after[0]) & (time < after[1])])
    window = (time > step_at - 20e-9) & (time < step_at + 300e-9)
    return (time[window] - step_at) * 1e9, (vod[window] - final) / (final - initial) * 100


def plot_model(folder, out):
    folder = Path(folder)
    time, vod = read_columns(folder / "model_step.dat", ["time", "vod"])
    model = settling_error(time, vod, 1e-6, (0.9e-6, 0.99e-6), (1.9e-6, 1.99e-6))
    time, vod, _, _, _ = read_columns(folder / "tran.dat", ["time", "vod", "vcm", "vsum", "idd"])
    transistors = settling_error(time, vod, 9.5e-6, (9.4e-6, 9.49e-6), (10.4e-6, 10.49e-6))
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=80)
    axis.plot(*transistors, color="tab:blue", label="transistors, OTA core extracted")
    axis.plot(*model, color="tab:orange", linestyle="--", label="real-number model")
    axis.axhline(0.1, color="gray", linestyle=":")
    axis.axhline(-0.1, color="gray", linestyle=":")
    axis.set_ylim(-1.0, 1.0)
    axis.set_xlabel("time after the input edge (ns)")
    axis.set_ylabel("error (% of step)")
    axis.set_title("0.8 Vpp step, model against transistors, tt")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_curves: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", default="build/signoff/herd.sim.step/spec/step/tt/step_response.dat")
    parser.add_argument("--loop", default="build/signoff/herd.sim.loop/spec/loop/tt/loop_gain.dat")
    parser.add_argument("--thd", default="build/signoff/herd.sim.thd/spec/thd/tt/thd_wave.dat")
    parser.add_argument("--system", default="build/signoff/herd.sim.system/spec/values.csv")
    parser.add_argument("--model", default="build/signoff/herd.sim.model/spec/model/tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    # draw the curves
    plot_step(args.step, Path(args.out) / "step_tt.png")
    plot_loop(args.loop, Path(args.out) / "loop_tt.png")
    plot_spectrum(args.thd, Path(args.out) / "thd_tt.png")
    plot_offsets(args.system, Path(args.out) / "offset_tt.png")
    plot_model(args.model, Path(args.out) / "model_step_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
