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

Constant-VGS bootstrapped NMOS switches track the tone for eight periods and open on the eighth rising edge of clk0 (I) or clk90 (Q). A 10-bit top-plate-sampled array of cap_mim_m3_1, about 1.5 pF a side with its wiring and with monotonic switching, converts each sample with a 0.8 V reference, so full scale is +/-0.8 V differential and one LSB is 1.5625 mV. A frame is 20 periods, and frames run only on demand. After reset the sequencer converts the common mode once and subtracts that code from every later one. That calibration holds at the temperature and supply at which it ran, because the raw offset moves with temperature, so `rst_n` should be pulsed again once the temperature has moved. A start edge runs a burst of four I/Q pairs 1.5 to 2.5 periods later, or straight after calibration if it comes during it, with an instability check (a code that moves by more than 22 LSB from the same code of the previous pair raises `flag`).

## Results

Figures of the whole channel on transistors, with the drawn core and both drawn arrays simulated from their extracted netlists (capacitance only) and cmgen and clkgate from schematic netlists with estimated wire loads, of the real-number model against those transistors, and of the sequencer. Every figure below comes from the CI run of commit ba2336c (`bash .ci/run` on a clean clone, `signoff run` on signoff/cdac.toml, signoff/core.toml and signoff/tsusyncsampler.toml), with the benches at an ngspice reltol of 3e-4 (see below). Mismatch rows are ten fixed-seed samples at 1.6 V, ss, -40 and 105 C. The datasheet (doc/datasheet.rst) gives the same figures with the IP's pins, operation, timing, linearity, usable input range and the model's parameters.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplitude of the 24 MHz tone from I and Q (worst of two pairs) | +/-4 % | +0.17 % | -0.58 % | -1.01 % | +1.07 % |
| Conversion finished after the sampling edge (worst of four) | 500 ns | 437.4 ns | 437.0 ns | 437.0 ns | 437.5 ns |
| Flag on the settled tone, second pair | 0 | 0 | 0 | 0 | 0 |
| Flag on the 24.3 MHz tone, second pair's I | 1 | 1 | 1 | 1 | 1 |
| Residual code of 0 V after a calibration at the same corner | +/-1 LSB | 0 | 0 | 0 | 0 |
| Raw offset before calibration | none | 0 | 0 | 0 | 0 |
| Average power at 100 kS/s (vdd and vrefcm), kit cells without their own wiring | 80 uW | 12.3 uW |  |  |  |
| Model amplitude less transistor amplitude, in % of 0.4 V | +/-2 % | -0.37 % | -0.39 % | +0.15 % | -0.38 % |
| Array alone: each capacitor of the extracted array against its weight | 0.25 LSB | 0.083 | 0.065 | 0.065 | 0.107 |
| Core alone: tone held on the plates at an I and a Q edge | +/-2 % | -1.26 % | -1.94 % | -1.96 % | -1.01 % |
| Core alone: decision of one LSB on floating plates | 12 ns | 2.68 ns | 6.12 ns | 4.44 ns | 1.73 ns |
| Core with cmgen and the drawn array: top-plate parasitic a side | 25 fF | 23.3 fF | 24.1 fF | 24.2 fF | 22.5 fF |

| Mismatch row (20 samples) | Limit | Range |
|---|---|---|
| Residual code of 0 V after a calibration at the same corner | +/-1 LSB | -1 to +1 |
| Code of +0.6 V against ideal | +/-4 % | +0.78 to +1.56 % |
| Code of -0.6 V against ideal | +/-4 % | +0.78 to +1.56 % |
| Raw offset | none | -14 to +9 LSB |

| Linearity (10 samples at tt) | Limit | Range |
|---|---|---|
| Spread of the comparator's threshold over a conversion | 0.5 LSB aimed at | 0.03 to 1.45 LSB |
| INL, end-point fit | 1 LSB (stretch) | 0.32 to 1.46 LSB |
| Worst DNL | none | -0.94 to +1.55 LSB |
| Missing codes | none | three in one sample |

