#!/usr/bin/env python3
"""Fit the BAUXITE-SPAN model from block runs at one corner and compare its loop with the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, "tools")
import bauxite_measure  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "model" / "decks"
MODEL_SOURCE = ROOT / "model" / "bauxite_span.va"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
OFFSET_BENCH = ROOT / "benches" / "offset.sp"
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# pin states: tail_fast, comp_fast
STATES = {"low": (0, 0), "fast": (1, 1), "split": (1, 0)}
PHASES = (0, 1)
LEVELS = ("bottom", "middle", "top")
MILLER_PROBE_HZ = 100e3
PATH_GAIN_HZ = 30e3
FIT_PHASE_DEG = -60
FAR_WEIGHT = 0.3
Q_MAX = 4
INPUT_STEP_V = 1e-3
SIMULATION_TIMEOUT_S = 900

# swap check: a part's mismatch offset put into the model, and how far the model's follower may
# then move from phase 0 to phase 1 otherwise than the transistors' follower less twice that offset
CHECK_PART_V = 0.5e-3
CHECK_TOLERANCE_V = 5e-6


class FitError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; the model bench runs under signoff")
    return value


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise FitError(f"not a finite number: {text}")
    return value


class Runner:
    """Writes and runs ngspice decks in the run folder."""

    def __init__(self, folder, header, netlist, osdi):
        self.folder = folder
        self.header = Path(header).read_text()
        self.netlist = netlist
        self.osdi = osdi
        # The whole buffer comes from the netlist too, extracted from the assembled layout.
        if not re.search(r"(?im)^\.subckt\s+bauxite_span\s", Path(netlist).read_text()):
            raise FitError("the netlist holds no bauxite_span: list the top among the model bench's cells")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        for name in KIT_OSDI:
            if not (kit / name).is_file():
                raise FitError(f"the kit's {name} is missing under {kit}")
            lines.append(f"osdi {kit / name}")
        lines.append(f"osdi {osdi}")
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body, params, subfolder="."):
        parameters = "\n".join(f".param {key} = {value!r}" for key, value in params.items())
        deck = "\n".join([
            f"BAUXITE-SPAN model fit: {name}",
            self.header,
            f".include {self.netlist}",
            parameters,
            body,
            parameters,
            ".end",
            "",
        ])
        folder = self.folder / subfolder
        folder.mkdir(exist_ok=True)
        if folder != self.folder:
            shutil.copy(self.folder / ".spiceinit", folder / ".spiceinit")
        path = folder / f"{name}.sp"
        path.write_text(deck)
        started = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                    text=True, timeout=SIMULATION_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise FitError(f"{name}: ngspice did not finish in {SIMULATION_TIMEOUT_S} s") from error
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise FitError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        for line in log.splitlines():
            if re.match(r"\s*(Error|error):", line) or "simulation(s) aborted" in line:
                raise FitError(f"{name}: {line.strip()}")
        figures = {}
        for line in log.splitlines():
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = number(match.group(2))
                except ValueError:
                    continue
        return figures, round(time.monotonic() - started, 1)


def need(figures, name, run):
    if name not in figures:
        raise FitError(f"{run} printed no {name}")
    return figures[name]


def interpolate(x, xs, ys):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            fraction = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + fraction * (ys[k] - ys[k - 1])
    raise FitError(f"{x} lies outside the sweep {xs[0]} to {xs[-1]}")


def crossing(target, xs, ys):
    """First x where ys passes through target, interpolated."""
    for k in range(1, len(xs)):
        if (ys[k - 1] - target) * (ys[k] - target) <= 0 and ys[k] != ys[k - 1]:
            fraction = (target - ys[k - 1]) / (ys[k] - ys[k - 1])
            return xs[k - 1] + fraction * (xs[k] - xs[k - 1])
    raise FitError(f"the curve never passes through {target}")


def deck(name):
    return (DECKS / name).read_text()


def fit_state(runner, state, vdd, log):
    """Block runs for one pin state; returns the model's parameters for that state and their sources."""
    tail, comp = STATES[state]
    pins = {"tail": tail, "comp": comp, "swap": 0}
    common = deck("common.sp")
    here = runner.folder / state

    def run(*arguments, **options):
        return runner.run(*arguments, subfolder=state, **options)
    sources = {}

    # operating voltages of the whole buffer at mid-supply
    name = f"buffer_op_{state}"
    op, seconds = run(name, common + deck("buffer_op.sp"), pins)
    log(f"run {name}: {seconds} s")
    voltages = {key: need(op, key, name) for key in ("out_v", "casp_v", "casn_v")}

    # input core: Gm and tail current over the common mode
    nodes = bauxite_measure.read_sweep(here / "buffer_nodes.txt")
    levels = next(iter(nodes.values()))
    holders = []
    for holder in ("ndp", "ndm", "pdp", "pdm"):
        table = ", ".join(f"{level:.6g}, {value:.6g}" for level, value in zip(levels, nodes[holder]))
        holders.append(f"b{holder} {holder}_hold 0 v = pwl(v(cm), {table})")
    name = f"input_dc_{state}"
    _, seconds = run(name, common + deck("input_dc.sp") + "\n".join(holders) + "\n",
                     {**pins, "step": INPUT_STEP_V})
    log(f"run {name}: {seconds} s")
    sweep = bauxite_measure.read_sweep(here / "input_sweep.txt")
    vcm = next(iter(sweep.values()))
    gm_n, gm_p, i_n, i_p = (sweep[key] for key in ("gm_n", "gm_p", "i_n", "i_p"))
    gm = [a + b for a, b in zip(gm_n, gm_p)]
    total = [a + b for a, b in zip(i_n, i_p)]
    share = [a / b for a, b in zip(i_n, total)]
    inside = [k for k, level in enumerate(vcm) if 0.1 - 1e-9 <= level <= vdd - 0.1 + 1e-9]
    itail = sum(total[k] for k in inside) / len(inside)
    vswitch = crossing(0.5, vcm, share)
    spread = crossing(0.75, vcm, share) - crossing(0.25, vcm, share)
    vspread = spread / (2 * math.log(3))
    vslope_p = interpolate(0.1, vcm, i_p) / (2 * interpolate(0.1, vcm, gm_p))
    vslope_n = interpolate(vdd - 0.1, vcm, i_n) / (2 * interpolate(vdd - 0.1, vcm, gm_n))
    formula = itail * (0.5 / (2 * vslope_p) + 0.5 / (2 * vslope_n))
    bump = interpolate(vswitch, vcm, gm) / formula - 1
    fixture_variation = bauxite_measure.gm_variation_pct(vcm, gm)
    for key in ("itail", "vswitch", "vspread", "vslope_p", "vslope_n", "bump"):
        sources[key] = name
    at_middle = {key: interpolate(vdd / 2, vcm, sweep[key]) for key in ("i_ndp", "i_ndm", "i_pdp", "i_pdm")}

    # Miller capacitance
    name = f"miller_ac_{state}"
    miller, seconds = run(name, common + deck("miller_ac.sp"), {**pins, **voltages, "probe": MILLER_PROBE_HZ})
    log(f"run {name}: {seconds} s")
    cc = need(miller, "cc", name)
    sources["cc"] = name

    # transimpedance of each pair's path after the pairs, with the load, at the end where it works alone
    paths = {}
    for path, level in (("n", vdd - 0.1), ("p", 0.1)):
        name = f"stage2_ac_{path}_{state}"
        currents = {key: interpolate(level, vcm, sweep[key]) for key in ("i_ndp", "i_ndm", "i_pdp", "i_pdm")}
        stage2, seconds = run(name, common + deck("stage2_ac.sp"), {**pins, **currents, "path_n": int(path == "n")})
        log(f"run {name}: {seconds} s")
        if abs(need(stage2, "stage2_out_v", name) - vdd / 2) > 0.01:
            raise FitError(f"{name}: the servo left OUT at {stage2['stage2_out_v']} V")
        response = bauxite_measure.read_sweep(here / "stage2_path.txt")
        frequency = next(iter(response.values()))
        impedance = [complex(a, b) for a, b in zip(response["z_re"], response["z_im"])]
        gate = [complex(a, b) for a, b in zip(response["gp_re"], response["gp_im"])]
        rt = 1 / (1 / impedance[0]).real
        # what the path adds to a single pole on the Miller capacitance
        rest = [z * complex(1 / rt, 2 * math.pi * f * cc) for z, f in zip(impedance, frequency)]
        k = abs(rest[min(range(len(frequency)), key=lambda index: abs(frequency[index] - PATH_GAIN_HZ))])
        fd, fz, f0, q = fit_poles(frequency, [h / k for h in rest])
        paths[path] = {"rt": rt / k, "a2": abs(impedance[0] / gate[0]), "k": k, "fd": fd, "fz": fz, "f0": f0, "q": q}
    a2 = paths["n"]["a2"]
    r1 = 0.5 * (paths["n"]["rt"] + paths["p"]["rt"]) / a2
    path_parameters = {f"{key}_{path}": paths[path][key] for path in ("n", "p") for key in ("k", "fd", "fz", "f0", "q")}
    sources["r1"] = f"stage2_ac_n_{state} and stage2_ac_p_{state}"
    sources["a2"] = f"stage2_ac_n_{state}"
    for key in path_parameters:
        sources[key] = f"stage2_ac_{key[-1]}_{state}"

    # output swing with the load
    name = f"swing_dc_{state}"
    swing, seconds = run(name, common + deck("swing_dc.sp"), {**pins, **at_middle, "itail": itail})
    log(f"run {name}: {seconds} s")
    swing_low = need(swing, "swing_low_v", name)
    swing_high = need(swing, "swing_high_v", name)
    sources["swing_low"] = sources["swing_high"] = name

    # offset from the follower's sweep in each phase
    # The follower's error holds the finite gain's share too, which the model adds by itself.
    ends = {}
    for phase in PHASES:
        name = f"offset_{state}_phase{phase}"
        _, seconds = run(name, mode_deck(OFFSET_BENCH.read_text(), state, phase), {})
        log(f"run {name}: {seconds} s")
        vin, vos = follower_offset(here, name, vdd)
        gain_p = paths["p"]["k"] * interpolate(vin[0], vcm, gm_p) * r1 * a2
        gain_n = paths["n"]["k"] * interpolate(vin[-1], vcm, gm_n) * r1 * a2
        ends[phase] = {
            "follower_p": bauxite_measure.offset_at(vin[0], vin, vos),
            "follower_n": bauxite_measure.offset_at(vin[-1], vin, vos),
        }
        ends[phase]["p"] = ends[phase]["follower_p"] + (vin[0] - vdd / 2) / gain_p
        ends[phase]["n"] = ends[phase]["follower_n"] + (vin[-1] - vdd / 2) / gain_n

    # the mean of the phases keeps its sign, half their difference changes it
    offsets = {}
    for end in ("p", "n"):
        offsets[f"vos_{end}"] = 0.5 * (ends[0][end] + ends[1][end])
        offsets[f"vos_swap_{end}"] = 0.5 * (ends[0][end] - ends[1][end])
        sources[f"vos_{end}"] = sources[f"vos_swap_{end}"] = f"offset_{state}_phase0 and offset_{state}_phase1"

    parameters = {
        "itail": itail, "vswitch": vswitch, "vspread": vspread, "vslope_p": vslope_p, "vslope_n": vslope_n,
        "bump": bump, **offsets, "cc": cc, "r1": r1, "a2": a2, **path_parameters,
        "swing_low": swing_low, "swing_high": swing_high, "idd": need(op, "idd_a", f"buffer_op_{state}"),
    }
    sources["idd"] = f"buffer_op_{state}"
    extra = {"fixture_gm_variation_pct": fixture_variation}
    followers = {(phase, end): ends[phase][f"follower_{end}"] for phase in PHASES for end in ("p", "n")}
    return parameters, sources, extra, followers


