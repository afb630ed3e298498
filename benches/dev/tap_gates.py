#!/usr/bin/env python3
# ==============================================================================
# tap_gates.py : gate width on each tap of dll_core
# ==============================================================================
"""Sum of the gate widths that each tap of dll_core drives, by receiving block,
from the netlists in circuits/. Kit devices only; varactor units and wire loads
are not counted."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
UNITS = {"u": 1.0, "n": 1e-3}


def subcircuits():
    found = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
            ports = [word for word in match.group(2).split() if "=" not in word]
            lines = [line.split("$")[0] for line in match.group(3).splitlines()
                     if line.strip() and not line.startswith("*")]
            found[match.group(1).lower()] = (ports, lines)
    return found


def width(words):
    for word in words:
        if word.lower().startswith("w="):
            value = word[2:]
            return float(value[:-1]) * UNITS[value[-1]] if value[-1] in UNITS else float(value) * 1e6
    raise SystemExit(f"no width in {' '.join(words)}")


def gates(cell, nets, cells, into, path):
    """Add the gate width that cell's devices put on each of its ports."""
    ports, lines = cells[cell]
    local = dict(zip(ports, nets))
    for line in lines:
        words = line.split()
        name = words[0]
        if name[0] not in "Xx":
            continue
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        pins = [word for word in words[1:] if "=" not in word][:-1]
        if model.startswith("sg13_lv_"):
            gate = local.get(pins[1])
            # varactor units take their width from a parameter and load their own stage's node
            if gate is not None and "{" not in line:
                into[gate][path] += width(words)
        elif model in cells:
            gates(model, [local.get(pin) for pin in pins], cells, into, path or name)


def main():
    cells = subcircuits()
    ports, _ = cells["dll_core"]
    taps = [f"tap{k}" for k in range(9)]
    _, lines = cells["dll_core"]
    into = defaultdict(lambda: defaultdict(float))
    for line in lines:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        model = words[-1].lower()
        if model == "delay_line":
            line_ports, _ = cells["delay_line"]
            mapping = dict(zip(line_ports, words[1:-1]))
            for sub in cells["delay_line"][1]:
                sub_words = sub.split()
                nets = [mapping.get(net, net) for net in sub_words[1:-1]]
                gates(sub_words[-1].lower(), nets, cells, into, words[0] + "." + sub_words[0])
        elif model in cells:
            gates(model, words[1:-1], cells, into, words[0])
    for tap in taps:
        total = sum(into[tap].values())
        parts = ", ".join(f"{name} {value:.2f}" for name, value in sorted(into[tap].items()))
        print(f"{tap}: {total:6.2f} um  ({parts})")


if __name__ == "__main__":
    sys.exit(main())
