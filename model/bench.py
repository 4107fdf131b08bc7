#!/usr/bin/env python3
"""HERD model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import fit
import icarus

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
DECKS = ["loop", "tran"]
STEP_AT = 1.0e-6


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set")
    return value


def write_spiceinit(run_dir, header):
    """Write ngspice's start-up file with the kit's compiled models and one thread."""
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", Path(header).read_text(), re.MULTILINE)
    if not match:
        fail(f"{header} names no model library")
    osdi = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        path = osdi / f"{name}.osdi"
        if not path.exists():
            fail(f"no {path}")
        lines.append(f"osdi {path}")
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(run_dir, name, header, netlist):
    """Put the corner's header and cells in front of a deck and run it."""
    body = (MODEL / "decks" / f"{name}.sp").read_text().splitlines()
    includes = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'herd_analog.sp'}",
    ]
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(body[:1] + includes + body[1:]) + "\n")
    log = run_dir / f"{name}.log"
    print(f"running {name}.sp", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or f"{name}_done = 1" not in text:
        fail(f"{name}.sp did not finish cleanly (see {log}): {errors[:3]}")
    return run_dir / f"{name}.dat"


def run_model(run_dir):
    """Run the model's step in Icarus with the fitted parameters."""
    wave = run_dir / "model_step.dat"
    print("running the model step", file=sys.stderr, flush=True)
    try:
        icarus.run_testbench(run_dir, "step_tb.sv", f"+wave={wave}")
    except RuntimeError as error:
        fail(str(error))
    data = fit.read_columns(wave, ["time", "vod"])
    settle, _, _ = fit.settle_time(
        data["time"], data["vod"], STEP_AT, (STEP_AT - 0.1e-6, STEP_AT - 0.01e-6), (2 * STEP_AT - 0.1e-6, 2 * STEP_AT - 0.01e-6)
    )
    return settle


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    write_spiceinit(run_dir, header)

    # Simulate the blocks
    outputs = {name: run_deck(run_dir, name, header, netlist) for name in DECKS}

    # Fit the parameters
    try:
        result = fit.fit(outputs["loop"], outputs["tran"])
    except fit.FitError as error:
        fail(f"fit: {error}")
    (run_dir / "herd_params.vh").write_text(",\n".join(fit.parameter_lines(result)) + "\n")

    # Compare the model's step with the transistors'
    try:
        settle_model = run_model(run_dir)
    except fit.FitError as error:
        fail(f"model step: {error}")
    settle_transistor = result["settle_s"]
    print(f"settle_model_ns = {settle_model * 1e9:.4g}")
    print(f"settle_transistor_ns = {settle_transistor * 1e9:.4g}")
    print(f"settle_error_pct = {100 * (settle_model - settle_transistor) / settle_transistor:.3g}")
    for name, value in fit.figures(result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