def follower_offset(folder, name, vdd):
    """The follower's sweep from the offset bench, checked to span 0.1 V to VDD - 0.1 V."""
    offsets = bauxite_measure.read_sweep(folder / "offset_sweep.txt")
    vin = next(iter(offsets.values()))
    vos = offsets["vos"]
    if abs(vin[0] - 0.1) > 1e-3 or abs(vin[-1] - (vdd - 0.1)) > 1e-3:
        raise FitError(f"{name} swept {vin[0]} to {vin[-1]} V, not 0.1 V to VDD - 0.1 V")
    return vin, vos


def poles(frequency, fd, fz, f0, q):
    s = complex(0, frequency)
    return (1 + s / fz) / ((1 + s / fd) * (1 + s / (q * f0) + (s / f0) ** 2))


def fit_poles(frequency, measured):
    """Doublet fd, fz and pole pair f0, q, by weighted least squares on log magnitude and phase.

    The fit spans 100 kHz up to where the measured phase passes -150 degrees. Points beyond
    FIT_PHASE_DEG, past the loop's crossover in both modes, count for FAR_WEIGHT only, so the
    peak of the pole pair is placed without its misfit setting the magnitude at the crossover.
    q is held to at most Q_MAX, because an unbounded fit can put a needle-sharp peak above 0 dB.
    """
    phase = unwrap([math.degrees(math.atan2(h.imag, h.real)) for h in measured])
    points = []
    for f, h, angle in zip(frequency, measured, phase):
        if angle < -150:
            break
        if f >= 1e5:
            points.append((f, h, 1.0 if angle >= FIT_PHASE_DEG else FAR_WEIGHT))
    if len(points) < 10:
        raise FitError("too few points to fit the poles after the first stage")

    def cost(parameters):
        if parameters[3] > Q_MAX:
            return math.inf
        total = 0.0
        for f, h, weight in points:
            ratio = poles(f, *parameters) / h
            total += weight * (math.log(abs(ratio)) ** 2 + math.atan2(ratio.imag, ratio.real) ** 2)
        return total

    # coarse grid with the zero an octave above the pole, then a shrinking pattern search in log space
    best = None
    for fd in (10 ** (6 + 0.1 * k) for k in range(31)):
        for f0 in (10 ** (6 + 0.1 * k) for k in range(31)):
            for q in (0.5, 0.7, 1.0, 1.4, 2.0):
                trial = (fd, 2 * fd, f0, q)
                value = cost(trial)
                if best is None or value < best[0]:
                    best = (value, trial)
    value, parameters = best
    step = 0.1
    for _ in range(400):
        improved = False
        for index in range(4):
            for sign in (1, -1):
                trial = list(parameters)
                trial[index] *= 10 ** (sign * step)
                trial_value = cost(trial)
                if trial_value < value:
                    value, parameters = trial_value, tuple(trial)
                    improved = True
        if not improved:
            step /= 2
            if step < 1e-3:
                break
    return parameters


