#!/usr/bin/env python3
"""Leaf netlists with estimated wire loads."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = re.compile(r"^(0|gnd|vss\w*|vdd\w*)$", re.I)
PARAMETERS = {"vdd", "vddq", "res_scale", "cap_scale", "wire_scale"}
CLOCK = re.compile(r"(^|_)(clk|ck|ph)", re.I)

# ports that carry a clock without saying so in their name
CLOCK_PORTS = {"pi": {"out"}, "clkbuf_trim": {"out"}}

# Nets that run past several loads carry one local wire load for each. The leg gates of the POD driver
# pass every leg of their binary group, and dleg passes all fifteen legs' group gates.
LOCAL_LOADS = {"pod_predriver": {"dleg": 15, **{f"{kind}[{bit}]": 2 ** bit for kind in ("pu_b", "pd") for bit in range(4)}}}


def run_xschem(cell, folder):
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
               "--tcl", "set lvs_netlist 1; set undo_type memory", "-o", str(folder), str(ROOT / f"xschem/{cell}.sch")]
    done = subprocess.run(command, capture_output=True, text=True)
    raw = folder / f"{cell}.spice"
    if done.returncode != 0 or not raw.exists():
        sys.exit(f"netlist: xschem failed on {cell} (exit {done.returncode}): {done.stderr.strip()[:400]}")
    text = raw.read_text()
    if "IS MISSING" in text or "IS MISSING" in done.stderr:
        sys.exit(f"netlist: {cell} uses a symbol that xschem can't find")
    return text


def device_nodes(words):
    """The nodes of one element line."""
    name = words[0].upper()
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
    if name[0] == "N":
        return plain[:4]
    if name[0] in "RC":
        return plain[:2]
    if name[0] == "X":
        return plain[:-1]
    sys.exit(f"netlist: no rule for the element {words[0]}")


def parameter_nodes(lines, names):
    """Two-terminal elements whose second node is named like a parameter.

    The first floating {vddq} net showed up on such a line, although its cause proved to be the long call that
    long_instances finds. The check stays as a precaution, since ngspice reads a value from that place."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0].upper() in "RCL" and words[2].lower() in names:
            found.append(words[0])
    return found


def long_instances(lines, names, longest=300):
    """Subcircuit calls longer than ngspice reads safely that name a net like a parameter.

    On a call of about 400 characters or more, ngspice turns such a net into an expression, a floating {NAME}."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "X" and len(line) > longest and names & {word.lower() for word in words}:
            found.append(words[0])
    return found


def with_wire_loads(cell, text):
    lines = text.replace("\n+", " ").split("\n")
    if clashes := parameter_nodes(lines, PARAMETERS):
        sys.exit(f"netlist: {cell} has {', '.join(clashes)} with a parameter's name as second node; swap its nodes")
    head = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if head is None:
        sys.exit(f"netlist: {cell} has no .subckt line (is lvs_netlist set?)")
    ports = head.split()[2:]
    info = " ".join(re.findall(r"(?m)^\*(?:\.PININFO|\+)(.*)$", text))
    directions = {}
    for name, direction in re.findall(r"(\S+):([IOB])", info):
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bus:
            high, low = int(bus[2]), int(bus[3])
            step = -1 if high >= low else 1
            directions |= {f"{bus[1]}[{bit}]": direction for bit in range(high, low + step, step)}
        else:
            directions[name] = direction
    nets = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() in "NRCX" and not line.startswith("*"):
            nets += device_nodes(words)
    loaded = [net for net in dict.fromkeys(nets)
              if not SUPPLIES.match(net) and not (net in ports and directions.get(net) == "I")]
    if missing := [port for port in ports if port not in nets]:
        sys.exit(f"netlist: {cell} leaves the ports {missing} unconnected")
    cards = []
    for index, net in enumerate(loaded):
        clock = CLOCK.search(net) or net in CLOCK_PORTS.get(cell, ())
        value = "1f" if clock else f"{0.15 * LOCAL_LOADS.get(cell, {}).get(net, 1):.4g}f"
        cards.append(f"Cw{index} {net} 0 {{cap_scale * wire_scale * {value} }}")
    body = [line for line in lines if line and not line.startswith("**")]
    end = max(i for i, line in enumerate(body) if line.lower().startswith(".ends"))
    header = [f"* {cell}: netlisted from xschem/{cell}.sch by tools/netlist.py, with wire loads; do not edit"]
    return "\n".join(header + body[:end] + ["* wire loads"] + cards + body[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build/netlist"))
    args = parser.parse_args()
    out = Path(args.out)
    (out / "raw").mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        text = with_wire_loads(cell, run_xschem(cell, out / "raw"))
        (out / f"{cell}.spice").write_text(text)
        print(f"netlist: {cell} ({text.count(chr(10) + 'N')} transistors)")


if __name__ == "__main__":
    main()
