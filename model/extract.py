"""Block simulations that give the model its parameters, and the model's own runs."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from frames import MeasureError, log_values  # noqa: E402

BITS = range(8, -1, -1)
CAPACITORS = [f"{side}{bit}_ff" for side in "pn" for bit in BITS] + ["pd_ff", "nd_ff"]

# plate common modes of the threshold deck, in mV, and the names it prints
COMMON_MODES = [500, 300, 200, 100]
THRESHOLDS = [f"threshold_{mode}_mv" for mode in COMMON_MODES]

# plates' common mode at the sampling edge and the reference, as in every bench
SAMPLED_COMMON = 0.5
REFERENCE = 0.8
LSB_MV = 1e3 * 2 * REFERENCE / 1024

# comparator noise, an estimate from .noise (bench/blocks/comparator_noise.sp): the largest
# of the four corners, 0.36 mV at ff_hot, since ngspice's transient has no device noise
NOISE_MV = 0.36


def run_deck(deck, folder, header, netlist, names):
    """Runs a deck of model/ with the kit and cells of this run inserted after its title line."""
    with open(os.path.join(ROOT, "model", deck)) as stream:
        title, body = stream.read().split("\n", 1)
    name = os.path.splitext(deck)[0]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    failed(log)
    return log_values(log, names)


def failed(log):
    """ngspice reports a failed measure or a bad expression in its log and goes on, so any
    error line voids the run."""
    with open(log, errors="replace") as stream:
        for line in stream:
            if line.lower().startswith("error") or "failed!" in line:
                raise MeasureError(f"{log}: {line.strip()}")


def block_parameters(folder, header, netlist):
    """Time constant, sampling instant, top-plate parasitic, thresholds and capacitors."""
    values = {}
    values.update(run_deck("sampling.sp", folder, header, netlist, ["tau_ns", "aperture_ns"]))
    values.update(run_deck("plate.sp", folder, header, netlist, ["plate_p_ff", "plate_n_ff"]))
    values.update(run_deck("thresholds.sp", folder, header, netlist, THRESHOLDS + CAPACITORS))
    check(values)
    values["offset_mv"] = values["threshold_500_mv"]
    values["noise_mv"] = NOISE_MV
    return values


def check(values):
    """Rejects figures that no working circuit gives, so that a broken run never feeds the model."""
    if not 0.05 < values["tau_ns"] < 10:
        raise MeasureError(f"time constant of {values['tau_ns']} ns")
    if not -5 < values["aperture_ns"] < 5:
        raise MeasureError(f"sampling instant {values['aperture_ns']} ns from the clock edge")
    for side in "pn":
        if not 0 < values[f"plate_{side}_ff"] < 500:
            raise MeasureError(f"top-plate parasitic of {values[f'plate_{side}_ff']} fF")
        for bit in BITS:
            unit = values[f"{side}{bit}_ff"] / 2 ** bit
            if not 1 < unit < 5:
                raise MeasureError(f"capacitor {side}{bit} of {values[f'{side}{bit}_ff']} fF")
    check_thresholds(values)


def check_thresholds(values):
    """The deck's bisection spans +/-40 mV, so a threshold outside it, or one that is not a
    number, comes from a broken run."""
    for name in THRESHOLDS:
        if name not in values:
            raise MeasureError(f"no {name}")
        if not -40 < values[name] < 40:
            raise MeasureError(f"{name} of {values[name]} mV")


def decision_common_modes(values, parasitic_p_ff, parasitic_n_ff):
    """The plates' common mode at each of the ten decisions. Before decision k + 1,
    monotonic switching has pulled one bit of one side down at each of k steps, which lowers
    the common mode by half that bit's share of its side. The two sides' shares are averaged."""
    totals = {}
    for side, parasitic in (("p", parasitic_p_ff), ("n", parasitic_n_ff)):
        totals[side] = sum(values[f"{side}{bit}_ff"] for bit in BITS) + values[f"{side}d_ff"] + parasitic
    level = SAMPLED_COMMON
    levels = [level]
    for bit in BITS:
        share = (values[f"p{bit}_ff"] / totals["p"] + values[f"n{bit}_ff"] / totals["n"]) / 2
        level -= REFERENCE / 2 * share
        levels.append(level)
    return levels


def threshold_at(level, values):
    """The threshold in mV at a plate common mode in volts, linear between the deck's common
    modes and held beyond the ends, as the model takes it."""
    points = [(mode * 1e-3, values[name]) for mode, name in zip(COMMON_MODES, THRESHOLDS)]
    if level >= points[0][0]:
        return points[0][1]
    for (upper, above), (lower, below) in zip(points, points[1:]):
        if level >= lower:
            return below + (above - below) * (level - lower) / (upper - lower)
    return points[-1][1]


def decision_thresholds(values, parasitic_p_ff, parasitic_n_ff):
    """The threshold in mV that each of the ten decisions sees."""
    check_thresholds(values)
    levels = decision_common_modes(values, parasitic_p_ff, parasitic_n_ff)
    return [threshold_at(level, values) for level in levels]


def spread_lsb(values, parasitic_p_ff, parasitic_n_ff):
    """Largest less smallest threshold over the ten decisions, in LSB."""
    thresholds = decision_thresholds(values, parasitic_p_ff, parasitic_n_ff)
    return (max(thresholds) - min(thresholds)) / LSB_MV


def ratio_error_lsb(values):
    """The binary capacitor farthest from its weight, in units of its side's average unit."""
    worst = 0.0
    for side in "pn":
        total = sum(values[f"{side}{bit}_ff"] for bit in BITS) + values[f"{side}d_ff"]
        unit = total / 512
        for bit in BITS:
            worst = max(worst, abs(values[f"{side}{bit}_ff"] / unit - 2 ** bit))
    return worst


