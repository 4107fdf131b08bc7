#!/usr/bin/env python3
"""HERD at the corner crossings"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = "signoff/herd.toml"
PASSIVES = "crossings/herd_passives.toml"

# name, configuration, corner, --at keys
CROSSINGS = [
    ("slow", LOCKED, "slow", {}),
    ("fast_1v08", LOCKED, "fast", {"vdd": "1.08"}),
    ("slow_bcs", PASSIVES, "slow_bcs", {}),
    ("fast_wcs", PASSIVES, "fast_wcs", {}),
    ("tt_cold", LOCKED, "tt", {"temp": "-40"}),
    ("tt_hot", LOCKED, "tt", {"temp": "95"}),
]

BLOCKS = {
    "loop": "herd_ota with the feedback network: differential and common-mode loop gain",
    "cmstep": "herd_cmfb inside herd_ota: the CM loop in the time domain",
    "step": "herd_bias and herd_ota from a power-up with the outputs at VDD, gain and output common mode",
    "powerup": "herd_cmfb's power-up detector after a 1 us supply ramp with VOCM present",
    "release_low": "herd_cmfb's power-up detector after outputs held at ground are released",
    "system": "herd_trim_dac, herd_comparator, herd_switches and the trim SAR through a calibration",
    "overdrive": "herd_ota's first stage and its local CM loop after three times full scale",
}

# figures without a row that a run must still print
EXTRA = {"loop": ["a0_db"], "system": ["code"]}

# the build products that a copy needs besides the sources
BUILT = ["build/sar", "build/layout"]

FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
ROW = re.compile(r"row ([A-Za-z_]\w*), ([^:]+)(?:: (.*))?")
TRAILER = "Not a sign-off."


def parse_figures(line, bench):
    """Return the label and the figures of one summary line of signoff sim."""
    head, colon, body = line.strip().partition(": ")
    if not colon or not head.startswith(bench + " ") or not body:
        raise ValueError(f"not a summary line of {bench}: {line!r}")
    figures = {}
    for item in body.split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            raise ValueError(f"unreadable figure {item!r} in: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number in: {line!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value} in: {line!r}")
        if name in figures:
            raise ValueError(f"figure {name} printed twice in: {line!r}")
        figures[name] = value
    return head[len(bench) + 1:], figures


def parse_label(label):
    """Return the corner and the --at keys named by a summary line's label."""
    corner, *settings = label.split(" ")
    at = {}
    for setting in settings:
        key, equals, value = setting.partition("=")
        if not equals or not key or not value or key in at:
            raise ValueError(f"unreadable label {label!r}")
        at[key] = value
    return corner, at


