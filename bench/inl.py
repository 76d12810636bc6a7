#!/usr/bin/env python3
"""INL and DNL of the model from its code density, with the comparator and arrays of one mismatch sample."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import extract  # noqa: E402
from frames import MeasureError  # noqa: E402

# typical figures of the model bench for the parameters that the threshold deck does not set
TYPICAL = {"tau_ns": 1.02, "aperture_ns": 0.50, "plate_p_ff": 28.1, "plate_n_ff": 28.1}


def histogram(codes):
    counts = {}
    for code in codes:
        counts[code] = counts.get(code, 0) + 1
    return counts


def linearity(codes):
    """Worst DNL and INL in LSB, from a staircase that covers every code evenly. The two end
    codes hold the overrange and are left out, and the average width of the others is the LSB,
    so the INL is taken against the line through the end points."""
    counts = histogram(codes)
    if len(counts) < 3:
        raise MeasureError(f"the staircase reached only {len(counts)} codes")
    first, last = min(counts) + 1, max(counts) - 1
    inner = [counts.get(code, 0) for code in range(first, last + 1)]
    average = sum(inner) / len(inner)
    if average < 4:
        raise MeasureError(f"only {average:.1f} conversions a code")
    dnl = [count / average - 1 for count in inner]
    inl, edge = [], 0.0
    for width in dnl:
        inl.append(edge)
        edge += width
    return max(dnl, key=abs), max(inl, key=abs), sum(1 for count in inner if count == 0)


def read_codes(lines):
    codes = []
    for line in lines:
        words = line.split()
        if words and words[0] == "cal":
            continue
        if len(words) == 1:
            try:
                codes.append(int(words[0]))
            except ValueError:
                raise MeasureError(f"not a code: {line.strip()}") from None
    if not codes:
        raise MeasureError("the model printed no code")
    return codes


def msb_excess_lsb(values, side="p"):
    """The MSB against the rest of its side plus one unit, in units: the DNL at mid-code."""
    rest = sum(values[f"{side}{bit}_ff"] for bit in range(8))
    unit = (values[f"{side}8_ff"] + rest + values[f"{side}d_ff"]) / 512
    return (values[f"{side}8_ff"] - rest) / unit - 1


def main():
    try:
        folder, header, netlist = extract.environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        values = dict(TYPICAL)
        # one deck for the comparator and both arrays, so they share the sample's draw
        values.update(extract.run_deck("thresholds.sp", folder, header, netlist,
                                       extract.THRESHOLDS + extract.CAPACITORS))
        # The INL is a static figure. With the comparator's 0.23 LSB of noise a staircase would
        # need hundreds of conversions a code to average it out, so the noise is left out here.
        values["noise_mv"] = 0.0
        extract.check(values)
        spread = extract.spread_lsb(values, values["plate_p_ff"], values["plate_n_ff"])
        lines = extract.run_model(folder, "density_tb", extract.parameter_list(values, seed),
                                  [f"step={1.6 / 1024 / 16}"], "density")
        dnl, inl, missing = linearity(read_codes(lines))
    except (MeasureError, ValueError, OSError) as error:
        print(f"Error: inl.py: {error}", file=sys.stderr)
        return 1
    for name in extract.THRESHOLDS:
        print(f"{name} = {values[name]:.6g}")
    print(f"spread_lsb = {spread:.6g}")
    print(f"msb_excess_p_lsb = {msb_excess_lsb(values, 'p'):.6g}")
    print(f"msb_excess_n_lsb = {msb_excess_lsb(values, 'n'):.6g}")
    print(f"dnl_worst_lsb = {dnl:.6g}")
    print(f"missing_codes = {missing}")
    print(f"inl_lsb = {abs(inl):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
