#!/usr/bin/env python3
"""HERD model parameter fit"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import minimize

# Frequency scale of the loop fit, to keep the normal equations well conditioned
FIT_SCALE_HZ = 1.0e6

# Weight of the feedback network's DC ratio in the model's 34 kOhm and 8 kOhm leg
SOURCE_OHM = 500.0

# Open-loop swing over which the model's compression is written
SWING_V = 1.1

# DAC codes of the transient, in the order in which they are held
DAC_CODES = [32, 0, 1, 2, 4, 8, 16, 63]

# Time step of the model's state update, as in herd_model.sv
MODEL_STEP_S = 0.1e-9

# Source edge of the step, as in the step benches
EDGE_S = 1.0e-9

# Delays tried on either side of the loop fit's, in model steps
DELAY_SPAN_STEPS = 3

# Simplex search of the ringing fit, in log ratios to the loop fit
SIMPLEX_STEP = 0.05
SIMPLEX_ITERATIONS = 300
SIMPLEX_XTOL = 1e-6
SIMPLEX_FTOL = 1e-12


class FitError(Exception):
    """A simulation output that the fit cannot use"""


def read_columns(path, names):
    """Read named columns of an ngspice wrdata file with vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise FitError(f"{path}: a row is not numeric") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise FitError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in names}


