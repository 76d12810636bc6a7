# tsusyncsampler

tsusyncsampler is the response analyzer with which a mixed-signal SoC tests its own active-RC baseband filters. It samples the filter's 24 MHz test tone with the tone's own clock, once at 0 degrees (I) and once at 90 degrees (Q), so that each sample is a DC level that a slow SAR converter can digitise. The amplitude is sqrt(I^2 + Q^2) and the phase atan2(Q, I). The channel is transistor-level IP on SKY130 (sky130A, 1.8 V devices) and runs from 1.6 to 1.95 V and from -40 to 105 C.

```
 inp --500R-->|bootswitch P|--topp--+--[cdac P: 256..1 units + dummy, lvt pull-ups on vref]
              |            |        |
 inn --500R-->|bootswitch N|--topn--+--[cdac N]
                  ^ track           |  ^ calsw
   clk0,clk90 -->[clkgate]--track   |  [cmgen: res_high_po divider 0.8 -> 0.5 V, cal switches]
                          --calsw   |
                          --clkc -->+--> comparator (lvt PMOS dynamic preamp, StrongARM, SR latch)
                  ^ arm, phase, cal, compen                                   |
 start, rst_n --> sequencer (SystemVerilog, d_cosim) <------------------------+
                  --> code[10:0], valid, q, cal, flag, busy
```

Constant-VGS bootstrapped NMOS switches track the tone for eight periods and open on the eighth rising edge of clk0 (I) or clk90 (Q). A 10-bit top-plate-sampled array of cap_mim_m3_1, about 1.36 pF a side with monotonic switching, converts each sample with a 0.8 V reference, so full scale is +/-0.8 V differential and one LSB is 1.5625 mV. A frame is 20 periods. After reset the sequencer converts the common mode once and subtracts that code from every later one, and a start pulse runs a burst of four I/Q pairs with an instability check (a code that moves by more than 22 LSB from the same code of the previous pair raises `flag`).

## Results

Figures of the whole channel on transistors, with the drawn core simulated from its extracted netlist (capacitance only) and the other blocks from schematic netlists with estimated wire loads. Every figure below comes from the CI run of commit 485a0a1 (`bash .ci/run` on a clean clone, `signoff run` on signoff/tsusyncsampler.toml and signoff/core.toml), with the benches at an ngspice reltol of 3e-4 (see below); the CI run of 2daca76 gave the same figures, and that of fd968d9 the same channel figures. Mismatch rows are ten fixed-seed samples at 1.6 V, ss, -40 and 105 C.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplitude of the 24 MHz tone from I and Q (worst of two pairs) | +/-4 % | +0.92 % | -0.32 % | -0.24 % | +1.84 % |
| Conversion finished after the sampling edge (worst of four) | 500 ns | 437.1 ns | 436.8 ns | 436.9 ns | 437.2 ns |
| Flag on the settled tone, second pair | 0 | 0 | 0 | 0 | 0 |
| Flag on the 24.3 MHz tone, second pair | 1 | 1 | 1 | 1 | 1 |
| Residual code of 0 V after calibration | +/-1 LSB | 0 | 0 | 0 | 0 |
| Raw offset before calibration | none | 0 | 0 | 0 | 0 |
| Average power at 100 kS/s (vdd and vrefcm) | 80 uW | 12.3 uW |  |  |  |
| Core alone: tone held on the plates at an I and a Q edge | +/-2 % | -1.16 % | -1.74 % | -1.74 % | -0.98 % |
| Core alone: decision of one LSB on floating plates | 12 ns | 2.97 ns | 6.81 ns | 4.90 ns | 1.91 ns |
| Core with cmgen and cdac wiring: top-plate parasitic a side | 25 fF | 28.1 fF | 28.9 fF | 29.1 fF | 27.3 fF |

| Mismatch row (20 samples) | Limit | Range |
|---|---|---|
| Residual code of 0 V | +/-1 LSB | 0 to +1 |
| Code of +0.6 V against ideal | +/-4 % | +1.56 to +1.82 % |
| Code of -0.6 V against ideal | +/-4 % | +1.56 to +1.82 % |
| Raw offset | none | -19 to +11 LSB |

Every row of the channel that has a bench is met on the extracted core, and so is the stretch row of 2 % amplitude error (ff_hot the worst). The benches run at reltol = 3e-4: at ngspice's default of 1e-3 the plates and the preamplifier's outputs settle only to about a millivolt at each step, against 1.5 mV of plate difference for one LSB, and the calibrated zero code under mismatch moved by 2 LSB in two of twenty samples in the CI run of commit 119ac86. Rerun at 3e-4, 1e-4 and 1e-5, those two samples gave 0 and -1 LSB at all three (doc/design_notes.rst). The core's top-plate parasitic is 27.3 to 29.1 fF against 25 fF (D2 in doc/design_review.rst), after four recorded attempts. The channel's mismatch bench at ss, 1.6 V, res and cap low (outside CI, `make crossed-channel`) meets every mismatch row with that parasitic: +2.60 to +3.13 % for +/-0.6 V and zero codes of -1 to +1 LSB in twenty samples. The model, the logic bench and the sequencer's flow are not built yet, and stand with every other open item in signoff/pending.

