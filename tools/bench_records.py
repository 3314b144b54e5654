#!/usr/bin/env python3
"""Run the datasheet benches at every locked corner in both modes and write doc/records/BENCH.txt."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from provenance import DirtyTree, clean_commit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bauxite_span.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MODES = [0, 1]

# figures that every run of a bench must print
BENCHES = {
    "gm": ["gm_variation_pct"],
    "noise": ["noise_1khz_nv", "noise_10khz_nv", "noise_in_10hz_1mhz_uv"],
    "rejection": ["cmrr_dc_db", "cmrr_10k_db", "psrr_dc_db", "psrr_10k_db"],
    "swing": ["swing_low_mv", "swing_high_mv", "out_at_zero_mv", "out_at_vdd_mv"],
    "step": ["slew_rise_v_us", "slew_fall_v_us", "settle_rise_us", "settle_fall_us"],
    "supply": ["idd_ua"],
    "input_cap": ["cin_min_ff", "cin_max_ff", "cin_low_ff", "cin_mid_ff", "cin_high_ff"],
    "input_cap_swap": ["cin_min_ff", "cin_max_ff", "cin_low_ff", "cin_mid_ff", "cin_high_ff"],
}

# records of a bench at another setting: record name -> (bench, parameter, value)
SETTINGS = {"input_cap_swap": ("input_cap", "swap", 1)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})$")
ROW_LINE = re.compile(r"^row \S+, (met|missed)\b")


def fail(message):
    sys.exit(f"records: {message}")


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def parse_run(record, corner, mode, returncode, output):
    # A run is good when its summary line holds only figures and signoff ended either cleanly
    # or with missed rows alone; --at fast=1 holds the low-mode supply row to the fast run.
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    bench, *setting = SETTINGS.get(record, (record,))
    extra = f" {setting[0]}={float(setting[1])}" if setting else ""
    prefix = f"{bench} {corner} fast={float(mode)}{extra}: "
    summaries = [line for line in lines if line.startswith(prefix)]
    problems = []
    figures = {}
    if len(summaries) != 1:
        problems.append(f"{len(summaries)} summary lines for {prefix.strip()}")
    elif summaries[0][len(prefix):].startswith("ngspice:"):
        problems.append(summaries[0][len(prefix):])
    else:
        # a long summary ends "NAME=VALUE and N more"; the figures we need come first
        summary = re.sub(r" and \d+ more$", "", summaries[0][len(prefix):])
        for item in summary.split(", "):
            match = FIGURE.match(item.strip())
            if match:
                figures[match.group(1)] = match.group(2)
            else:
                problems.append(f"unparsed: {item.strip()}")
    rows = [line for line in lines if ROW_LINE.match(line)]
    # signoff sim also runs the bench at the other settings that rows of this corner hold (vdd = 1.08 on gm)
    alongside = [line for line in lines if line.startswith(f"{bench} {corner} fast={float(mode)}{extra} ")]
    others = [line for line in lines
              if line not in summaries and line not in rows and line not in alongside
              and not line.startswith("Not a sign-off.")]
    if returncode not in (0, 1) or (returncode == 1 and not any(" missed" in row for row in rows)):
        problems.append(f"signoff sim exited with {returncode}")
    problems += [f"unexpected output: {line}" for line in others]
    missing = [name for name in BENCHES[record] if name not in figures]
    if missing:
        problems.append("no figure " + ", ".join(missing))
    # the closing line names the netlists, then the run's own folder, which we drop
    netlists = next((line for line in lines if line.startswith("Not a sign-off.")), "").split("; runs in")[0]
    return figures, rows, problems, netlists


def run(record, corner, mode):
    out = f"build/records/{record}/{corner}_fast_{mode}"
    bench, *setting = SETTINGS.get(record, (record,))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"fast={mode}", "--out", out]
    if setting:
        command[-2:-2] = ["--at", f"{setting[0]}={setting[1]}"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        returncode, output = done.returncode, done.stdout + done.stderr
    except OSError as error:
        returncode, output = -1, f"cannot start signoff: {error}"
    seconds = time.monotonic() - start
    figures, rows, problems, netlists = parse_run(record, corner, mode, returncode, output)
    print(f"{record} {corner} fast={mode}: {'ok' if not problems else 'FAILED'} in {seconds:.1f} s", flush=True)
    return {
        "bench": record, "corner": corner, "mode": mode, "command": " ".join(command),
        "seconds": seconds, "figures": figures, "rows": rows, "problems": problems, "netlists": netlists,
    }


def write_record(bench, runs, commit, describe):
    columns = [(corner, mode) for corner in CORNERS for mode in MODES]
    by_column = {(result["corner"], result["mode"]): result for result in runs}
    names = []
    for result in runs:
        names += [name for name in result["figures"] if name not in names]

    lines = [
        f"Generated by tools/bench_records.py (make records); rerun it, do not edit.",
        f"Bench {SETTINGS.get(bench, (bench,))[0]} ({CONFIG}), commit {commit} (git describe {describe})"
        + (f", at {SETTINGS[bench][1]} = {SETTINGS[bench][2]}." if bench in SETTINGS else "."),
        "",
        "Runs:",
    ]
    for column in columns:
        result = by_column[column]
        status = "ok" if not result["problems"] else "FAILED: " + "; ".join(result["problems"])
        lines.append(f"  {result['command']}  ({result['seconds']:.1f} s, {status})")
    netlists = sorted({result["netlists"] for result in runs if result["netlists"]})
    if netlists:
        lines += ["", "Netlists, as signoff reports them:"] + [f"  {text}" for text in netlists]
    rows = sorted({row for result in runs for row in result["rows"]})
    if rows:
        lines += ["", "Specification rows that signoff judged on these runs. --corner and --at put each row at every",
                  "corner and in both modes, also where the specification names only one, so a miss here",
                  "may lie outside the row's own corners and mode:"]
        lines += [f"  {row}" for row in rows]

    headers = ["figure"] + [f"{corner} fast={mode}" for corner, mode in columns]
    table = [[name] + [by_column[column]["figures"].get(name, "-") for column in columns] for name in names]
    widths = [max(len(row[index]) for row in [headers] + table) for index in range(len(headers))]
    lines += ["", "Figures:"]
    lines.append("  " + "  ".join(text.ljust(width) for text, width in zip(headers, widths)).rstrip())
    for row in table:
        lines.append("  " + "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())

    failed = [result for result in runs if result["problems"]]
    lines.append("")
    if failed:
        lines.append(f"FAILED: {len(failed)} of {len(runs)} runs failed or printed no figure.")
    else:
        lines.append(f"All {len(runs)} runs printed their figures.")
    path = ROOT / "doc" / "records" / f"{bench}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return not failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="runs at a time (default 2)")
    parser.add_argument("benches", nargs="*", default=list(BENCHES), help="benches to record (default all)")
    arguments = parser.parse_args()
    if arguments.j < 1:
        fail("-j must be at least 1")
    unknown = [bench for bench in arguments.benches if bench not in BENCHES]
    if unknown:
        fail(f"no record for {', '.join(unknown)}; the benches are {', '.join(BENCHES)}")

    try:
        commit = clean_commit()
    except DirtyTree as error:
        fail(str(error))
    describe = git("describe", "--always", "--dirty")

    jobs = [(bench, corner, mode) for bench in arguments.benches for corner in CORNERS for mode in MODES]
    with ThreadPoolExecutor(max_workers=arguments.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    good = True
    for bench in arguments.benches:
        good &= write_record(bench, [result for result in results if result["bench"] == bench], commit, describe)
        print(f"wrote doc/records/{bench}.txt")
    if not good:
        fail("some runs failed or printed no figure; see the records")


if __name__ == "__main__":
    main()
