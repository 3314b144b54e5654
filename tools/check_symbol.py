#!/usr/bin/env python3
"""Check the xschem symbol of bauxite_span against the .subckt line of its netlist."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "bauxite_span"
NETLIST = ROOT / "analog" / f"{CELL}.spice"
SCHEMATIC = ROOT / "tests" / "cases" / f"{CELL}_use.sch"
RCFILE = ROOT / "tests" / "cases" / "xschemrc"
OUT = ROOT / "build" / "symbol"
NETLIST_NAME = f"{CELL}_use.spice"


class CheckError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(path):
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == CELL:
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            if not ports:
                raise CheckError(f"the .subckt {CELL} line of {path} has no ports")
            return ports
    raise CheckError(f"{path} has no .subckt {CELL} line")


def run_xschem(netlist):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise CheckError("xschem is not on PATH")
    for path in (SCHEMATIC, RCFILE):
        if not path.is_file():
            raise CheckError(f"missing {path}")

    # Remove the last run's netlist, so a run that writes none cannot pass on it.
    if netlist.exists():
        netlist.unlink()

    # xschem writes ~/.xschem on its first start and reads the user's own rc from there,
    # so it gets a private home under build/.
    home = OUT / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    environment.pop("DISPLAY", None)

    command = [
        xschem, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(RCFILE),
        "-o", str(OUT),
        "--netlist_filename", NETLIST_NAME,
        str(SCHEMATIC),
    ]
    print("running:", " ".join(command))
    try:
        result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise CheckError("xschem did not finish within 120 s")
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise CheckError(f"xschem exited with code {result.returncode}:\n{log}")
    if not netlist.is_file():
        raise CheckError(f"xschem wrote no netlist at {netlist}:\n{log}")


def instance_call(netlist):
    lines = logical_lines(netlist.read_text())
    calls = [line for line in lines if line[:1] in ("x", "X")]
    if len(calls) != 1:
        raise CheckError(f"expected one subcircuit call in {netlist}, found {len(calls)}")
    tokens = calls[0].split()
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    if len(nodes) < 2:
        raise CheckError(f"cannot parse the call line of {netlist}: {calls[0]}")
    return calls[0], nodes[:-1], nodes[-1], lines


def compare(ports, nets, called, lines):
    problems = []
    if called != CELL:
        problems.append(f"the call names subcircuit {called}, not {CELL}")

    print(f"{'position':>8}  {'port':<10}  {'net':<16}  result")
    for position in range(max(len(ports), len(nets))):
        port = ports[position] if position < len(ports) else "-"
        net = nets[position] if position < len(nets) else "-"
        good = port != "-" and net == f"net_{port.lower()}"
        print(f"{position + 1:>8}  {port:<10}  {net:<16}  {'ok' if good else 'MISMATCH'}")
        if good:
            continue
        if port == "-":
            problems.append(f"position {position + 1}: net {net} is beyond the .subckt ports")
        elif net == "-":
            problems.append(f"position {position + 1}: port {port} gets no net")
        else:
            problems.append(f"position {position + 1}: port {port} meets net {net}")

    # The symbol carries no schematic, so the netlist must take the subcircuit from our own file
    # and define no empty one of its own.
    includes = [line.split(None, 1)[1].strip().strip('"') for line in lines
                if line.lower().startswith(".include") and len(line.split()) > 1]
    if not any(Path(target).resolve() == NETLIST.resolve() for target in includes):
        problems.append(f"the netlist does not include {NETLIST.relative_to(ROOT)}")
    else:
        print(f"include: {NETLIST.relative_to(ROOT)}")
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == CELL:
            problems.append(f"the netlist defines its own .subckt {CELL}")
    return problems


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    netlist = OUT / NETLIST_NAME
    try:
        ports = subckt_ports(NETLIST)
        print(f".subckt {CELL}:", " ".join(ports))
        run_xschem(netlist)
        line, nets, called, lines = instance_call(netlist)
        print(f"call in {netlist.relative_to(ROOT)}: {line}")
        problems = compare(ports, nets, called, lines)
    except CheckError as error:
        print(f"symbol check FAILED: {error}")
        return 1
    if problems:
        for problem in problems:
            print(f"mismatch: {problem}")
        print(f"symbol check FAILED: {len(problems)} mismatch(es)")
        return 1
    print(f"symbol check passed: {len(ports)} ports in .subckt order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
