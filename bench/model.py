#!/usr/bin/env python3
"""Model against transistors on the tone's amplitude, at the run's corner."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import extract  # noqa: E402
from frames import MeasureError, amplitude_error_pct, conversions, read_table  # noqa: E402

LSB = 1.6 / 1024
TONE = 0.4


def pair_deck(header, netlist):
    """One pair of the tone benches' tone on the channel, with this run's kit and cells."""
    def read(name):
        with open(os.path.join(ROOT, name)) as stream:
            return stream.read()

    # the core comes from the netlist of the run (extracted), not from its schematic
    channel = extract.without_includes(read("design/channel.spice"), ["core.spice"])
    channel = channel.replace("$ROOT", ROOT)
    stimulus = extract.without_includes(read("bench/stimulus.spice"), ["channel.spice"])
    return "\n".join([
        "tsusyncsampler model: one I/Q pair of the 24 MHz tone on transistors",
        f".include {header}",
        f".include {netlist}",
        channel,
        stimulus,
        ".param ftone = 24e6",
        ".param theta = 30",
        read("bench/tone_source.spice"),
        ".tran 0.5n {tburst + 39.5*tclk} 0 {tstepmax}",
        read("bench/record.spice"),
        ".end",
    ])


def transistor_pair(folder, header, netlist, supply):
    path = os.path.join(folder, "pair.sp")
    with open(path, "w") as stream:
        stream.write(pair_deck(header, netlist))
    log = os.path.join(folder, "pair.log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on the transistor pair (exit {result.returncode}), see {log}")
    extract.failed(log)
    found = conversions(read_table(os.path.join(folder, "frames.txt")), supply)
    kinds = [entry["kind"] for entry in found]
    if kinds[:3] != ["cal", "i", "q"]:
        raise MeasureError(f"the transistor pair gave conversions {' '.join(kinds) or 'none'}, not cal i q")
    return found[1]["code"], found[2]["code"]


def model_pair(folder, values):
    lines = extract.run_model(folder, "tone_tb", extract.parameter_list(values), ["pairs=1"], "tone")
    found, _ = extract.conversions(lines)
    kinds = [kind for kind, _ in found]
    if kinds[:3] != ["cal", "i", "q"]:
        raise MeasureError(f"the model gave conversions {' '.join(kinds)}, not cal i q")
    return found[1][1], found[2][1]


def agreement_pct(model_codes, transistor_codes):
    """Model amplitude less transistor amplitude, in % of the tone's 0.4 V."""
    return 100 * LSB * (math.hypot(*model_codes) - math.hypot(*transistor_codes)) / TONE


def main():
    try:
        folder, header, netlist = extract.environment()
        supply = float(os.environ["SIGNOFF_VDD"])
        values = extract.block_parameters(folder, header, netlist)
        model_i, model_q = model_pair(folder, values)
        transistor_i, transistor_q = transistor_pair(folder, header, netlist, supply)
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"Error: model.py: {error}", file=sys.stderr)
        return 1

    figures = [
        ("tau_ns", values["tau_ns"]),
        ("aperture_ns", values["aperture_ns"]),
        ("cp_p_ff", values["plate_p_ff"]),
        ("cp_n_ff", values["plate_n_ff"]),
        ("offset_mv", values["offset_mv"]),
    ] + [(name, values[name]) for name in extract.THRESHOLDS] + [
        ("spread_lsb", extract.spread_lsb(values, values["plate_p_ff"], values["plate_n_ff"])),
        ("noise_estimate_mv", values["noise_mv"]),
        ("ratio_err_lsb", extract.ratio_error_lsb(values)),
    ] + [(name, values[name]) for name in extract.CAPACITORS] + [
        ("model_i_lsb", model_i),
        ("model_q_lsb", model_q),
        ("transistor_i_lsb", transistor_i),
        ("transistor_q_lsb", transistor_q),
        ("model_amp_err_pct", amplitude_error_pct(model_i, model_q, LSB, TONE)),
        ("transistor_amp_err_pct", amplitude_error_pct(transistor_i, transistor_q, LSB, TONE)),
        ("agree_pct", agreement_pct((model_i, model_q), (transistor_i, transistor_q))),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
