"""Icarus runs of the HERD model"""

import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent


def run_testbench(work, testbench, plusarg):
    """Compile the model with a testbench and run it in a folder that holds herd_params.vh.

    The compile runs in that folder, because Icarus looks for the parameter file there first.
    Progress goes to stderr, so that a bench's stdout carries only its figures. Raises
    RuntimeError when either tool fails or prints an error.
    """
    work = Path(work)
    binary = work / f"{Path(testbench).stem}.vvp"
    for args in (
        ["iverilog", "-g2012", "-I", str(work), "-o", str(binary), str(MODEL / "herd_model.sv"),
         str(MODEL / testbench)],
        ["vvp", "-n", str(binary), plusarg],
    ):
        print(f"running {args[0]}", file=sys.stderr, flush=True)
        result = subprocess.run(args, cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise RuntimeError(f"{args[0]} failed: {result.stdout}{result.stderr}")