def same_setting(printed, asked):
    try:
        return math.isclose(float(printed), float(asked), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return printed == asked


def parse_row(line):
    """Return the row name and signoff's verdict from one printed row line."""
    match = ROW.fullmatch(line.strip())
    if not match:
        raise ValueError(f"unreadable row line: {line!r}")
    return match.group(1), match.group(2).strip()


def read_run(log, bench, corner, at, row_figures, extra=()):
    """Read one run's figures and verdicts, and fail on any line, label or figure that does not fit."""
    rows, summaries, trailers = [], [], 0
    for line in log.splitlines():
        if not line.strip():
            continue
        if line.startswith("row "):
            rows.append(parse_row(line))
        elif line.startswith(TRAILER):
            trailers += 1
        elif line.startswith(bench + " "):
            summaries.append(line)
        else:
            raise ValueError(f"unparsed line: {line!r}")
    if not summaries:
        raise ValueError(f"expected a summary line of {bench}, found none")
    if not rows:
        raise ValueError("signoff printed no row")
    if trailers != 1:
        raise ValueError(f"expected one closing line, found {trailers}")
    for name, _ in rows:
        if name not in row_figures:
            raise ValueError(f"row {name} is not a row of bench {bench}")

    # keep the run that was asked for; rows with settings of their own add further runs
    asked = []
    for summary in summaries:
        label = summary.partition(": ")[0][len(bench) + 1:]
        printed_corner, printed_at = parse_label(label)
        if printed_corner != corner:
            raise ValueError(f"summary line is for corner {printed_corner}, not {corner}")
        if set(printed_at) == set(at) and all(same_setting(printed_at[key], at[key]) for key in at):
            asked.append(summary)
    if len(asked) != 1:
        labels = [summary.partition(": ")[0] for summary in summaries]
        raise ValueError(f"expected one summary line for {corner} with {at}, found {len(asked)} among {labels}")
    summaries = asked

    # keep signoff's reason when it voided the run
    if any(status.startswith("not measured") for _, status in rows):
        return {"rows": rows, "figures": {}, "voided": summaries[0].partition(": ")[2]}

    # read the figures and find every row's own and every extra one
    _, figures = parse_figures(summaries[0], bench)
    for name, _ in rows:
        if row_figures[name] not in figures:
            raise ValueError(f"figure {row_figures[name]} of row {name} is missing from: {summaries[0]!r}")
    for name in extra:
        if name not in figures:
            raise ValueError(f"figure {name} is missing from: {summaries[0]!r}")
    return {"rows": rows, "figures": figures, "voided": None}


def load_config(path, seen=()):
    """Return the corners and spec rows of a configuration with its includes."""
    path = ROOT / path
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(include, seen + (path,))
        corners.update(more_corners)
        specs.update(more_specs)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    return corners, specs


def bench_rows(specs, bench):
    return {name: spec["figure"].split(".", 1)[1] for name, spec in specs.items()
            if spec["figure"].startswith(bench + ".")}


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        text = f"{low} to {high}"
    elif low is not None:
        text = f"at least {low}"
    elif high is not None:
        text = f"at most {high}"
    else:
        return "reported only"
    return f"{text} {unit}".strip()


def conditions(corner, at):
    settings = {key: str(corner.get(key, "")) for key in ("process", "vdd", "temp", "res", "cap")}
    settings.update(at)
    passives = settings["res"] if settings["res"] == settings["cap"] else f"res {settings['res']}, cap {settings['cap']}"
    return [settings["process"], passives or "typical", settings["vdd"], settings["temp"]]


def copy_project(target):
    """Copy the sources and the needed build products into a run's own folder."""
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, target, ignore=ignore)
    for built in BUILT:
        if (ROOT / built).is_dir():
            shutil.copytree(ROOT / built, target / built)


