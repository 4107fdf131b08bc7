"""Model parameter fit"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

FREQ = np.logspace(1, 9, 321)


def loop_response(t0, p1, p2, zero, delay):
    s = 2j * np.pi * FREQ
    return t0 * (1 + s / (2 * np.pi * zero)) * np.exp(-s * delay) / (
        (1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))
    )


@pytest.mark.parametrize("zero", [20e6, -60e6])
def test_loop_gain_known_answer(zero):
    print(f"fitting a two-pole loop gain with its zero at {zero / 1e6:.0f} MHz and 2 ns of delay")
    loop = loop_response(111.0, 150e3, 12e6, zero, 2e-9)
    t0, p1, p2, fitted_zero, delay = fit.fit_loop_gain(FREQ, loop, 80e6)
    assert t0 == pytest.approx(111.0, rel=1e-3)
    assert p1 == pytest.approx(150e3, rel=1e-2)
    assert p2 == pytest.approx(12e6, rel=1e-2)
    assert fitted_zero == pytest.approx(zero, rel=1e-2)
    assert delay == pytest.approx(2e-9, abs=0.05e-9)


def test_crossover_known_answer():
    print("finding the unity crossing of a single-pole loop, T0 = 100 at 10 kHz")
    loop = 100 / (1 + 1j * FREQ / 10e3)
    assert fit.crossover(FREQ, loop) == pytest.approx(1e6, rel=1e-2)


def test_input_pole_known_answer():
    print("reading an 18 MHz lag of the source path from T and the closed loop")
    loop = loop_response(111.0, 150e3, 12e6, 20e6, 2e-9)
    lag = 1 / (1 + 1j * FREQ / 18e6)
    closed = 4.0 * loop / (1 + loop) * lag
    assert fit.fit_input_pole(FREQ, loop, closed, 80e6) == pytest.approx(18e6, rel=1e-2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_known_answer(sign):
    print(f"settling a {'rising' if sign > 0 else 'falling'} exponential step with a 10 ns time constant")
    time = np.arange(0, 2e-6, 0.1e-9)
    step = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / 10e-9))
    settle, low, high = fit.settle_time(time, sign * step, 1e-6, (0.9e-6, 0.99e-6), (1.9e-6, 1.99e-6))
    assert settle == pytest.approx(10e-9 * np.log(1000), rel=1e-3)
    assert high == pytest.approx(sign, rel=1e-6)


def test_settle_time_last_exit():
    print("keeping the last exit from the band, after a ring back out of it")
    time = np.arange(0, 2e-6, 0.1e-9)
    after = time - 1e-6
    step = np.where(after < 0, 0.0, 1.0 - np.exp(-after / 5e-9) + np.where((after > 80e-9) & (after < 90e-9), 0.01, 0.0))
    settle, _, _ = fit.settle_time(time, step, 1e-6, (0.9e-6, 0.99e-6), (1.9e-6, 1.99e-6))
    assert settle == pytest.approx(90e-9, abs=0.2e-9)


def test_peak_slope_known_answer():
    print("reading a 50 V/us ramp between flat levels")
    time = np.arange(0, 1e-6, 0.2e-9)
    value = np.clip((time - 0.2e-6) * 50e6, 0.0, 1.0)
    assert fit.peak_slope(time, value, 0.1e-6, 0.5e-6, 0.5e-9) == pytest.approx(50e6, rel=1e-3)


def dac_levels(lsb, weights, a0=559.0, beta=0.19):
    """Shorted closed-loop readings for a DAC with the given bit weights."""
    levels = {}
    for code in fit.DAC_CODES:
        steered = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        error = 1e-3 - lsb * steered
        vod = error / (1 / a0 + beta)
        levels[code] = (vod, -beta * vod)
    return levels


def test_dac_known_answer():
    print("reading a 0.3 mV LSB from an ideal binary DAC")
    lsb, weights, worst = fit.dac_weights(dac_levels(0.3e-3, [1, 2, 4, 8, 16, 32]), 559.0)
    assert lsb == pytest.approx(0.3e-3, rel=1e-9)
    assert weights == pytest.approx([1, 2, 4, 8, 16, 32], abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors", [(0.2, -0.5), (-0.5, 0.2), (0.5, -0.2), (-0.2, 0.5)])
def test_dac_worst_in_both_orders(errors):
    print(f"picking the worst bit weight error of {errors} on bits 2 and 4")
    weights = [1, 2, 4 + errors[0], 8, 16 + errors[1], 32]
    # Rescale so that the full range stays 63 units and the known errors hold exactly
    scale = 63 / sum(weights)
    lsb, fitted, worst = fit.dac_weights(dac_levels(0.3e-3 / scale, weights), 559.0)
    expected = [weight * scale - (1 << bit) for bit, weight in enumerate(weights)]
    assert worst == pytest.approx(max(expected, key=abs), abs=1e-9)
    assert abs(worst) > 0.4


def test_dac_wrong_sign_fails():
    print("refusing a DAC whose range runs the wrong way")
    levels = dac_levels(-0.3e-3, [1, 2, 4, 8, 16, 32])
    with pytest.raises(fit.FitError):
        fit.dac_weights(levels, 559.0)


def closed_loop_gain(amplitude, a0, beta, feed, squeeze):
    """Solve the model's static loop for the chord gain at an output amplitude."""
    drive = amplitude * (1 + squeeze * (amplitude / fit.SWING_V) ** 2)
    source = (drive / a0 + beta * amplitude) / feed
    return amplitude / source


