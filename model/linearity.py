#!/usr/bin/env python3
"""HERD model linearity records"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import icarus

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
ADC_BITS = 10
ADC_RANGE_V = 1.0
SAMPLE_RATE = 10e6
SINE_CYCLES = 401
HARMONICS = range(2, 6)


def parameter_text(params, step_ns):
    """Return the override list with the linearity time step in place of the fitted one."""
    lines = [line.strip().rstrip(",") for line in Path(params).read_text().splitlines() if line.strip()]
    lines = [line for line in lines if not line.startswith((".TIME_STEP_NS", "//"))]
    if any(not re.fullmatch(r"\.[A-Z0-9_]+\([-+0-9.eE]+\)", line) for line in lines):
        raise ValueError(f"{params} is not a list of parameter overrides")
    return ",\n".join(lines + [f".TIME_STEP_NS({step_ns})"]) + "\n"


def run_records(params, step_ns):
    """Run the model's ramp and sine in Icarus and return both records."""
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "herd_params.vh").write_text(parameter_text(params, step_ns))
        out = work / "linearity.dat"
        icarus.run_testbench(work, "linearity_tb.sv", f"+out={out}")
        rows = [line.split() for line in out.read_text().splitlines()[1:]]
    records = {}
    for name in ("ramp", "sine"):
        records[name] = np.array([[float(row[1]), float(row[2])] for row in rows if row[0] == name])
        if records[name].shape[0] < 100:
            raise RuntimeError(f"the {name} record is too short")
    return records


def ramp_inl(record):
    """Return the driver's INL over the ramp, in LSB of the 10-bit ADC, against the best line."""
    source, output = record[:, 0], record[:, 1]
    slope, offset = np.polyfit(source, output, 1)
    residual = output - (slope * source + offset)
    lsb = ADC_RANGE_V / 2**ADC_BITS
    return np.max(np.abs(residual)) / lsb, slope


def quantise(output):
    """Sample as the 10-bit ADC over its differential range."""
    lsb = ADC_RANGE_V / 2**ADC_BITS
    codes = np.clip(np.round(output / lsb), -(2 ** (ADC_BITS - 1)), 2 ** (ADC_BITS - 1) - 1)
    return codes * lsb


def spectrum_figures(output):
    """Return THD and SINAD in dB of a coherent record."""
    count = len(output)
    power = np.abs(np.fft.rfft(output - np.mean(output))) ** 2
    fundamental = power[SINE_CYCLES]
    harmonic_bins = []
    for order in HARMONICS:
        alias = (order * SINE_CYCLES) % count
        harmonic_bins.append(min(alias, count - alias))
    harmonics = sum(power[index] for index in harmonic_bins)
    rest = np.sum(power[1:]) - fundamental
    return 10 * np.log10(harmonics / fundamental), 10 * np.log10(fundamental / rest)


def status(value, low, high):
    return "met" if low <= value <= high else "missed"


def write_page(path, run, params, step_ns, figures):
    inl, slope, thd_model, sinad_model, thd_adc, sinad_adc = figures
    fin = SINE_CYCLES * SAMPLE_RATE / 4096
    rows = [
        ("Ramp of the source from -0.1 V to 0.1 V over 205 us, 2048 samples",
         "INL of the driver against the best line (LSB of the ADC)", f"{inl:.3g}", "at most 0.5 (project)",
         status(inl, 0.0, 0.5)),
        ("Same ramp", "Gain of the best line (V/V)", f"{slope:.5f}", "3.96 to 4.04", status(slope, 3.96, 4.04)),
        (f"Sine of 0.1 V amplitude at the source (0.8 Vpp at the output), {fin / 1e3:.1f} kHz, 4096 samples",
         "THD of the model's output, unquantised (dBc)", f"{thd_model:.1f}", "at most -60",
         status(thd_model, -1e9, -60.0)),
        ("Same sine", "SINAD of the model's output, unquantised (dB)", f"{sinad_model:.1f}", "reported only",
         "reported"),
        ("Same sine, sampled by the 10-bit ADC", "THD (dBc)", f"{thd_adc:.1f}", "at most -60",
         status(thd_adc, -1e9, -60.0)),
        ("Same sine, sampled by the 10-bit ADC", "SINAD (dB)", f"{sinad_adc:.1f}",
         "at least 59 (project), against 60.0 for ideal quantisation", status(sinad_adc, 59.0, 1e9)),
    ]
    table = "".join(f"   * - {record}\n     - {figure}\n     - {value}\n     - {limit}\n     - {state}\n"
                    for record, figure, value, limit, state in rows)
    text = f"""Linearity records
=================

The records on this page come from the real-number model alone, not from the transistors. The
parameters are those that the model bench fitted at the typical corner in {run}
(``{params}``), and the model ran with a time step of {step_ns} ns. The model contains the fitted
open-loop gain, two poles, a zero and an excess delay of the loop, the source path's lag, a slew limit,
the feedback ratio and a first-stage loss that grows with the swing, fitted from the closed-loop chord
gains at 0.4 V and 0.6 V output. Other distortion of the transistors, such as that of the input pair and
of the feedback switches, is not in the model, so the THD row of the specification is judged on the
transistors by the thd bench.

The source drives a 10-bit ADC that samples at 10 MS/s over a differential range of 1 V (LSB
0.98 mV).

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
     - Limit
     - Status
{table}
You can rebuild this page with ``make linearity``, which runs the model bench at the typical corner
first and then these records. A run that fails writes its error here in place of the table.
"""
    Path(path).write_text(text)


def write_failure(path, run, error):
    Path(path).write_text(f"""Linearity records
=================

The linearity records of the real-number model failed in {run}, so no figure is recorded.

The error was::

    {error}

You can rebuild this page with ``make linearity``.
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's linearity records")
    parser.add_argument("--params", default=str(MODEL / "herd_params_tt.vh"),
                        help="parameter overrides, as the model bench writes them")
    parser.add_argument("--run", required=True, help="words that name the run that wrote the parameters")
    parser.add_argument("--step-ns", type=float, default=0.5)
    parser.add_argument("--out", default=str(ROOT / "doc" / "linearity.rst"))
    args = parser.parse_args(argv)
    try:
        records = run_records(args.params, args.step_ns)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        write_failure(args.out, args.run, str(error).replace("\n", " "))
        return 1
    inl, slope = ramp_inl(records["ramp"])
    output = records["sine"][:, 1]
    thd_model, sinad_model = spectrum_figures(output)
    thd_adc, sinad_adc = spectrum_figures(quantise(output))
    figures = (inl, slope, thd_model, sinad_model, thd_adc, sinad_adc)
    params = Path(args.params).resolve()
    try:
        params = params.relative_to(ROOT)
    except ValueError:
        pass
    write_page(args.out, args.run, params, args.step_ns, figures)
    for name, value in zip(["inl_lsb", "gain", "thd_model_dbc", "sinad_model_db", "thd_adc_dbc", "sinad_adc_db"], figures):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