def unwrap(degrees):
    out = [degrees[0]]
    for value in degrees[1:]:
        step = value - out[-1]
        step -= 360 * round(step / 360)
        out.append(out[-1] + step)
    return out


def mode_deck(text, state, phase=0):
    """A bench deck set to one pin state and phase, with its own include of the top removed."""
    tail, comp = STATES[state]
    lines = text.splitlines()
    if not lines[1].startswith(".include ../analog/bauxite_span.spice"):
        raise FitError("a bench deck no longer includes the top on its second line")
    body = "\n".join(lines[2:])
    if body.count(".param fast=0") != 1 or body.count("rcomp mode comp_fast 1k") != 1:
        raise FitError("a bench deck no longer sets its mode by .param fast=0 and rcomp")
    if body.count(".param swap=0") != 1:
        raise FitError("a bench deck no longer sets its phase by .param swap=0")
    body = body.replace(".param fast=0", f".param fast={tail}")
    body = body.replace(".param swap=0", f".param swap={phase}")
    if comp != tail:
        body = body.replace("rcomp mode comp_fast 1k", f"vcomp_split comp_split 0 {comp}\nrcomp comp_split comp_fast 1k")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    return body


def model_card(parameters, **fixed):
    """The .model line: each low- and fast-state fit under its name in the Verilog-A source."""
    values = {"iref_nominal": 1e-6, **fixed}
    for state in ("low", "fast"):
        for name, value in parameters[state].items():
            values[f"{name}_{state}"] = value
    body = " ".join(f"{name}={value:.6e}" for name, value in sorted(values.items()))
    return values, f".model bauxite_span_fit bauxite_span {body}"