def run_bench(crossing, bench, signoff, keep):
    name, config, corner, at = crossing
    at_args = [argument for key, value in at.items() for argument in ("--at", f"{key}={value}")]
    command = [signoff, "sim", config, bench, "--corner", corner, *at_args, "--samples", "0", "-j", "1"]
    folder = keep / name / bench
    _, specs = load_config(config)
    row_figures = bench_rows(specs, bench)

    # start from a fresh copy, so that parallel runs share no output folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy_project(folder / "project")

    # run the bench on one thread
    print(f"crossings: {name} {bench}: {' '.join(command)}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder / "project", env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        log, code = result.stdout, result.returncode
    except OSError as error:
        log, code = f"{error}\n", None
    seconds = time.monotonic() - started
    (folder / "signoff.log").write_text(log)

    # read what signoff printed
    run = {"crossing": name, "bench": bench, "config": config, "corner": corner, "at": at,
           "command": " ".join(command), "code": code, "seconds": seconds, "rows": [], "figures": {}}
    problem = None
    if code is None:
        problem = "signoff could not be started"
    else:
        try:
            run.update(read_run(log, bench, corner, at, row_figures, EXTRA.get(bench, ())))
            if run["voided"]:
                problem = f"voided by signoff: {run['voided']}"
        except ValueError as error:
            problem = f"unreadable output: {error}"
    missed = [row for row, status in run["rows"] if not status.startswith("met")]
    if not problem and code not in (0, 1):
        problem = f"signoff exited {code}"
    if not problem and (code == 0) != (not missed):
        problem = f"signoff exited {code} with {len(missed)} rows not met"
    run["problem"] = problem
    run["missed"] = missed

    outcome = f"failed, {problem}" if problem else (f"missed {', '.join(missed)}" if missed else "every row met")
    print(f"crossings: {name} {bench}: {outcome} ({seconds:.0f} s)", flush=True)
    return run


def run_all(benches, signoff, cores, keep):
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in benches]
    print(f"crossings: {len(jobs)} runs, {cores} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=cores) as pool:
        return list(pool.map(lambda job: run_bench(job[0], job[1], signoff, keep), jobs))


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff",
                                  "crossings", "logic"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "a tree that is not a git checkout"
    changed = [line[3:] for line in changed if line.strip()]
    if changed:
        # name each changed file by its blob, so that the circuits of a run can be found again
        described = []
        for name in changed:
            blob = subprocess.run(["git", "hash-object", "--", name], cwd=ROOT, capture_output=True, text=True)
            described.append(f"{name} (blob {blob.stdout.strip()[:10]})" if blob.returncode == 0 else name)
        return f"commit {commit} with local changes to {', '.join(described)}"
    return f"commit {commit}"


def figure_table(bench, runs, specs):
    """Return one bench's figures with a column for each crossing."""
    found = {run["crossing"]: run for run in runs if run["bench"] == bench}
    rows_of = {}
    for name, figure in bench_rows(specs, bench).items():
        rows_of.setdefault(figure, []).append(name)
    names = []
    for crossing, *_ in CROSSINGS:
        for figure in found.get(crossing, {}).get("figures", {}):
            if figure not in names:
                names.append(figure)
    table = []
    for figure in names:
        rows = rows_of.get(figure, [])
        limit = "; ".join(f"{row}: {limit_text(specs[row])}" for row in rows) if rows else "no row"
        cells = []
        for crossing, *_ in CROSSINGS:
            run = found.get(crossing)
            if run is None or run["problem"]:
                cells.append("failed")
                continue
            value = run["figures"].get(figure, "not printed")
            missed = [row for row in rows if row in run["missed"]]
            cells.append(f"**{value}** (missed)" if missed else value)
        table.append([f"``{figure}``", limit, *cells])
    return list_table(["Figure", "Row and limit", *[crossing[0] for crossing in CROSSINGS]], table)


def write_page(path, benches, runs, command, cores, minutes, state):
    configs = {config: load_config(config) for config in {crossing[1] for crossing in CROSSINGS}}
    text = [
        ".. Generated by doc/crossings.py, which make crossings runs as:",
        f".. {command}",
        ".. Edit the script or the benches and run it again rather than this page.",
        "",
    ]
    text += heading("HERD at the corner crossings", "=")
    text += [
        "The locked corners of HERD move process, supply, temperature and passives together. The",
        "specification's ranges (1.08 V to 1.32 V, -40 C to 95 C) also allow crossings where one of them",
        "moves against the others, and every block must still work there. Each block's shortest bench is",
        "run once at each crossing, without mismatch, with the OTA core (herd_ota) taken from its",
        "extracted layout and the other blocks from their schematics with junction areas and estimated",
        "wire loads. No figure on this page comes from the model. These runs are not part of CI.",
        "",
        f"You regenerate the page with ``make crossings``, which runs ``{command}``.",
        f"The figures below come from {state}. The {len(runs)} runs took {minutes:.1f} minutes of wall",
        f"time, {cores} at a time, each on one thread in its own copy of the project. The log and the copy",
        "of each run are kept in ``build/crossings/CROSSING/BENCH/``.",
        "",
    ]

    # crossings
    text += heading("Crossings", "-")
    text += [
        "The corners slow_bcs and fast_wcs pair transistors with passives that no locked corner has. They",
        f"are defined in ``{PASSIVES}``, which includes ``{LOCKED}`` and is kept out of ``signoff/``",
        "because CI runs every configuration there. The other crossings are locked corners moved with",
        "``--at``.",
        "",
    ]
    rows = [[name, *conditions(configs[config][0][corner], at)] for name, config, corner, at in CROSSINGS]
    text += list_table(["Crossing", "Process", "Resistors and capacitors", "VDD (V)", "Temperature (C)"], rows)

    # benches
    text += heading("Benches", "-")
    text += list_table(["Bench", "Shows working"], [[bench, BLOCKS[bench]] for bench in benches])
    text += ["Every run gets ``--samples 0``, so no mismatch row is judged here."]
    if "system" in benches:
        text += [
            "With the nominal devices the trim search has no offset to remove, so the system bench shows",
            "the comparator, the switches and the trim logic completing a calibration, and the gain after it.",
        ]
    text += [""]

    # runs
    text += heading("Runs", "-")
    rows = []
    for run in runs:
        at = " ".join(f"{key}={value}" for key, value in run["at"].items())
        outcome = f"**failed**, {run['problem']}" if run["problem"] else (
            "**missed** " + ", ".join(run["missed"]) if run["missed"] else "every row met")
        rows.append([run["crossing"], run["bench"], f"``{run['config']}``", run["corner"], at,
                     f"{run['seconds']:.0f}", outcome])
    text += list_table(["Crossing", "Bench", "Configuration", "Corner", "``--at``", "Time (s)", "Outcome"],
                       rows, [12, 8, 22, 10, 10, 8, 30])

    # figures
    text += heading("Figures", "-")
    text += [
        "Each table holds every figure that a bench printed. A missed row is marked in bold. Note that",
        "``--corner`` judges every row of a bench at a crossing, also a row that the specification holds",
        "at fewer corners (idd at tt only), and such a miss is listed but binds nothing.",
        "",
    ]
    specs = configs[PASSIVES][1]
    for bench in benches:
        text += heading(f"{bench} bench", "~")
        text += figure_table(bench, runs, specs)

    # misses and failures
    text += heading("Misses and failures", "-")
    bad = [run for run in runs if run["problem"] or run["missed"]]
    if not bad:
        text += ["Every row was met at every crossing, and every run gave its figures.", ""]
    for run in bad:
        if run["problem"]:
            text += [f"- The {run['bench']} bench failed at {run['crossing']}: {run['problem']}."]
        for name in run["missed"]:
            status = dict(run["rows"])[name]
            spec = configs[run["config"]][1][name]
            value = run["figures"].get(spec["figure"].split(".", 1)[1], "no value")
            held = f" The specification holds it at {', '.join(spec['corners'])} only." if "corners" in spec else ""
            text += [f"- Row {name} is {status} at {run['crossing']}: {value} {spec.get('unit', '')}".rstrip()
                     + f" against {limit_text(spec)}.{held}"]
    path.write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Run the shortest benches at the corner crossings.")
    parser.add_argument("benches", nargs="+", choices=sorted(BLOCKS))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--keep", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args(argv)
    for bench in args.benches:
        if not any(bench_rows(load_config(config)[1], bench) for config in (LOCKED, PASSIVES)):
            parser.error(f"bench {bench} has no row in {LOCKED}")

    # run the benches
    state = git_state()
    started = time.monotonic()
    runs = run_all(args.benches, args.signoff, args.cores, ROOT / args.keep)
    minutes = (time.monotonic() - started) / 60

    # write the page
    command = " ".join(["python3 doc/crossings.py", *argv])
    write_page(ROOT / args.out, args.benches, runs, command, args.cores, minutes, state)
    print(f"crossings: wrote {args.out}, {len(runs)} runs in {minutes:.1f} minutes", flush=True)

    # report misses and failures
    for run in runs:
        if run["problem"]:
            print(f"crossings: FAILED {run['crossing']} {run['bench']}: {run['problem']}", flush=True)
        for name in run["missed"]:
            print(f"crossings: MISSED {run['crossing']} {run['bench']} row {name}", flush=True)
    return 1 if any(run["problem"] or run["missed"] for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