Every row of the specification is met, the channel's on the extracted core and arrays, and so is the stretch row of 2 % amplitude error (ff_hot the worst). signoff/cdac.toml, signoff/core.toml and signoff/tsusyncsampler.toml all end SIGNOFF PASS. The power figure was simulated with the kit's standard cells from their schematic netlists, without the cells' own wiring, which raises clkgate's idle power on the free-running clocks, so the IP draws more than this. The stretch row of 1 LSB of INL is missed in one of ten samples, and signoff/pending lists it with the spread of the comparator's threshold. The benches run at reltol = 3e-4: at ngspice's default of 1e-3 the plates and the preamplifier's outputs settle only to about a millivolt at each step, against 1.5 mV of plate difference for one LSB, and the calibrated zero code under mismatch moved by 2 LSB in two of twenty samples in the CI run of commit 119ac86. Rerun at 3e-4, 1e-4 and 1e-5, those two samples gave 0 and -1 LSB at all three (doc/design_notes.rst). The top-plate parasitic is 22.5 to 24.2 fF a side against 25 fF (D2 in doc/design_review.rst), met with the drawn array after nine recorded attempts, four on the core and five on the array. The core's held tone at ss_hot, -1.96 % against 2 %, has the least margin of any row: the extracted array is about 11 % larger than the kit's model of its units, which lengthens the input time constant (doc/design_notes.rst, "Extracted unit"). The channel's mismatch bench at ss, 1.6 V, res and cap low (outside CI, `make crossed-channel`) last ran with the schematic arrays and a parasitic of 27 to 29 fF, and met every mismatch row with +2.60 to +3.13 % for +/-0.6 V and zero codes of -1 to +1 LSB in twenty samples. It has not been rerun with the drawn arrays.

The comparator's threshold moves with the plates' common mode, which monotonic switching lowers from 0.5 V to about 0.1 V within a conversion, and the calibration takes out only its value at the first decision. The model bench and the inl bench measure it at 0.5, 0.3, 0.2 and 0.1 V on the extracted core, and the model takes one threshold per decision. The StrongARM's input pair is lvt, which cut the worst spread from 3.35 to about 1 LSB. The inl bench's ten samples, with the comparator and both extracted arrays of each sample, every unit drawing its own mismatch, give the linearity above, and six of them keep a spread over the 0.5 LSB aimed at after three recorded attempts (doc/design_notes.rst). The comparator did not change since the CI run of commit 942e395 (four of ten over 0.5 LSB), but the extracted arrays add devices to the netlist, so each sample now draws other numbers. The real-number model (model/channel_model.sv) takes its time constant, sampling instant, top-plate parasitic, thresholds and every capacitor of both arrays from block simulations of the extracted core, the extracted arrays, cmgen and clkgate at each corner, and its amplitude of the tone agrees with one transistor pair to within 0.39 %. With a sampling clock missing it gives the codes that the transistors give (full scale on Q with clk90 held low).

The sequencer's self-checking testbench around the model, its Icarus reset test and the test with clk90 held low report no failure, and the sequencer routed with the sky130hd OpenROAD flow has 2.43 ns of setup slack (slow corner) and 0.10 ns of hold slack (fast corner) with a 5 % derate, and no routing or antenna violation. Two start edges 3 periods and 4 ns apart or more each count. All four planted faults are caught: the two of the drawn core in signoff/core.toml, second top-plate straps run over the lanes of the MSB's columns in the drawn array (signoff/cdac.toml, the array's row reads 0.76 to 1.24 LSB), and a flag threshold of 22 in the sequencer (the logic bench counts 7 failures).

## Drawn core and array

![The drawn core](doc/core_layout.png)

The core holds both bootstrapped switches, mirrored about the comparator's axis, with the plates topp and topn running to the comparator's inputs by equal paths and `track` reaching both switches over the top by equal paths. The comparator's lvt input pair is in common centroid (two rows, A B A B over B A B A, dummies at the row ends, one shared tail), and the rest of the comparator is mirrored about the same axis. Each switch carries its 14 x 14 um bootstrap capacitor over its logic, and its boost well is ringed by a p+ tap on vss. `make stress` runs a whole sampling cycle of the extracted core at the switch's stress corners (ss_cold, ff_hot, and ss at 1.95 V, -40 C, with 0.1 and 0.9 V at the inputs) and reads every junction's bias and every net against the rails: no junction passes 282 mV forward (commit 9f02125, doc/design_notes.rst). The core measures 61.4 x 31.2 um (1916 um^2 by signoff's count). The layout is written by layout/core.py and passes KLayout's and Magic's DRC with no error and Netgen's LVS, and every channel bench simulates its extracted netlist (capacitance only).

