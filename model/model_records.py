#!/usr/bin/env python3
"""Long records on the fitted model, and the model bench on a copy with a planted fault.

Writes text records into doc/records/. Each record says that this script generated it,
the commit it ran on and the signoff runs its parameters came from.
"""

import argparse
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, "tools")
import bauxite_measure  # noqa: E402
from provenance import DirtyTree, clean_commit  # noqa: E402

ROOT = Path.cwd()
CONFIG = "signoff/bauxite_span.toml"
RUN_FOLDER = "build/signoff/bauxite_span.sim.model/spec/model/{corner}"
WORK = ROOT / "build" / "model_records"
MODES = {"low": 0, "fast": 1}

# coherent sine records: cycles in the record, samples, and the tone of each mode
SPECTRUM_CYCLES = 31
SPECTRUM_SAMPLES = 8192
SPECTRUM_TONE_HZ = {"low": 1e3, "fast": 10e3}
HARMONICS = range(2, 10)

# the offset is fitted over this span from each rail; outside it the model extrapolates
FIT_EDGE_V = 0.1


class RecordError(Exception):
    pass


# the commit every record of one run names, taken once before anything is simulated or written
COMMIT = []


def commit():
    try:
        return clean_commit()
    except DirtyTree as error:
        raise RecordError(str(error)) from None


def signoff_model(project, corner):
    """Runs the model bench at one corner in a project folder and returns its run folder and figures."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    folder = project / RUN_FOLDER.format(corner=corner)
    log = folder / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise RecordError(f"{' '.join(command)} failed in {project}:\n{result.stdout}{result.stderr}")
    figures = {}
    comments = []
    for line in log.read_text().splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("# "):
            comments.append(line[2:])
    for name in ("gbw_error_low_pct", "gbw_error_fast_pct"):
        if name not in figures:
            raise RecordError(f"the model bench printed no {name} in {log}")
    return folder, figures, comments, " ".join(command)


def model_card(folder):
    path = folder / "model_card.txt"
    if not path.is_file():
        raise RecordError(f"{path} is missing; the model bench writes it")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".model")]
    if len(lines) != 1:
        raise RecordError(f"{path} holds no single .model line")
    return lines[0]


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "bauxite_span.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "bauxite_span.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("OpenVAF failed:\n" + result.stdout + result.stderr)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.MULTILINE):
        raise RecordError(f"{name}: ngspice failed, see {folder / name}.log")
    return log


def read_columns(path):
    try:
        return bauxite_measure.read_sweep(path)
    except bauxite_measure.MeasureError as error:
        raise RecordError(str(error)) from None


FOLLOWER = """BAUXITE-SPAN model follower, {mode} mode
.param vdd={vdd}
vdd vdd 0 {vdd}
vmid mid 0 {{vdd/2}}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
vmode mode 0 {level}
rtail mode tail_fast 1k
rcomp mode comp_fast 1k
vin source 0 {source}
rin source inp 1k
nbuffer vdd 0 inp out out iref tail_fast comp_fast 0 bauxite_span_fit
{card}
cload out mid 10p
rload out mid 100k
.options method=gear reltol=1e-6
.control
{control}
.endc
.end
"""


def linearity(folder, card, vdd, mode):
    control = f"""set wr_singlescale
set wr_vecnames
dc vin 0 {vdd} 1m
let error = v(out) - v(inp)
wrdata linearity_{mode}.txt error"""
    simulate(folder, f"linearity_{mode}",
             FOLLOWER.format(mode=mode, vdd=vdd, level=MODES[mode] * vdd, source=vdd / 2, card=card, control=control))
    columns = read_columns(folder / f"linearity_{mode}.txt")
    vin = next(iter(columns.values()))
    error = columns["error"]
    if len(vin) < 1000:
        raise RecordError(f"the {mode}-mode linearity sweep has {len(vin)} points")

    # best straight line over the fitted span, and the deviation from it
    inside = [k for k, level in enumerate(vin) if FIT_EDGE_V - 1e-9 <= level <= vdd - FIT_EDGE_V + 1e-9]
    output = [vin[k] + error[k] for k in inside]
    mean_in = sum(vin[k] for k in inside) / len(inside)
    mean_out = sum(output) / len(output)
    slope = (sum((vin[k] - mean_in) * (out - mean_out) for k, out in zip(inside, output))
             / sum((vin[k] - mean_in) ** 2 for k in inside))
    intercept = mean_out - slope * mean_in
    inl = max(abs(out - (slope * vin[k] + intercept)) for k, out in zip(inside, output))
    worst_inside = max(abs(error[k]) for k in inside)
    tracking = [level for level, value in zip(vin, error) if abs(value) <= 5e-3]
    return {
        "vin": vin, "error": error, "gain_error_ppm": 1e6 * (slope - 1), "offset_mv": 1e3 * intercept,
        "inl_uv": 1e6 * inl, "worst_error_mv": 1e3 * worst_inside,
        "track_low_mv": 1e3 * min(tracking), "track_high_mv": 1e3 * (vdd - max(tracking)),
    }


def goertzel(samples, cycles):
    """Complex amplitude of the bin at exactly `cycles` periods in the record."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * cycles * index / count) for index, value in enumerate(samples))
    return 2 * total / count