@pytest.mark.parametrize("squeeze", [0.15, 0.0, -0.05])
def test_compression_known_answer(squeeze):
    a0, beta, feed = 559.0, 0.198, 0.80
    print(f"recovering a compression of {squeeze} from two chord gains")
    small = (0.4, closed_loop_gain(0.4, a0, beta, feed, squeeze))
    large = (0.6, closed_loop_gain(0.6, a0, beta, feed, squeeze))
    assert fit.compression(small, large, a0, feed) == pytest.approx(squeeze, abs=1e-6)


def test_compression_needs_rising_amplitudes():
    print("refusing the amplitudes in the wrong order")
    with pytest.raises(fit.FitError):
        fit.compression((0.6, 4.0), (0.4, 4.001), 559.0, 0.8)


def test_missing_file_fails():
    print("refusing a missing loop table")
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "absent.dat", ["frequency"])


@pytest.mark.parametrize("name", ["loop_garbled.dat", "loop_short_row.dat"])
def test_garbled_file_fails(name):
    print(f"refusing the garbled table {name}")
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / name, ["frequency", "loop_re"])


def test_missing_column_fails():
    print("refusing a transient without its supply current")
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "tran_no_idd.dat", ["time", "vod", "idd"])


def test_command_exits_non_zero(tmp_path):
    print("running the fit on a garbled table and expecting a non-zero exit")
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "fit.py"), "--loop", str(CASES / "loop_garbled.dat"),
         "--tran", str(CASES / "tran_no_idd.dat"), "--params", str(tmp_path / "params.vh")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "fit failed" in result.stderr
    assert not (tmp_path / "params.vh").exists()


STEP_PARAMS = {
    "a0": 480.0,
    "p1_hz": 180e3,
    "p2_hz": 12e6,
    "z_hz": 30e6,
    "delay_s": 2.0e-9,
    "input_pole_hz": 20e6,
    "rf_ohm": 32e3,
    "rin_ohm": 7.5e3,
    "slew_v_per_s": 50e6,
    "compression": 0.1,
}


def transistor_like_step(params):
    """A step on the transient deck's time axis, made by the model itself."""
    model_time, model_value, low, _ = fit.model_step(params, -0.1, 0.1, 1.1e-6)
    before = np.arange(9.3e-6, 9.5e-6, 1e-9)
    time = np.concatenate([before, 9.5e-6 + model_time])
    value = np.concatenate([np.full(before.size, low), model_value])
    return time, value