![The drawn array of one side](doc/cdac_layout.png)

One cell, written by layout/cdac.py, serves as the array of either side: 512 units of 1 x 1 um cap_mim_m3_1 (32 columns of 16) in a ring of 100 dummy units, with the driver row and the vref decoupling below. C8 to C5 take whole columns mirrored about the centre line, and C4 down to C0 and the reference unit the two centre columns, point-symmetric about the centre. Met4 straps run down each column over the units' own plates and gather over the top row's pads, each unit's bottom plate reaches a met1 lane that runs the full height to a met2 bus per bit, and met2 on the units' own plates lies under every gap that the top plate crosses. Each dummy is tied to a bottom plate, those above and below a column to that column's and the side ones mostly to C8's, so the edge units see switching plates as the inner ones do. The drivers are lvt pull-ups in 32 um fingers in one n-well on vref, NMOS pull-downs and the kit's buffers for the three largest bits, above a band of four of the five 20 x 20 um vref decoupling capacitors, with the fifth beside them. The cell measures 95.46 x 120.4 um (11493 um^2 by signoff's count), passes KLayout's and Magic's DRC with no error and Netgen's LVS, and every channel bench simulates two copies of its extracted netlist (capacitance only). Its extracted capacitors are 0.065 to 0.107 LSB from their weights over the four corners, and its top plate adds 3.1 fF to the plate's parasitic. The picture is drawn by layout/picture.py from the GDS (`make doc/cdac_layout.png`).

## Running it

A burst at the typical corner, printing I, Q and the amplitude of each pair:

    make burst