def spectrum(folder, card, vdd, mode):
    tone = SPECTRUM_TONE_HZ[mode]
    period = SPECTRUM_CYCLES / tone
    step = period / SPECTRUM_SAMPLES
    amplitude = vdd / 2 - 0.05
    settle = 5 / tone
    control = f"""set wr_singlescale
set wr_vecnames
tran {step} {settle + period} {settle} {step / 4}
linearize v(out)
let output = v(out)
wrdata spectrum_{mode}.txt output"""
    source = f"sin({vdd / 2} {amplitude} {tone} 0 0 0)"
    simulate(folder, f"spectrum_{mode}",
             FOLLOWER.format(mode=mode, vdd=vdd, level=MODES[mode] * vdd, source=source, card=card, control=control))
    columns = read_columns(folder / f"spectrum_{mode}.txt")
    samples = columns["output"][:SPECTRUM_SAMPLES]
    if len(samples) < SPECTRUM_SAMPLES:
        raise RecordError(f"the {mode}-mode record has {len(samples)} samples, not {SPECTRUM_SAMPLES}")
    mean = sum(samples) / len(samples)
    centred = [value - mean for value in samples]
    fundamental = abs(goertzel(centred, SPECTRUM_CYCLES))
    harmonics = {}
    for order in HARMONICS:
        cycles = order * SPECTRUM_CYCLES
        # a harmonic above Nyquist folds back
        folded = cycles % SPECTRUM_SAMPLES
        folded = min(folded, SPECTRUM_SAMPLES - folded)
        harmonics[order] = abs(goertzel(centred, folded))
    power = sum(value * value for value in centred) / len(centred)
    signal = fundamental * fundamental / 2
    distortion = sum(value * value / 2 for value in harmonics.values())
    return {
        "tone_hz": tone, "amplitude_v": amplitude, "fundamental_v": fundamental,
        "thd_db": 10 * math.log10(distortion / signal),
        "sfdr_db": 20 * math.log10(fundamental / max(harmonics.values())),
        "sndr_db": 10 * math.log10(signal / max(power - signal, 1e-30)),
        "harmonics_dbc": {order: 20 * math.log10(max(value, 1e-30) / fundamental) for order, value in harmonics.items()},
    }


def header(title, target, command, corner, extra=()):
    lines = [
        f"{title}",
        f"Generated by model/model_records.py (make {target}); do not edit.",
        f"Commit: {COMMIT[0]}.",
        f"Model parameters: `{command}`, the model bench fitted at {corner} from block runs on the blocks",
        "as the configuration lists them: from the extraction (capacitance only) where a block has a layout key.",
    ]
    lines.extend(extra)
    return "\n".join(lines) + "\n\n"


def record_model(output):
    folder, figures, comments, command = signoff_model(ROOT, "tt")
    card = model_card(folder)
    vdd = float(re.search(r"vdd ([0-9.]+) V", " ".join(comments)).group(1))
    compile_model(WORK)

    text = header("BAUXITE-SPAN model linearity, tt, follower with the 10 pF and 100 kOhm load",
                  "model-records", command, "tt",
                  [f"Input swept 0 V to {vdd} V in 1 mV steps in ngspice. The offset is fitted from {FIT_EDGE_V} V to",
                   f"VDD - {FIT_EDGE_V} V; inputs outside that span are extrapolated and marked so below.",
                   "SWAP is held low, so the model runs in phase 0.", ""])
    for mode in MODES:
        result = linearity(WORK, card, vdd, mode)
        text += f"{mode} mode\n"
        text += f"  gain error over {FIT_EDGE_V} V to VDD - {FIT_EDGE_V} V: {result['gain_error_ppm']:.1f} ppm\n"
        text += f"  offset of the best line: {result['offset_mv']:.3f} mV\n"
        text += f"  deviation from the best line (INL), same span: {result['inl_uv']:.1f} uV\n"
        text += f"  largest |OUT - IN| over the same span: {result['worst_error_mv']:.3f} mV\n"
        text += (f"  |OUT - IN| within 5 mV from {result['track_low_mv']:.1f} mV above VSS to "
                 f"{result['track_high_mv']:.1f} mV below VDD (extrapolated)\n\n")
        text += "  input V    OUT - IN mV  (every 50 mV)\n"
        for level, value in zip(result["vin"], result["error"]):
            if round(level * 1000) % 50 == 0:
                mark = "" if FIT_EDGE_V - 1e-9 <= level <= vdd - FIT_EDGE_V + 1e-9 else "  extrapolated"
                text += f"  {level:8.3f}  {1000 * value:10.4f}{mark}\n"
        text += "\n"
    (output / "model_linearity.txt").write_text(text)

    text = header("BAUXITE-SPAN model spectrum, tt, follower with the 10 pF and 100 kOhm load", "model-records",
                  command, "tt",
                  [f"Coherent sine of {SPECTRUM_CYCLES} cycles in {SPECTRUM_SAMPLES} samples, from VDD/2 - (VDD/2 - 50 mV)",
                   f"to VDD/2 + (VDD/2 - 50 mV), after five settling cycles. The outer 50 mV of each swing lie beyond the",
                   f"offset's fitted span ({FIT_EDGE_V} V from each rail) and are extrapolated. The model has no noise, so",
                   "SNDR counts distortion and the simulator's own error only. SWAP is held low (phase 0).", ""])
    for mode in MODES:
        result = spectrum(WORK, card, vdd, mode)
        text += f"{mode} mode, tone {result['tone_hz']:.0f} Hz, amplitude {result['amplitude_v']:.3f} V\n"
        text += f"  fundamental at the output: {result['fundamental_v']:.5f} V\n"
        text += f"  THD (harmonics 2 to 9): {result['thd_db']:.1f} dB\n"
        text += f"  SFDR: {result['sfdr_db']:.1f} dB\n"
        text += f"  SNDR: {result['sndr_db']:.1f} dB\n"
        for order, level in result["harmonics_dbc"].items():
            text += f"  harmonic {order}: {level:.1f} dBc\n"
        text += "\n"
    (output / "model_spectrum.txt").write_text(text)