## Drawn core

![The drawn core](doc/core_layout.png)

The core is the only drawn block: both bootstrapped switches, mirrored about the comparator's axis, with the plates topp and topn running to the comparator's inputs by equal paths and `track` reaching both switches over the top by equal paths. The comparator's lvt input pair is in common centroid (two rows, A B A B over B A B A, dummies at the row ends, one shared tail), and the rest of the comparator is mirrored about the same axis. Each switch carries its 14 x 14 um bootstrap capacitor over its logic. The core measures 61.4 x 31.2 um (1916 um^2 by signoff's count). The layout is written by layout/core.py and passes KLayout's and Magic's DRC with no error and Netgen's LVS, and every channel bench simulates its extracted netlist (capacitance only).

## Running it

A burst at the typical corner, printing I, Q and the amplitude of each pair:

    make burst

The tests, as CI runs them (build from source, the layout included, the project's own tests, `signoff run` on every configuration, then the pending list):

    bash .ci/run

`make layout` writes the drawn core to build/layout/core.gds from layout/core.py, and `make doc/core_layout.png` draws its picture. `make blocks` runs the block benches under bench/blocks/ at the four corners, and `make blocks CORNERS=ss_cold` at one. `make crossed` runs each block's shortest bench at eight crossings of the supply, temperature, process and passive ranges, and `make crossed-channel` the channel's mismatch bench at ss, 1.6 V, res and cap low, ten samples at -40 and 105 C. These sweeps are not part of CI, and their results are recorded in doc/design_notes.rst.

## Tools

The project needs `signoff`, the sign-off command of this design flow, which runs the benches over corners and mismatch, checks the drawn core's DRC (KLayout and Magic) and LVS (Netgen), extracts it, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons, and CI prints that list. Besides signoff the project needs ngspice 45 with XSPICE and d_cosim, Verilator, KLayout's Python module (`klayout.db`, taken from `PYTHON_EXE`, or installed from PyPI by CI where that has none), GNU make, Python 3 with pytest, and the sky130A kit under `PDK_ROOT`.

## Run time

The CI run of commit 485a0a1 took 1829 s of wall time on 8 cores, with six runs at once, and everything it ran added up to 8631 s of CPU time (2.40 hours): within the 2.5 hours of CPU time aimed at, and 29 s over the 30 minutes of wall time. The channel's benches use the KLU solver and device bypass, steps of up to 5 ns, and ideal clock, reset and start edges from the bench's sources; on the zero deck that takes 2.3 times less time than before, with the same codes (doc/design_notes.rst, "Run time over its aim"). The core's benches use the same options, and its hold deck steps up to 100 ps. The CI simulates 147 us of the channel, 86 us of it in the twenty mismatch samples.

The summed CPU time depends on how many runs share the machine. With eight at once, the same design took 1327 s of wall time and 8356 s of CPU time (2.32 hours) in the CI run of commit 2daca76, and 1525 s and 9350 s (2.60 hours) in that of commit fd968d9, with equal figures; the zero deck's four runs took 166 s each on average among eight at once (fd968d9), and the one at tt 115 s with one other run beside it. `.ci/run` therefore leaves two cores free where there are more than four; with six runs at once the sum was 8631 s in the run of 485a0a1 and 8785 s (2.44 hours, 1744 s of wall time) in that of 588b2a0, within the spread of the runs with eight. The sum sits close to its limit, and the clock network's cost at every edge (doc/design_notes.rst) is where a faster channel bench would come from. For comparison, the CI run of commit 5a0953a (the channel as now, the core's benches still at the default reltol with 20 ps steps) took 1600 s and 9127 s, and that of commit d7bacdb, before either change, 3670 s and 22349 s. signoff/core.toml adds DRC, LVS, extraction, twelve short runs of the core and the two faults. `.ci/run` prints its wall time and the summed CPU time of everything it ran at the end of its log.

## Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, channel.spice on top |
| layout/ | the drawn core: core.py, with the switch, the comparator and the devices in modules of their own |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| bench/ | channel benches and their figures (frames.py), the core's benches under core/, block benches under blocks/ |
| signoff/ | the locked limits, the channel's and the core's configurations, the pending list |
| tests/ | tests of frames.py, with their cases; planted faults under faults/ |
| doc/ | design review table, design notes, picture of the drawn core |
