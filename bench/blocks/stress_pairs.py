#!/usr/bin/env python3
"""Rewrites the generated parts of bootswitch_track.sp: the saved nets, and the gate-source,
gate-drain and drain-source voltage of every device (plate to plate for a capacitor) in every
switch of the deck, from design/bootswitch.spice. Bulk junctions are left out, since reverse
bias beyond vdd is allowed there."""

import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "design" / "bootswitch.spice"
DECK = ROOT / "bench" / "blocks" / "bootswitch_track.sp"
INSTANCES = {
    "xdut": {"in": "in", "out": "out"},
    "xother": {"in": "inn", "out": "outn"},
    "xhigh": {"in": "inh", "out": "outh", "track": "trackf"},
    "xlow": {"in": "inl", "out": "outl", "track": "trackf"},
}
SHARED = {"track": "track", "vdd": "vdd", "vss": "0"}
TERMINALS = {"cap_mim_m3_1": 2}
MOS_TERMINALS = 3


def devices(text):
    """Nets of each device line: drain, gate and source of a MOSFET, both plates of a capacitor."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        count = next((terminals for name, terminals in TERMINALS.items() if model.endswith(name)), MOS_TERMINALS)
        found.append(words[1:1 + count])
    return found


def probe(instance, net):
    name = INSTANCES[instance].get(net) or SHARED.get(net) or f"{instance}.{net}"
    return "0" if name == "0" else f"v({name})"


def generated(text):
    pairs, nets = [], []
    for instance in INSTANCES:
        for terminals in devices(text):
            probes = [probe(instance, net) for net in terminals]
            nets += [name for name in probes if name != "0"]
            pairs += [pair for pair in itertools.combinations(dict.fromkeys(probes), 2)]
    pairs = list(dict.fromkeys(tuple(sorted(pair, key=lambda name: name == "0")) for pair in pairs))
    save = ".save " + " ".join(dict.fromkeys(["v(in)", "v(inn)", "v(out)", "v(outn)", "v(inh)", "v(inl)"] + sorted(dict.fromkeys(nets))))
    lines = ["let worst = 0 * v(vdd)"]
    for first, second in pairs:
        lines += [f"let span = abs({first} - {second})", "let worst = (span gt worst) * span + (span le worst) * worst"]
    return {"save": save, "pairs": "\n".join(lines)}


def main():
    text = DECK.read_text()
    for name, body in generated(CELL.read_text()).items():
        begin, end = f"* generated {name}, by bench/blocks/stress_pairs.py\n", f"* end of generated {name}\n"
        if begin not in text or end not in text:
            print(f"stress_pairs.py: {DECK.name} has no generated {name} part", file=sys.stderr)
            return 1
        head, rest = text.split(begin, 1)
        text = head + begin + body + "\n" + end + rest.split(end, 1)[1]
    DECK.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