def copy_project(patch, destination):
    """A copy of the committed sources with the patch applied, its blocks drawn, and the venv beside it."""
    if destination.exists():
        shutil.rmtree(destination)
    files = subprocess.run(["git", "ls-files", "-z"], capture_output=True, text=True, check=True).stdout
    for name in filter(None, files.split("\0")):
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (destination / "build").mkdir()
    shutil.copytree(ROOT / "build" / "gds", destination / "build" / "gds")
    (destination / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=destination, capture_output=True, text=True)
    if applied.returncode != 0:
        raise RecordError(f"{patch} does not apply:\n{applied.stdout}{applied.stderr}")

    # A patched layout script is newer than its copied GDS, so make redraws that block alone.
    built = subprocess.run(["make", "all"], cwd=destination, capture_output=True, text=True)
    if built.returncode != 0:
        raise RecordError(f"the patched copy does not build:\n{built.stdout}{built.stderr}")


def record_fault(patch, corner, output):
    name = Path(patch).stem
    copy = WORK / f"fault_{name}"
    copy_project(patch, copy)
    clean_folder, clean, clean_comments, command = signoff_model(ROOT, corner)
    _, faulty, faulty_comments, _ = signoff_model(copy, corner)

    def parameter(comments, key):
        for line in comments:
            match = re.match(rf"^fast {key} (\S+) from (\S+)", line)
            if match:
                return float(match.group(1)), match.group(2)
        raise RecordError(f"the model bench printed no fast-state {key}")

    text = header(f"BAUXITE-SPAN model bench with the planted fault {patch}, {corner}", "fault-record", command, corner,
                  [f"The patched run is the same command in a copy of the committed sources with {patch} applied.", ""])
    text += f"{'figure':<34} {'clean':>12} {'faulty':>12}\n"
    cc_clean, source = parameter(clean_comments, "cc")
    cc_faulty, _ = parameter(faulty_comments, "cc")
    text += f"{'fast-mode Miller C, pF (' + source + ')':<34} {1e12 * cc_clean:12.3f} {1e12 * cc_faulty:12.3f}\n"
    for key in ("ugb_fast_bottom_buffer_hz", "ugb_fast_bottom_model_hz", "ugb_fast_middle_buffer_hz",
                "ugb_fast_middle_model_hz", "ugb_fast_top_buffer_hz", "ugb_fast_top_model_hz"):
        text += f"{key.replace('_hz', ', MHz'):<34} {clean[key] / 1e6:12.3f} {faulty[key] / 1e6:12.3f}\n"
    for key in ("gbw_error_low_pct", "gbw_error_fast_pct"):
        text += f"{key.replace('_pct', ', %'):<34} {clean[key]:12.2f} {faulty[key]:12.2f}\n"
    (output / f"fault_{name}.txt").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["model", "fault"])
    parser.add_argument("--patch", help="fault patch, for the fault record")
    parser.add_argument("--corner", default="ss_hot", help="corner of the fault record")
    parser.add_argument("--output", default="doc/records")
    arguments = parser.parse_args()
    # refuse a tree with changes before any simulation, not after it; the first record written would
    # otherwise make the tree dirty for the second
    COMMIT.append(commit())
    output = ROOT / arguments.output
    output.mkdir(parents=True, exist_ok=True)
    if arguments.record == "model":
        record_model(output)
    else:
        if not arguments.patch:
            raise RecordError("the fault record needs --patch")
        record_fault(arguments.patch, arguments.corner, output)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, subprocess.SubprocessError, ValueError, AttributeError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