def loop_figures(runner, name, text, state):
    figures, seconds = runner.run(name, mode_deck(text, state), {}, subfolder=state)
    return {level: need(figures, f"ugb_hz_{level}", name) for level in LEVELS}, figures, seconds


def with_model(text, card):
    """A bench deck with the fitted model in place of the buffer."""
    # the netlist defines bauxite_span as the extracted buffer, so the model stands under a name of its own
    instance = "xdut vdd 0 inp inn out iref tail_fast comp_fast swap bauxite_span"
    if text.count(instance) != 1:
        raise FitError("a bench deck no longer instantiates the buffer as xdut")
    text = text.replace(instance, instance + "_model")
    wrapper = "\n".join([
        ".subckt bauxite_span_model VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST SWAP",
        "nmodel VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST SWAP bauxite_span_fit",
        ".ends bauxite_span_model",
        card,
    ])
    lines = text.splitlines()
    return "\n".join([lines[0], lines[1], wrapper] + lines[2:])


def model_loop_deck(card):
    text = LOOP_BENCH.read_text()
    start = text.find("* output window at mid-supply")
    end = text.find("destroy\n", start)
    if start < 0 or end < 0:
        raise FitError("the loop bench's output window block was not found")
    # the window block probes transistor nodes that the model does not have
    text = text[:start] + text[end + len("destroy\n"):]
    return with_model(text, card)


