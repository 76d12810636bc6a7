#!/usr/bin/env python3
"""Junction bias and rail excursions of the extracted core, from one run of bench/core/stress.sp."""

import argparse
import json
import os
import sys
from pathlib import Path

CELL = "core"
LIMIT_MV = 400.0
KINDS = {
    "nmos": "n+ source or drain against its p bulk",
    "pmos": "p+ source or drain against its n-well",
    "nwell": "n-well against the substrate (vss)",
    "diode": "diode of the extracted netlist",
}
RESULT = "junctions.json"


class StressError(Exception):
    pass


# ngspice ASCII rawfile

def read_raw(path):
    """Node voltages of a transient plot by lower-case node name, with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: missing")
    text = path.read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise StressError(f"{path}: no Values section (not an ASCII rawfile)")
    lines = head.split("\n")
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count in the header")
    if fields.get("Flags") != "real":
        raise StressError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    if start is None:
        raise StressError(f"{path}: no Variables section")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise StressError(f"{path}: unreadable variable line {line!r}")
        name = words[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if not names or names[0] != "time":
        raise StressError(f"{path}: the first variable is not time")

    words = body.split()
    if len(words) != points * (count + 1):
        raise StressError(f"{path}: {len(words)} values where {points} points of {count} variables need {points * (count + 1)}")
    columns = {name: [] for name in names}
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise StressError(f"{path}: point {point} is numbered {row[0]}")
            for name, value in zip(names, row[1:]):
                columns[name].append(float(value))
    except ValueError as error:
        raise StressError(f"{path}: unreadable value ({error})")
    if points < 2:
        raise StressError(f"{path}: {points} points")
    return columns


# extracted netlist and the deck's instance of it

def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_core(cells_text, deck_text, cell=CELL):
    """Devices of the cell's subcircuit with their nets named as in the simulation, and the
    simulation names of its vdd and vss ports."""
    lines = logical_lines(cells_text)
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise StressError(f"{len(start)} subcircuits named {cell} in the cells")
    ports = [word.lower() for word in lines[start[0]].split()[2:]]
    for rail in ("vdd", "vss"):
        if rail not in ports:
            raise StressError(f"{cell} has no {rail} port")

    instances = [line.split() for line in logical_lines(deck_text) if line[0] in "xX"]
    instances = [words for words in instances if len(words) > len(ports) + 1 and words[len(ports) + 1].lower() == cell]
    if len(instances) != 1:
        raise StressError(f"{len(instances)} instances of {cell} in the deck")
    instance = instances[0][0].lower()
    outside = dict(zip(ports, (word.lower() for word in instances[0][1:len(ports) + 1])))

    def net(name):
        name = name.lower()
        return outside.get(name, f"{instance}.{name}")

    devices = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        first = words[0].lower()
        if first == ".ends":
            break
        if first[0] in "cr":
            continue
        if first[0] == "d":
            devices.append({"name": words[0], "kind": "diode", "model": words[3],
                            "nets": {"anode": net(words[1]), "cathode": net(words[2])}})
            continue
        if first[0] != "x":
            raise StressError(f"unknown device in {cell}: {line}")
        model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
        if model is None:
            raise StressError(f"no kit model in {cell}: {line}")
        nets = [net(word) for word in words[1:words.index(model)]]
        kind = model.lower()[len("sky130_fd_pr__"):]
        if kind.startswith(("nfet", "pfet")):
            if len(nets) != 4:
                raise StressError(f"{words[0]} has {len(nets)} terminals, expected drain, gate, source and bulk")
            devices.append({"name": words[0], "kind": "nmos" if kind.startswith("nfet") else "pmos",
                            "model": model, "nets": dict(zip(("drain", "gate", "source", "bulk"), nets))})
        elif kind.startswith("diode"):
            devices.append({"name": words[0], "kind": "diode", "model": model,
                            "nets": {"anode": nets[0], "cathode": nets[1]}})
        elif kind.startswith(("cap_mim", "res_")):
            devices.append({"name": words[0], "kind": "passive", "model": model,
                            "nets": dict(enumerate(nets))})
        else:
            raise StressError(f"no junction rule for {model} ({words[0]})")
    else:
        raise StressError(f"{cell} has no .ends")
    return devices, net("vdd"), net("vss")


# junctions and rails

def junctions(devices, vss):
    """(kind, where, p side, n side): forward bias is V(p side) - V(n side)."""
    found = []
    wells = {}
    for device in devices:
        nets, name = device["nets"], device["name"]
        if device["kind"] in ("nmos", "pmos"):
            for terminal in ("source", "drain"):
                where = f"{name} {terminal} {nets[terminal]} in bulk {nets['bulk']}"
                if device["kind"] == "nmos":
                    found.append(("nmos", where, nets["bulk"], nets[terminal]))
                else:
                    found.append(("pmos", where, nets[terminal], nets["bulk"]))
            if device["kind"] == "pmos":
                wells.setdefault(nets["bulk"], name)
        elif device["kind"] == "diode":
            found.append(("diode", f"{name} {device['model']}", nets["anode"], nets["cathode"]))
    for well in sorted(wells):
        found.append(("nwell", f"n-well {well}", vss, well))
    return [entry for entry in found if entry[2] != entry[3]]


def voltage(columns, node):
    if node == "0":
        return [0.0] * len(columns["time"])
    if node not in columns:
        raise StressError(f"node {node} was not saved by the deck")
    return columns[node]


def peak(columns, high, low):
    """Largest V(high) - V(low) in mV and its time in ns."""
    first, second = voltage(columns, high), voltage(columns, low)
    best = max(range(len(first)), key=lambda index: first[index] - second[index])
    return (first[best] - second[best]) * 1e3, columns["time"][best] * 1e9


def analyse(devices, vdd, vss, columns):
    kinds = {}
    for kind, where, high, low in junctions(devices, vss):
        value, time = peak(columns, high, low)
        if kind not in kinds or value > kinds[kind]["mv"]:
            kinds[kind] = {"mv": value, "where": where, "time_ns": time}

    nodes = sorted({net for device in devices for net in device["nets"].values()} - {vdd, vss, "0"})
    rails = {}
    for name, high, low in (("above_vdd", None, vdd), ("below_vss", vss, None)):
        for node in nodes:
            value, time = peak(columns, high or node, low or node)
            if name not in rails or value > rails[name]["mv"]:
                rails[name] = {"mv": value, "where": node, "time_ns": time}
    if not nodes:
        raise StressError("no nodes besides the rails")
    return kinds, rails


def report(result):
    lines = []
    for kind, text in KINDS.items():
        entry = result["kinds"].get(kind)
        if entry is None:
            lines.append(f"{kind}: none in the extracted netlist ({text})")
            continue
        lines.append(f"{kind}_forward_mv = {entry['mv']:.1f}")
        lines.append(f"  worst {text}: {entry['where']} at {entry['time_ns']:.2f} ns")
    lines.append(f"forward_mv = {max(entry['mv'] for entry in result['kinds'].values()):.1f}")
    for name, text in (("above_vdd", "above vdd"), ("below_vss", "below vss")):
        entry = result["rails"][name]
        lines.append(f"{name}_mv = {entry['mv']:.1f}")
        lines.append(f"  highest {text}: {entry['where']} at {entry['time_ns']:.2f} ns")
    return "\n".join(lines)


def run(folder, corner, vin):
    folder = Path(folder)
    for name in ("cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise StressError(f"{folder / name}: missing")
    devices, vdd, vss = read_core((folder / "cells.spice").read_text(), (folder / "run.sp").read_text())
    kinds, rails = analyse(devices, vdd, vss, read_raw(folder / "stress.raw"))
    if not any(kind in kinds for kind in ("nmos", "pmos")):
        raise StressError("no MOSFET junction in the extracted netlist")
    result = {"corner": corner, "vin": vin, "kinds": kinds, "rails": rails}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result


# all runs of one `signoff sim`

def summary(folder, expect):
    paths = sorted(Path(folder).rglob(RESULT))
    if len(paths) != expect:
        raise StressError(f"{len(paths)} runs under {folder}, expected {expect}")
    results = []
    for path in paths:
        try:
            result = json.loads(path.read_text())
            results.append(result)
            for kind in ("nmos", "pmos", "nwell"):
                float(result["kinds"][kind]["mv"])
            for name in ("above_vdd", "below_vss"):
                float(result["rails"][name]["mv"])
        except (ValueError, KeyError, TypeError) as error:
            raise StressError(f"{path}: unreadable ({error!r})")

    header = ["corner", "inputs (V)", "nmos (mV)", "pmos (mV)", "n-well (mV)", "above vdd (mV)", "below vss (mV)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for result in results:
        cells = [result["corner"], str(result["vin"])]
        cells += [f"{result['kinds'][kind]['mv']:.0f}" for kind in ("nmos", "pmos", "nwell")]
        cells += [f"{result['rails'][name]['mv']:.0f}" for name in ("above_vdd", "below_vss")]
        lines.append("| " + " | ".join(cells) + " |")

    failed = []
    lines.append("")
    for kind, text in KINDS.items():
        present = [result for result in results if kind in result["kinds"]]
        if not present:
            lines.append(f"{text}: none in the extracted netlist")
            continue
        worst = max(present, key=lambda result: result["kinds"][kind]["mv"])
        entry = worst["kinds"][kind]
        lines.append(f"worst {text}: {entry['mv']:.0f} mV forward, {entry['where']}, "
                     f"{worst['corner']}, inputs at {worst['vin']} V, {entry['time_ns']:.2f} ns")
        if entry["mv"] > LIMIT_MV:
            failed.append(f"{text} {entry['mv']:.0f} mV")
    for name, text in (("above_vdd", "above vdd"), ("below_vss", "below vss")):
        worst = max(results, key=lambda result: result["rails"][name]["mv"])
        entry = worst["rails"][name]
        lines.append(f"worst node {text}: {entry['mv']:.0f} mV, {entry['where']}, "
                     f"{worst['corner']}, inputs at {worst['vin']} V, {entry['time_ns']:.2f} ns")
    lines.append(f"FAIL: forward bias over {LIMIT_MV:.0f} mV: " + ", ".join(failed) if failed
                 else f"PASS: no junction over {LIMIT_MV:.0f} mV forward")
    return "\n".join(lines), not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="a run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--summary", metavar="FOLDER", help="every run under FOLDER")
    parser.add_argument("--expect", type=int, default=0, help="number of runs that --summary must find")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            text, passed = summary(args.summary, args.expect)
            print(text)
            return 0 if passed else 1
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise StressError("no run folder: give one or set SIGNOFF_DIR")
        result = run(folder, os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_VIN", "?"))
        print(report(result))
        return 0
    except StressError as error:
        print(f"junctions.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