The tests, as CI runs them (build from source, the layout included, the project's own tests, `signoff run` on every configuration, then the pending list):

    bash .ci/run

`make model` runs the model's tone in Icarus and in Verilator and checks that both give the same codes, `make logic` runs the sequencer's testbench, reset test and missing-clock test, and `make flow` takes the sequencer through the sky130hd OpenROAD flow into build/flow. `make sweeps` runs the model bench at the four corners and then the model's usable input range and the blind band of the detuned flag, and `make plots RUN=build/signoff/tsusyncsampler` draws the datasheet's plots from the runs of one `signoff run`. `make layout` writes the drawn core and array to build/layout/core.gds and cdac.gds from layout/core.py and layout/cdac.py, and `make doc/core_layout.png` and `make doc/cdac_layout.png` draw their pictures (layout/picture.py, which made the two committed ones). `make blocks` runs the block benches under bench/blocks/ at the four corners, and `make blocks CORNERS=ss_cold` at one. `make crossed` runs each block's shortest bench at eight crossings of the supply, temperature, process and passive ranges, and `make crossed-channel` the channel's mismatch bench at ss, 1.6 V, res and cap low, ten samples at -40 and 105 C. `make stress` checks every junction and net of the extracted core at the switch's stress corners. These sweeps are not part of CI, and their results are recorded in doc/design_notes.rst.

## Tools

The project needs `signoff`, the sign-off command of this design flow, which runs the benches over corners and mismatch, checks the drawn core's and array's DRC (KLayout and Magic) and LVS (Netgen), extracts them, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons, and CI prints that list. Besides signoff the project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (its sky130hd platform), KLayout's Python module (`klayout.db`, taken from `PYTHON_EXE`, or installed from PyPI by CI where that has none), GNU make, Python 3 with pytest, and the sky130A kit under `PDK_ROOT`. doc/plots.py also needs matplotlib, which CI does not use.

## Run time

The clean-clone CI run of commit ba2336c took 1351 s of wall time on 8 cores with six simulations at once, and 6480 s (1.80 h) of summed CPU time, against the 10800 s allowed (which keeps a 2-core machine within CI's limit) and the 9000 s aimed at. Before the arrays were added we stated their cost: their checks take seconds (DRC, LVS and extraction of the array in signoff/cdac.toml and again in signoff/core.toml, 10 to 20 s of CPU each, and the ratio bench's four AC runs), and in every channel run the extracted arrays cost about a quarter more than the schematic arrays (the zero deck at tt, 71 s against 56 s, ngspice alone). The first clean-clone run with them, of commit 9bb0bc6, summed 10497 s in 2094 s of wall time, because six runs at once slowed down far more than one alone: the mismatch bench took 237 s a sample. Most of that was the pull-ups' 66 fingers a side, which the extractor writes as 66 transistors, so they were redrawn in 32 um fingers (20 a side) and the zero deck took 64 s against 85 s on a quiet machine. The runs of 426a398, ba2336c and 29a9586 (documents changed only, the same figures) have them. The channel ran at about 29 s of CPU a simulated microsecond in the run of 426a398 (the zero deck 68 to 81 s a corner, the mismatch bench 152 s a sample). Clean-clone runs of this and the earlier designs gave:

| Commit | Simulations at once | Wall time | Summed CPU time |
|---|---|---|---|
| 06e0ba6 | 6 | 2139 s | 10547 s (2.93 h) |
| 68d49ef | 6 | 2420 s | 12133 s (3.37 h) |
| 6a81d60 | 4 | 3434 s | 12296 s (3.42 h) |
| 65ece51 | 6 | 2961 s | 12899 s (3.58 h) |
| 942e395 | 6 | 1053 s | 4810 s (1.34 h) |
| e650454 | 6 | 1310 s | 6040 s (1.68 h) |
| 9bb0bc6 | 6 | 2094 s | 10497 s (2.92 h) |
| 426a398 | 6 | 1378 s | 6707 s (1.86 h) |
| ba2336c | 6 | 1351 s | 6480 s (1.80 h) |
| 29a9586 | 6 | 1418 s | 6747 s (1.87 h) |

Fewer simulations at once did not lower the sum, which moves with the machine's load, and `.ci/run` keeps two cores free where there are more than four. The model bench runs one transistor pair of the tone and three block decks at each corner (158 to 175 s of wall time a corner in the run of 426a398), the inl bench ten runs of its threshold deck and the model (42 to 51 s each), and the flow about 270 s. The channel's benches use the KLU solver and device bypass, steps of up to 5 ns, and clock, reset and start edges from the bench's sources through 75 ohm (doc/design_notes.rst, "Run time over its aim"). The core's benches use the same options, and its hold deck steps up to 100 ps. `.ci/run` prints its wall time and the summed CPU time of everything it ran at the end of its log.

## Repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, channel.spice on top |
| layout/ | the drawn core (core.py, with the switch, the comparator and the devices in modules of their own) and the drawn array (cdac.py, with its units and its driver row in modules of their own), and picture.py for their PNGs |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| model/ | channel_model.sv (the real-number model), its testbenches, the block decks that give its parameters (extract.py runs them), and the sweeps of input range and blind band |
| tb/ | the sequencer's self-checking testbench around the model, the reset test and the missing-clock test |
| flow/ | the sequencer's sky130hd OpenROAD configuration, constraints and script |
| bench/ | channel benches and their figures (frames.py), the model, inl, logic and flow benches, the array's ratio bench (array.py), the core's benches and its stress check under core/, block benches under blocks/ |
| signoff/ | the locked limits, the channel's, the core's and the array's configurations, the pending list |
| tests/ | tests of the benches' own measurements, with their cases; planted faults under faults/ |
| doc/ | datasheet and its plots (plots.py), design review table, design notes, pictures of the drawn core and array |