def fit_rational(freq, data, f_max, numerator_order, denominator_order, iterations=10):
    """Fit data = N(s)/D(s) with D(0) = 1 up to f_max, by Sanathanan-Koerner iteration.

    Returns the numerator and denominator coefficients in ascending powers of s/(2 pi FIT_SCALE_HZ)
    and the rms relative error of the fit.
    """
    keep = (freq > 0) & (freq <= f_max)
    if np.count_nonzero(keep) < 2 * (numerator_order + denominator_order + 1):
        raise FitError(f"too few points below {f_max:.3g} Hz for the fit")
    s = 1j * freq[keep] / FIT_SCALE_HZ
    target = data[keep]
    weight = 1.0 / np.abs(target)
    for _ in range(iterations):
        # Solve data D(s) = N(s), linear in the coefficients
        columns = [target * s**power for power in range(1, denominator_order + 1)]
        columns += [-(s**power) for power in range(numerator_order + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        rhs = -target * weight
        coeffs, *_ = np.linalg.lstsq(
            np.vstack([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None
        )
        denominator = np.concatenate([[1.0], coeffs[:denominator_order]])
        weight = 1.0 / np.abs(target * np.polyval(denominator[::-1], s))
    numerator = coeffs[denominator_order:]
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = np.sqrt(np.mean(np.abs(model / target - 1.0) ** 2))
    return numerator, denominator, error


def loop_terms(numerator, denominator):
    """Turn a one-zero, two-pole fit into T0 and real pole and zero frequencies in Hz."""
    roots = np.roots(denominator[::-1])
    if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots).max()) or np.any(roots.real >= 0):
        raise FitError(f"the loop gain does not fit two real left-half-plane poles ({roots})")
    t0, slope = numerator
    if t0 <= 0 or slope == 0:
        raise FitError("the loop gain has no positive DC value and finite zero")
    poles = np.sort(-roots.real) * FIT_SCALE_HZ
    return t0, poles[0], poles[1], t0 / slope * FIT_SCALE_HZ


def fit_loop_gain(freq, loop, f_max, delays=np.arange(0.0, 4.01e-9, 0.1e-9)):
    """Fit T(s) = T0 (1 + s/wz) exp(-s td) / ((1 + s/wp1) (1 + s/wp2)) up to f_max.

    Each delay of the grid is removed from the data before a rational fit, and the delay with
    the least relative error is kept. Returns T0, the pole and zero frequencies in Hz (the zero
    negative in the right half plane) and the delay in s.
    """
    best = None
    for delay in delays:
        advanced = loop * np.exp(2j * np.pi * freq * delay)
        numerator, denominator, error = fit_rational(freq, advanced, f_max, 1, 2)
        try:
            terms = loop_terms(numerator, denominator)
        except FitError:
            continue
        if best is None or error < best[0]:
            best = (error, terms, delay)
    if best is None:
        raise FitError("no delay of the grid gives real poles")
    error, (t0, p1, p2, zero), delay = best
    if error > 0.05:
        raise FitError(f"the loop gain fit leaves {100 * error:.1f}% rms error")
    return t0, p1, p2, zero, delay


def fit_input_pole(freq, loop, closed, f_max):
    """Fit the source path's lag against the feedback path as a single pole, in Hz.

    The closed-loop response is G T/(1 + T) L(s), so L is read from the measured T and H.
    """
    gain = closed[0] * (1 + loop[0]) / loop[0]
    lag = closed * (1 + loop) / (gain * loop)
    numerator, denominator, error = fit_rational(freq, lag, f_max, 0, 1)
    if denominator[1].real <= 0:
        raise FitError("the source path has no lag")
    if error > 0.05:
        raise FitError(f"the source path fit leaves {100 * error:.1f}% rms error")
    return FIT_SCALE_HZ / denominator[1]


def crossover(freq, loop):
    """Return the first frequency at which |T| falls through one."""
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the loop gain never crosses unity")
    upper = below[0]
    lower = upper - 1
    ratio = math.log(magnitude[lower]) / math.log(magnitude[lower] / magnitude[upper])
    return freq[lower] * (freq[upper] / freq[lower]) ** ratio


def window_mean(time, value, start, stop):
    """Average a waveform over a time window, by the trapezoid rule."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise FitError(f"no samples between {start:.4g} s and {stop:.4g} s")
    span = time[keep][-1] - time[keep][0]
    return np.trapezoid(value[keep], time[keep]) / span


def settle_time(time, value, step_at, low_window, high_window, fraction=1e-3):
    """Return the last exit from a band of fraction times the step, after step_at."""
    low = window_mean(time, value, *low_window)
    high = window_mean(time, value, *high_window)
    band = fraction * abs(high - low)
    if band == 0:
        raise FitError("the step has no height")
    keep = time >= step_at
    t = time[keep]
    error = np.abs(value[keep] - high) - band
    if error[0] <= 0:
        raise FitError("the waveform starts inside the band")
    outside = np.nonzero(error > 0)[0]
    last = outside[-1]
    if last == len(t) - 1:
        raise FitError("the waveform never settles into the band")
    share = error[last] / (error[last] - error[last + 1])
    return t[last] + share * (t[last + 1] - t[last]) - step_at, low, high


def peak_slope(time, value, start, stop, resolution):
    """Return the largest rate of change over a time window, on an even grid."""
    grid = np.arange(start, stop, resolution)
    if grid.size < 3:
        raise FitError("the slope window is shorter than three points")
    if time[0] > start or time[-1] < stop:
        raise FitError("the slope window lies outside the waveform")
    resampled = np.interp(grid, time, value)
    return np.max(np.abs(np.diff(resampled))) / resolution


def dac_weights(levels, a0):
    """Turn the shorted closed-loop readings into the LSB and bit weights.

    levels maps each code to (vod, vsum). The OTA input error at a code is vod/A0 - vsum, which
    falls by one bit weight when that bit is set.
    """
    for code in DAC_CODES:
        if code not in levels:
            raise FitError(f"no reading at code {code}")
    error = {code: levels[code][0] / a0 - levels[code][1] for code in DAC_CODES}
    lsb = (error[0] - error[63]) / 63.0
    if lsb <= 0:
        raise FitError("the DAC range has the wrong sign")
    weights = [(error[0] - error[1 << bit]) / lsb for bit in range(6)]
    errors = [weight - (1 << bit) for bit, weight in enumerate(weights)]
    worst = max(errors, key=abs)
    return lsb, weights, worst


def shorted_ratio(levels):
    """Return Rf/Rin with the pins joined, from the summing node at mid code."""
    vod, vsum = levels[32]
    if vod == 0:
        raise FitError("no output at mid code with the pins joined")
    beta = -vsum / vod
    if not 0 < beta < 1:
        raise FitError(f"the shorted feedback factor {beta:.4g} is out of range")
    return (1 - beta) / beta


def compression(small, large, a0, feed, swing=SWING_V):
    """Fit the growth of the first stage's loss with the swing from chord gains at two amplitudes.

    small and large are (amplitude, gain) pairs. The model's first stage settles where
    A0 vid = v (1 + c (v/S)^2), so inside the loop 1/G = a + (1 + c v^2/S^2) / (A0 feed), where a
    holds the feedback factor, and c follows from the slope of 1/G against v^2.
    """
    (v_small, g_small), (v_large, g_large) = small, large
    if not 0 < v_small < v_large:
        raise FitError("the compression needs two rising output amplitudes")
    if g_small <= 0 or g_large <= 0:
        raise FitError("a chord gain for the compression is not positive")
    slope = (1.0 / g_large - 1.0 / g_small) / (v_large**2 - v_small**2)
    return slope * swing**2 * a0 * feed


def model_step(params, before, after, duration, step=MODEL_STEP_S, edge=EDGE_S):
    """Step the model's closed loop from one source level to another, as herd_model.sv does.

    params holds a0, p1_hz, p2_hz, z_hz, delay_s, input_pole_hz, rf_ohm, rin_ohm, slew_v_per_s and
    compression. The loop starts settled at the first level, the source ramps over one edge, and
    the differential output is returned every model step from the start of the edge, with the two
    settled levels.
    """
    loop_sum = params["rin_ohm"] + SOURCE_OHM
    beta = loop_sum / (loop_sum + params["rf_ohm"])
    feed = params["rf_ohm"] / (loop_sum + params["rf_ohm"])
    a0 = params["a0"]
    squeeze = params["compression"]
    wp1 = 2 * math.pi * params["p1_hz"]
    slew = params["slew_v_per_s"]
    zero_share = params["p2_hz"] / params["z_hz"]
    p2_decay = 1.0 - math.exp(-2 * math.pi * params["p2_hz"] * step)
    input_decay = 1.0 - math.exp(-2 * math.pi * params["input_pole_hz"] * step)
    delay_ratio = params["delay_s"] / step
    delay_steps = int(delay_ratio - 0.5) if delay_ratio > 1.5 else 0

    def settled(source):
        # Solve A0 (feed vs - beta v) = v (1 + c (v/S)^2) by Newton's method
        level = a0 * feed * source / (1 + a0 * beta)
        for _ in range(50):
            residual = a0 * (feed * source - beta * level) - level * (1 + squeeze * (level / SWING_V) ** 2)
            slope = -a0 * beta - 1 - 3 * squeeze * (level / SWING_V) ** 2
            level -= residual / slope
        return level

    low, high = settled(before), settled(after)
    forward = feed * before
    integrator = low
    lagged = low
    history = [low] * (delay_steps + 1)
    output = []
    for index in range(int(round(duration / step))):
        # Apply the source ramp
        share = min(max(index * step / edge, 0.0), 1.0)
        source = before + (after - before) * share

        # Pass the input pole and close the loop
        forward += (feed * source - forward) * input_decay
        drive = a0 * (forward - beta * history[0])

        # Integrate the first stage with its slew limit and swing
        rate = wp1 * (drive - integrator * (1.0 + squeeze * (integrator / SWING_V) ** 2))
        rate = min(max(rate, -slew), slew)
        integrator = min(max(integrator + rate * step, -SWING_V), SWING_V)

        # Pass the second pole, the zero and the delay
        lagged += (integrator - lagged) * p2_decay
        history.append(zero_share * integrator + (1.0 - zero_share) * lagged)
        history.pop(0)
        output.append(history[0])
    # Time each sample as step_tb.sv writes it, half a step after the update
    time = (np.arange(len(output)) + 1.5) * step
    return time, np.array(output), low, high


def step_error(time, value, low, high):
    """Return a step's distance from its final level as a fraction of its height."""
    if high == low:
        raise FitError("the step has no height")
    return (value - high) / (high - low)


def ringing_cost(model_error, transistor_error, floor=3e-4):
    """Weigh the model's step error against the transistors', relative down to a floor.

    The weight keeps the slewing part and the ringing near the 0.1% band equally heavy, so that
    neither the overshoot nor the late crossings dominate the fit.
    """
    return float(np.mean(((model_error - transistor_error) / (np.abs(transistor_error) + floor)) ** 2))


def fit_ringing(params, time, value, step_at, low_window, high_window, before=-0.1, after=0.1):
    """Refit the poles, the zero, the input pole and the delay to the transistors' step.

    The loop fit gives the start. The gain-bandwidth, the second pole, the zero and the input pole
    are then fitted to the transistors' step error over three times its 0.1% settling time, for
    each delay of the model's grid near the loop fit's, and the best is kept. Returns a copy of
    params with the fitted values and the fit's cost.
    """
    settle, low, high = settle_time(time, value, step_at, low_window, high_window)
    span = 3.0 * settle
    keep = (time >= step_at) & (time <= step_at + span)
    if np.count_nonzero(keep) < 20:
        raise FitError("too few transistor samples over the settling")
    transistor_time = time[keep] - step_at
    transistor_error = step_error(time, value, low, high)[keep]

    def trial(vector, delay):
        candidate = dict(params)
        candidate["p2_hz"] = params["p2_hz"] * math.exp(vector[0])
        candidate["z_hz"] = params["z_hz"] * math.exp(vector[1])
        candidate["input_pole_hz"] = params["input_pole_hz"] * math.exp(vector[2])
        candidate["delay_s"] = delay
        return candidate

    def cost(vector, delay):
        if np.any(np.abs(vector) > math.log(4.0)):
            return math.inf
        candidate = trial(vector, delay)
        model_time, model_value, model_low, model_high = model_step(candidate, before, after, span + 2 * MODEL_STEP_S)
        model_error = np.interp(transistor_time, model_time, step_error(model_time, model_value, model_low, model_high))
        return ringing_cost(model_error, transistor_error)

    # Start each search from the loop fit, 5% along each axis
    simplex = np.vstack([np.zeros(3), SIMPLEX_STEP * np.eye(3)])
    centre = round(params["delay_s"] / MODEL_STEP_S)
    best = None
    for steps in range(max(centre - DELAY_SPAN_STEPS, 0), centre + DELAY_SPAN_STEPS + 1):
        delay = steps * MODEL_STEP_S
        found = minimize(cost, np.zeros(3), args=(delay,), method="Nelder-Mead",
                         options={"initial_simplex": simplex, "maxiter": SIMPLEX_ITERATIONS,
                                  "xatol": SIMPLEX_XTOL, "fatol": SIMPLEX_FTOL})
        if best is None or found.fun < best[0]:
            best = (found.fun, trial(found.x, delay))
    if not math.isfinite(best[0]):
        raise FitError("no delay of the grid fits the transistors' step")
    return best[1], best[0]


def fit(loop_path, tran_path, f_max_factor=6.0):
    """Fit every model parameter from the loop and transient outputs."""
    columns = ["frequency", "loop_re", "loop_im", "beta_re", "beta_im", "closed_re", "closed_im"]
    loop_data = read_columns(loop_path, columns)
    freq = loop_data["frequency"]
    loop = loop_data["loop_re"] + 1j * loop_data["loop_im"]
    closed = loop_data["closed_re"] + 1j * loop_data["closed_im"]
    beta = np.abs(loop_data["beta_re"][0] + 1j * loop_data["beta_im"][0])
    if not 0 < beta < 1:
        raise FitError(f"the feedback factor {beta:.4g} is out of range")

    # Fit the loop gain up to a few times the crossover
    f_cross = crossover(freq, loop)
    t0, p1, p2, zero, delay = fit_loop_gain(freq, loop, f_max_factor * f_cross)
    input_pole = fit_input_pole(freq, loop, closed, f_max_factor * f_cross)
    a0 = t0 / beta
    ratio = (1 - beta) / beta

    # Read the transient
    tran = read_columns(tran_path, ["time", "vod", "vcm", "vsum", "idd"])
    time = tran["time"]
    idle = (2.5e-6, 2.99e-6)
    idd = window_mean(time, tran["idd"], *idle)
    vocm = window_mean(time, tran["vcm"], *idle)
    levels = {}
    for index, code in enumerate(DAC_CODES):
        start = 3.5e-6 + 0.5e-6 * index
        window = (start + 0.4e-6, start + 0.49e-6)
        levels[code] = (window_mean(time, tran["vod"], *window), window_mean(time, tran["vsum"], *window))
    lsb, weights, dnl = dac_weights(levels, a0)

    # Place Rin so that both the loaded and the shorted ratios hold
    ratio_short = shorted_ratio(levels)
    if ratio_short <= ratio:
        raise FitError("the shorted ratio does not exceed the loaded one")
    rin = SOURCE_OHM * ratio / (ratio_short - ratio)
    rf = ratio * (rin + SOURCE_OHM)

    slew = peak_slope(time, tran["vod"], 8.0e-6, 8.3e-6, 0.5e-9)
    settle, low, high = settle_time(time, tran["vod"], 9.5e-6, (9.4e-6, 9.49e-6), (10.4e-6, 10.49e-6))

    # Compare the chord gains at 0.6 V and 0.4 V output, the latter from the settling step
    plus_large = window_mean(time, tran["vod"], 7.9e-6, 7.99e-6)
    minus_large = window_mean(time, tran["vod"], 8.4e-6, 8.49e-6)
    small = ((high - low) / 2, (high - low) / 0.2)
    large = ((plus_large - minus_large) / 2, (plus_large - minus_large) / 0.3)
    squeeze = compression(small, large, a0, rf / (rf + rin + SOURCE_OHM))

    # Refit the dynamics to the transistors' small step, so that the ringing near the band matches
    # The loop fit alone leaves the late overshoots some 20% apart, which is enough to move the
    # 0.1% settling time to another crossing. The full-scale step is kept out of the fit, so that
    # the model bench compares a prediction with it.
    loop_fit = {
        "a0": a0,
        "p1_hz": p1,
        "p2_hz": p2,
        "z_hz": zero,
        "delay_s": delay,
        "input_pole_hz": input_pole,
        "rf_ohm": rf,
        "rin_ohm": rin,
        "slew_v_per_s": slew,
        "compression": squeeze,
    }
    small_step = time < 9.5e-6
    dynamics, ringing = fit_ringing(loop_fit, time[small_step], tran["vod"][small_step], 8.5e-6,
                                    (8.4e-6, 8.49e-6), (9.4e-6, 9.49e-6), before=-0.15, after=-0.1)

    return {
        "a0": a0,
        "p1_hz": dynamics["p1_hz"],
        "p2_hz": dynamics["p2_hz"],
        "z_hz": dynamics["z_hz"],
        "delay_s": dynamics["delay_s"],
        "input_pole_hz": dynamics["input_pole_hz"],
        "loop_fit": loop_fit,
        "ringing_cost": ringing,
        "crossover_hz": f_cross,
        "rf_ohm": rf,
        "rin_ohm": rin,
        "slew_v_per_s": slew,
        "compression": squeeze,
        "lsb_v": lsb,
        "weights": weights,
        "dnl_lsb": dnl,
        "idd_a": idd,
        "vocm_v": vocm,
        "settle_s": settle,
        "gain": small[1],
    }


def parameter_lines(result):
    """Return the model's parameter overrides, one a line."""
    pairs = [
        ("A0", result["a0"]),
        ("P1_HZ", result["p1_hz"]),
        ("P2_HZ", result["p2_hz"]),
        ("Z_HZ", result["z_hz"]),
        ("DELAY_NS", result["delay_s"] * 1e9),
        ("INPUT_POLE_HZ", result["input_pole_hz"]),
        ("RF_OHM", result["rf_ohm"]),
        ("RIN_OHM", result["rin_ohm"]),
        ("SLEW_V_PER_US", result["slew_v_per_s"] * 1e-6),
        ("SWING_V", SWING_V),
        ("COMPRESSION", result["compression"]),
        ("LSB_V", result["lsb_v"]),
    ]
    pairs += [(f"BIT{bit}_LSB", weight) for bit, weight in enumerate(result["weights"])]
    pairs += [("VOCM_V", result["vocm_v"]), ("IDD_A", result["idd_a"])]
    return [f".{name}({value:.9g})" for name, value in pairs]


def figures(result):
    """Return the fitted figures as name and value pairs."""
    return [
        ("a0_db", 20 * math.log10(result["a0"])),
        ("gbw_mhz", result["a0"] * result["p1_hz"] / 1e6),
        ("p1_khz", result["p1_hz"] / 1e3),
        ("p2_mhz", result["p2_hz"] / 1e6),
        ("z_mhz", result["z_hz"] / 1e6),
        ("delay_ns", result["delay_s"] * 1e9),
        ("loop_fit_p2_mhz", result["loop_fit"]["p2_hz"] / 1e6),
        ("loop_fit_z_mhz", result["loop_fit"]["z_hz"] / 1e6),
        ("loop_fit_delay_ns", result["loop_fit"]["delay_s"] * 1e9),
        ("ringing_cost", result["ringing_cost"]),
        ("input_pole_mhz", result["input_pole_hz"] / 1e6),
        ("loop_crossover_mhz", result["crossover_hz"] / 1e6),
        ("rf_kohm", result["rf_ohm"] / 1e3),
        ("rin_kohm", result["rin_ohm"] / 1e3),
        ("slew_v_per_us", result["slew_v_per_s"] / 1e6),
        ("compression", result["compression"]),
        ("lsb_mv", result["lsb_v"] * 1e3),
        ("dac_dnl_lsb", result["dnl_lsb"]),
        ("idd_ma", result["idd_a"] * 1e3),
        ("vocm_mv", result["vocm_v"] * 1e3),
        ("gain_transistor", result["gain"]),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the HERD model's parameters from block simulations")
    parser.add_argument("--loop", required=True, help="loop gain table (wrdata)")
    parser.add_argument("--tran", required=True, help="closed-loop transient table (wrdata)")
    parser.add_argument("--params", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        result = fit(args.loop, args.tran)
    except FitError as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    with open(args.params, "w") as handle:
        handle.write(",\n".join(parameter_lines(result)) + "\n")
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    print(f"settle_transistor_ns = {result['settle_s'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