def parameter_list(values, seed=1):
    """The model's parameter overrides, as the text of a macro for its testbenches."""
    pairs = [("TAU_NS", values["tau_ns"]), ("APERTURE_NS", values["aperture_ns"]),
             ("PARASITIC_P_FF", values["plate_p_ff"]), ("PARASITIC_N_FF", values["plate_n_ff"]),
             ("OFFSET_MV", values["threshold_500_mv"]),
             ("SHIFT_300_MV", values["threshold_300_mv"] - values["threshold_500_mv"]),
             ("SHIFT_200_MV", values["threshold_200_mv"] - values["threshold_500_mv"]),
             ("SHIFT_100_MV", values["threshold_100_mv"] - values["threshold_500_mv"]),
             ("NOISE_MV", values["noise_mv"])]
    for side in "pn":
        pairs += [(f"{side.upper()}{bit}_FF", values[f"{side}{bit}_ff"]) for bit in BITS]
        pairs.append((f"{side.upper()}D_FF", values[f"{side}d_ff"]))
    text = ", ".join(f".{name}({value:.9g})" for name, value in pairs)
    return f"`define MODEL_PARAMETERS {text}, .SEED({seed})\n"


def run_model(folder, top, parameters, plusargs, name):
    """Compiles a testbench of model/ with Icarus and runs it, returning its output lines."""
    include = os.path.join(folder, f"{name}_parameters.svh")
    with open(include, "w") as stream:
        stream.write(parameters)
    binary = os.path.join(folder, f"{name}.vvp")
    sources = [include, os.path.join(ROOT, "model", f"{top}.sv"), os.path.join(ROOT, "model", "clocks.sv"),
               os.path.join(ROOT, "model", "channel_model.sv"), os.path.join(ROOT, "rtl", "sequencer.sv")]
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                                  stdout=stream, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed on {top}, see {log}")
        ran = subprocess.run(["vvp", "-n", binary] + [f"+{arg}" for arg in plusargs],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stream.write(ran.stdout)
    if ran.returncode != 0 or "$finish" not in ran.stdout:
        raise MeasureError(f"the model's {top} did not finish, see {log}")
    return ran.stdout.splitlines()


def conversions(lines):
    """The model's conversions, as (kind, code) in order, and its last flag."""
    found, flag = [], None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("cal", "i", "q"):
            found.append((words[0], int(words[1])))
        elif len(words) == 2 and words[0] == "flag":
            flag = int(words[1])
    if not found:
        raise MeasureError("the model printed no conversion")
    return found, flag


def environment():
    """The run's folder, kit header and netlist, as signoff gives them to a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run this through signoff") from None


def without_includes(text, names):
    """The text of a deck file with its .include lines of the given files left out."""
    pattern = re.compile(r"(?im)^\.include\s+\S*?(" + "|".join(re.escape(name) for name in names) + r")\s*$")
    return pattern.sub("", text)
