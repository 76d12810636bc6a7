"""Tests of the top-plate parasitic decks, run by ngspice on stand-in cells with known capacitors."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract  # noqa: E402
from frames import MeasureError, log_values  # noqa: E402

# Stand-ins for the kit's cells and the blocks. Each side of the core has 10 or 11 fF to vss
# and 1 fF to the other plate, cmgen 2 fF and 0.5 fF. The array's bits, its one unit on vref
# and a bit's bottom-plate wire are not parasitic, while 1 fF more to vref, 4 fF to vss and
# 0.5 fF to the b8 input are, so the array counts 5.5 fF.
KIT = """
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Rout X VGND 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1
C1 c0 c1 {2.66f * mult}
.ends
"""
CORE = """
.subckt core inp inn topp topn track clkc outp outn vdd vss
Cp topp vss 10f
Cn topn vss 11f
Cplates topp topn 1f
.ends
"""
CMGEN = """
.subckt cmgen vrefcm vcm calsw topp topn vdd vss
Cp topp vss 2f
Cn topn vss 2f
Cplates topp topn 0.5f
.ends
"""
BITS = "".join(f"Cbit{bit} top bp{bit} {2.66 * 2 ** bit}f\nRpull{bit} bp{bit} vref 1k\n"
               f"Cwire{bit} top bp{bit} {0.3 * 2 ** bit}f\n" for bit in range(9))
CDAC = f"""
.subckt cdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vddd vss
{BITS}Cunit top vref 2.66f
Cref top vref 1f
Cground top vss 4f
Cinput top b8 0.5f
.ends
"""


def run(tmp_path, deck, cells, names):
    """The deck with the stand-ins in place of its own .include lines, as signoff supplies cells."""
    with open(os.path.join(ROOT, deck)) as stream:
        title, body = stream.read().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    path = tmp_path / "plate.sp"
    path.write_text(f"{title}\n.param vdd=1.8 vref=0.8\n{KIT}{cells}\n{body}\n")
    log = tmp_path / "plate.log"
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, stdout=stream, stderr=subprocess.STDOUT)
    extract.failed(str(log))
    return log_values(str(log), names)


def test_core_bench_counts_what_stays_put(tmp_path):
    values = run(tmp_path, "bench/core/plate_load.sp", CORE + CMGEN + CDAC,
                 ["core_ff", "cmgen_ff", "cdac_ff", "plate_ff"])
    assert values["core_ff"] == pytest.approx(12, abs=0.01)
    assert values["cmgen_ff"] == pytest.approx(3, abs=0.01)
    assert values["cdac_ff"] == pytest.approx(5.5, abs=0.01)
    assert values["plate_ff"] == pytest.approx(20.5, abs=0.02)


def test_model_deck_keeps_the_sides_apart(tmp_path):
    values = run(tmp_path, "model/plate.sp", CORE + CMGEN + CDAC, ["plate_p_ff", "plate_n_ff"])
    assert values["plate_p_ff"] == pytest.approx(20.5, abs=0.02)
    assert values["plate_n_ff"] == pytest.approx(21.5, abs=0.02)


def test_missing_array_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, "bench/core/plate_load.sp", CORE + CMGEN, ["cdac_ff"])