def model_followers(runner, card, state, vdd):
    """The model's follower offset at both ends of the sweep, in each phase."""
    followers = {}
    for phase in PHASES:
        name = f"offset_model_{state}_phase{phase}"
        runner.run(name, mode_deck(with_model(OFFSET_BENCH.read_text(), card), state, phase), {}, subfolder=state)
        vin, vos = follower_offset(runner.folder / state, name, vdd)
        followers[(phase, "p")] = bauxite_measure.offset_at(vin[0], vin, vos)
        followers[(phase, "n")] = bauxite_measure.offset_at(vin[-1], vin, vos)
    return followers


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    osdi = folder / "bauxite_span.osdi"
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise FitError("OpenVAF failed:\n" + compiled.stdout + compiled.stderr)
    runner = Runner(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), osdi)
    messages = []

    # block runs, one thread per pin state
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {state: pool.submit(fit_state, runner, state, vdd, messages.append) for state in STATES}
        fitted = {state: job.result() for state, job in jobs.items()}
    parameters = {state: fitted[state][0] for state in STATES}
    values, card = model_card(parameters)
    (folder / "model_card.txt").write_text(f"* fitted at {corner}, vdd {vdd} V, by model/fit.py\n{card}\n")
    _, check_card = model_card(parameters, vos_part_p=CHECK_PART_V, vos_part_n=CHECK_PART_V)

    # whole-buffer and model loops, and the model's follower in each phase with a part's offset added
    with ThreadPoolExecutor(max_workers=3) as pool:
        buffer_jobs = {state: pool.submit(loop_figures, runner, f"loop_buffer_{state}", LOOP_BENCH.read_text(), state)
                       for state in STATES}
        model_jobs = {state: pool.submit(loop_figures, runner, f"loop_model_{state}", model_loop_deck(card), state)
                      for state in STATES}
        follower_jobs = {state: pool.submit(model_followers, runner, check_card, state, vdd) for state in STATES}
        buffer = {state: job.result() for state, job in buffer_jobs.items()}
        model = {state: job.result() for state, job in model_jobs.items()}
        followers = {state: job.result() for state, job in follower_jobs.items()}

    for message in messages:
        print(f"# {message}")
    print(f"# corner {corner}, vdd {vdd} V")
    for state in STATES:
        fit, sources, extra, _ = fitted[state]
        for key, value in fit.items():
            print(f"# {state} {key} {value:.6g} from {sources[key]}")
        for key, value in extra.items():
            print(f"# {state} {key} {value:.6g}")
    print(f"# model card: {card}")

    errors = {}
    for state in STATES:
        worst = 0.0
        for level in LEVELS:
            reference = buffer[state][0][level]
            predicted = model[state][0][level]
            error = 100 * abs(predicted - reference) / reference
            worst = max(worst, error)
            print(f"ugb_{state}_{level}_buffer_hz = {reference:.6g}")
            print(f"ugb_{state}_{level}_model_hz = {predicted:.6g}")
            print(f"gbw_error_{state}_{level}_pct = {error:.4g}")
        errors[state] = worst
    for state in STATES:
        for key in ("pm_deg", "gain_margin_db"):
            print(f"{key.replace('_deg', '').replace('_db', '')}_{state}_buffer = {buffer[state][1][key]:.4g}")
            print(f"{key.replace('_deg', '').replace('_db', '')}_{state}_model = {model[state][1][key]:.4g}")
    print(f"gbw_error_split_pct = {errors['split']:.4g}")
    print(f"gbw_error_low_pct = {errors['low']:.4g}")
    print(f"gbw_error_fast_pct = {errors['fast']:.4g}")

    # The part's offset adds to the transistors' follower in phase 0 and subtracts in phase 1.
    # The step between the phases is judged, since the offset's fit at one phase also carries the
    # loop gain's fit (and the split state runs on the fast state's offsets).
    worst = {phase: 0.0 for phase in PHASES}
    worst_step = 0.0
    for state in STATES:
        transistors = fitted[state][3]
        error = {}
        for phase, end in followers[state]:
            polarity = 1 - 2 * phase
            error[(phase, end)] = followers[state][(phase, end)] - transistors[(phase, end)] - polarity * CHECK_PART_V
        for phase in PHASES:
            worst[phase] = max(worst[phase], abs(error[(phase, "p")]), abs(error[(phase, "n")]))
        step = max(abs(error[(1, end)] - error[(0, end)]) for end in ("p", "n"))
        worst_step = max(worst_step, step)
        print(f"swap_step_error_{state}_uv = {1e6 * step:.4g}")
    print(f"swap_offset_error_phase0_uv = {1e6 * worst[0]:.4g}")
    print(f"swap_offset_error_phase1_uv = {1e6 * worst[1]:.4g}")
    print(f"swap_step_error_uv = {1e6 * worst_step:.4g}")
    if worst_step > CHECK_TOLERANCE_V:
        raise FitError(f"with a part's {1e3 * CHECK_PART_V:g} mV offset added, the model's follower moves from phase 0 "
                       f"to phase 1 {1e6 * worst_step:.4g} uV otherwise than the transistors', over the "
                       f"{1e6 * CHECK_TOLERANCE_V:g} uV allowed")


if __name__ == "__main__":
    try:
        main()
    except (FitError, bauxite_measure.MeasureError, OSError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