def test_model_step_settles_to_the_loop_gain():
    print("checking the model's settled levels against A0 and the feedback network")
    _, value, low, high = fit.model_step(STEP_PARAMS, -0.1, 0.1, 1e-6)
    loop_sum = STEP_PARAMS["rin_ohm"] + fit.SOURCE_OHM
    beta = loop_sum / (loop_sum + STEP_PARAMS["rf_ohm"])
    feed = STEP_PARAMS["rf_ohm"] / (loop_sum + STEP_PARAMS["rf_ohm"])
    linear = 0.1 * feed * STEP_PARAMS["a0"] / (1 + STEP_PARAMS["a0"] * beta)
    assert high == pytest.approx(linear, rel=2e-3)
    assert low == pytest.approx(-high, rel=1e-9)
    assert value[-1] == pytest.approx(high, rel=1e-6)


@pytest.mark.parametrize("zero", [30e6, -60e6])
def test_ringing_fit_known_answer(zero):
    print(f"refitting the second pole, the zero at {zero / 1e6:.0f} MHz, the input pole and the delay from a step")
    truth = dict(STEP_PARAMS, z_hz=zero)
    time, value = transistor_like_step(truth)
    start = dict(truth, p2_hz=truth["p2_hz"] * 1.25, z_hz=truth["z_hz"] * 0.8,
                 input_pole_hz=truth["input_pole_hz"] * 1.2, delay_s=2.2e-9)
    fitted, cost = fit.fit_ringing(start, time, value, 9.5e-6, (9.4e-6, 9.49e-6), (10.4e-6, 10.49e-6))
    assert fitted["delay_s"] == pytest.approx(2.0e-9, abs=1e-12)
    assert fitted["p2_hz"] == pytest.approx(12e6, rel=0.02)
    assert fitted["z_hz"] == pytest.approx(zero, rel=0.03)
    assert fitted["input_pole_hz"] == pytest.approx(20e6, rel=0.03)
    assert fitted["p1_hz"] == STEP_PARAMS["p1_hz"]
    assert cost < 1e-4


def test_ringing_fit_needs_a_step():
    print("refusing a flat waveform and one cut before its final window")
    time, value = transistor_like_step(STEP_PARAMS)
    with pytest.raises(fit.FitError):
        fit.fit_ringing(STEP_PARAMS, time, np.full(time.size, value[0]), 9.5e-6, (9.4e-6, 9.49e-6), (10.4e-6, 10.49e-6))
    keep = time < 10.2e-6
    with pytest.raises(fit.FitError):
        fit.fit_ringing(STEP_PARAMS, time[keep], value[keep], 9.5e-6, (9.4e-6, 9.49e-6), (10.4e-6, 10.49e-6))


def test_ringing_cost_weighs_the_tail():
    print("weighing a 0.01% miss near the band above a 0.1% miss on the overshoot")
    transistor = np.array([0.1, 0.001])
    overshoot_miss = fit.ringing_cost(np.array([0.101, 0.001]), transistor)
    tail_miss = fit.ringing_cost(np.array([0.1, 0.0011]), transistor)
    assert tail_miss > overshoot_miss
    assert fit.ringing_cost(transistor, transistor) == 0.0


def test_model_step_matches_icarus(tmp_path):
    print("comparing the fit's step of the model with the model's own step in Icarus")
    sys.path.insert(0, str(ROOT / "model"))
    import icarus

    result = dict(STEP_PARAMS, lsb_v=0.3e-3, weights=[1, 2, 4, 8, 16, 32], vocm_v=0.6, idd_a=0.46e-3)
    (tmp_path / "herd_params.vh").write_text(",\n".join(fit.parameter_lines(result)) + "\n")
    icarus.run_testbench(tmp_path, "step_tb.sv", f"+wave={tmp_path / 'model_step.dat'}")
    wave = fit.read_columns(tmp_path / "model_step.dat", ["time", "vod"])
    _, model_value, _, _ = fit.model_step(STEP_PARAMS, -0.1, 0.1, 0.5e-6)

    # Match the samples by count, since the testbench prints its times to five digits
    first = round(1e-6 / fit.MODEL_STEP_S)
    icarus_value = wave["vod"][first:first + model_value.size]
    assert np.max(np.abs(icarus_value - model_value)) < 1e-6
