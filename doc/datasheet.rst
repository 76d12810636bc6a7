tsusyncsampler
==============

tsusyncsampler is the response analyzer with which an SoC tests its own active-RC filters. The filter under test is driven with a 24 MHz tone, and the IP samples the filter's output with the tone's own clock, once at 0 degrees (I) and once at 90 degrees (Q). Each sample is then a DC level, which a slow 10-bit SAR converter digitises. The amplitude is sqrt(I^2 + Q^2) and the phase atan2(Q, I). The IP is built on SKY130 (sky130A) with 1.8 V devices and works from 1.6 to 1.95 V and from -40 to 105 C.

.. code-block:: text

    inp --500R-->|bootswitch P|--topp--+--[cdac P: 256..1 units + dummy, lvt pull-ups on vref]
                 |            |        |
    inn --500R-->|bootswitch N|--topn--+--[cdac N]
                     ^ track           |  ^ calsw
      clk0,clk90 -->[clkgate]--track   |  [cmgen: res_high_po divider 0.8 -> 0.5 V, cal switches]
                             --calsw   |
                             --clkc -->+--> comparator (lvt PMOS dynamic preamp, StrongARM, SR latch)
                     ^ arm, phase, cal, compen                                   |
    start, rst_n --> sequencer (SystemVerilog) <---------------------------------+
                     --> code[10:0], valid, q, cal, flag, busy

Constant-VGS bootstrapped NMOS switches track the input for eight periods and open on the eighth rising edge of clk0 (I) or clk90 (Q). The charge is held on a top-plate-sampled binary array of cap_mim_m3_1, 512 units of 1 x 1 um (1.36 pF a side at typical by the kit's model of the units, 1.51 pF as extracted with the array's wiring), and converted with monotonic switching against the 0.8 V reference. Full scale is +/-0.8 V differential and one LSB is 1.5625 mV. The comparator is a clocked lvt PMOS preamplifier into a StrongARM latch, because the plates' common mode falls from 0.5 V towards 0.1 V during a conversion. The channel has no feedback amplifier and no self-biased block: the comparator is dynamic, the common mode comes from a resistive divider, and the switches are driven from the clocks. So no stability or start-up row applies.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog in
     - Differential input on a 0.5 V common mode, each within 0.1 to 0.9 V. The figures below are for a source of 500 ohm a side.
   * - vref
     - analog in
     - DAC reference, 0.8 V. It sets full scale and carries the array's switching charge.
   * - vrefcm
     - analog in
     - Reference of the common-mode divider, 0.8 V (vcm = 5/8 of it).
   * - clk0, clk90
     - clock in
     - The tone's 24 MHz clock and a copy that lags it by a quarter period.
   * - rst_n
     - in
     - Asynchronous reset, active low. Its release starts the offset calibration, which holds at the temperature and supply at which it ran.
   * - start
     - in
     - Rising edge runs one burst. Any pulse of 5 ns or more counts, wherever it falls in the period. Edges less than 3 periods and 4 ns apart may merge into one.
   * - code[10:0]
     - out
     - Corrected code, signed, in LSB. During calibration it carries the raw offset.
   * - valid
     - out
     - High for one period when ``code`` is new.
   * - q
     - out
     - The code is a Q sample (high) or an I sample (low).
   * - cal
     - out
     - The calibration frame is running.
   * - flag
     - out
     - Instability flag of the last burst.
   * - busy
     - out
     - High from the release of ``rst_n`` until calibration ends, while a start is held or being taken, and while a burst runs. Out of reset, a start edge while ``busy`` is low always runs a burst.
   * - vdd
     - supply
     - Analog supply, 1.6 to 1.95 V.
   * - vddd
     - supply
     - Supply of the logic interface buffers into the analog blocks.
   * - vss
     - supply
     - Ground.

Operation
---------

Everything runs on clk0, in frames of 20 periods (T = 41.67 ns), and frames run only when there is work: the calibration frame after reset and the eight frames of a burst. Between them the comparator's clock stops, the switches stay open and the bottom plates rest at vref. In a sampling frame ``track`` is high from the frame's first rising edge of clk0, and the switches open on the eighth rising edge of clk0 (I) or of clk90 (Q). The comparator then makes ten decisions while clk0 is high, and after each one the logic pulls one bottom plate of the higher side to vss. The corrected code and ``valid`` come 10.5 periods after an I edge (437 ns) and 10.25 after a Q edge, and the bottom plates return to vref.

When ``rst_n`` rises, ``busy`` rises with it, and the sequencer runs one calibration frame, which begins 2.5 to 3.5 periods after the release (the release passes two falling edges of clk0 first). The switches stay open, and ``calsw`` ties both plates to vcm and opens on clk0 at 8 T, as an I sample would. The code of that conversion is the offset D_OFF. It is presented as D_OFF - 512 with ``valid`` while ``cal`` is high, and every later code is output as code - D_OFF. ``busy`` falls at 19.5 T of the calibration frame unless a start is held. D_OFF is taken once, at the temperature and supply of the calibration frame, and the raw offset moves with temperature. A calibration taken at one end of the temperature range and used at the other can leave a residual code of 0 V beyond +/-1 LSB under mismatch, so ``rst_n`` should be pulsed between bursts to calibrate again once the temperature has moved.

A rising edge on ``start`` sets a capture flop of its own, so a pulse of 5 ns counts wherever it falls, and the capture is then synchronised on two falling edges of clk0. From idle, the burst's first frame begins on the next rising edge, 1.5 to 2.5 periods after the start edge, so its first I sampling edge comes 9.5 to 10.5 periods (396 to 438 ns) after the start edge. ``busy`` rises half a period before that frame, 1 to 2 periods after the start edge. A burst is four pairs, I then Q, in eight frames back to back, one pair every 40 periods (1.67 us).

A start during calibration is held, and its burst begins straight after the calibration frame, at 20 T of it. This holds for every start edge from the release of ``rst_n`` up to 18.5 T of the calibration frame, and a later one is taken as from idle. A start edge while ``rst_n`` is low is lost. A start while a burst runs is refused. Because of the synchroniser, that covers start edges up to 17.5 T of the burst's last frame, and a later edge runs the next burst straight after the last frame, from 20 T of it.

Each start edge is taken, held or refused in the period after its synchronisation, and its capture is held clear during that period only. Two start edges 3 periods and 4 ns (129 ns) or more apart therefore count separately: each is taken, held or refused on its own. Edges closer than that may merge into one. For example, starts at 16.6 T and 19.0 T of the calibration frame run one burst, at 20 T. A start refused at the end of a burst keeps ``busy`` high one period longer (to 20.5 T of the last frame), so a start given once ``busy`` is low, out of reset, is never lost. The 4 ns hold the delays that add to the 3 periods at the slow corner: from the synchroniser's clock to the capture flop's clear (1.35 ns) and that flop's recovery time (0.41 ns) for the second edge, and the capture flop's clock-to-output delay and the first synchroniser stage's setup time (0.77 and 0.45 ns) for the first, 3.0 ns in all. These are OpenSTA's figures for the routed sequencer of commit 3c5f70e (``make flow``, ss, 1.6 V, -40 C, 5 % derate).

From the second pair on, each I and Q code is compared with the same code of the previous pair. ``flag`` rises when a difference exceeds 22 LSB (34.4 mV): a difference of 22 passes and one of 23 flags. ``flag`` holds until the next burst starts.

Each sampling clock must run through the whole frame. If clk90 is missing, the switches never open in a Q frame, and the plates follow the input through all ten decisions. Every DAC step then dies away through the input network within a few nanoseconds, so each decision sees the sign of the input at its clock edge, and the Q code reads full scale: 1023 - D_OFF with the input positive at clk0's rising edges and -D_OFF with it negative. The I codes are not affected. For a DC input of +0.3 V and then -0.3 V, the channel on transistors gave I codes of +196 and -196 and Q codes of +511 and -512 (calibrated zero of 0, scratch copy of the channel benches with clk90 held low, extracted core, tt, commit 02a717d), and the model gives the same codes (tb/clock_tb.sv). Without clk0 nothing runs, since the sequencer is clocked by it, and ``busy`` stays high from the release of ``rst_n``.

Results
-------

Every figure below comes from the CI run of commit ba2336c (``bash .ci/run`` on a clean clone, which runs ``signoff run`` on signoff/cdac.toml, signoff/core.toml and signoff/tsusyncsampler.toml). Channel figures are transistor simulations of the whole channel in ngspice, with the drawn core and both drawn arrays simulated from their extracted netlists (capacitance only) and cmgen and clkgate from their schematics with estimated wire loads. signoff's own table of figures (spec/values.csv) labels these runs "schematic", because cmgen and clkgate are, although the netlist in each run folder holds the extracted core and arrays. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, res and cap high), ss_hot (ss, 1.6 V, 105 C, high) and ff_hot (ff, 1.95 V, 105 C, low).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Amplitude of a 0.4 V-peak 24 MHz tone from I and Q, worst of two pairs
     - +/-4 % (2 % stretch)
     - +0.17 %
     - -0.58 %
     - -1.01 %
     - +1.07 %
     - channel, extracted core and arrays
   * - Conversion finished after the sampling edge, worst of four
     - 500 ns
     - 437.4 ns
     - 437.0 ns
     - 437.0 ns
     - 437.5 ns
     - channel, extracted core and arrays
   * - Flag on the settled tone, second pair
     - 0
     - 0
     - 0
     - 0
     - 0
     - channel, extracted core and arrays
   * - Flag on a 0.4 V tone at 24.3 MHz, second pair's I
     - 1
     - 1
     - 1
     - 1
     - 1
     - channel, extracted core and arrays
   * - Residual code of 0 V after a calibration at the same corner
     - +/-1 LSB
     - 0
     - 0
     - 0
     - 0
     - channel, extracted core and arrays
   * - Raw offset before calibration
     - none
     - 0
     - 0
     - 0
     - 0
     - channel, extracted core and arrays
   * - Average power at 100 kS/s (vdd and vrefcm)
     - 80 uW
     - 12.3 uW
     -
     -
     -
     - channel, extracted core and arrays
   * - Model amplitude less transistor amplitude, in % of 0.4 V
     - +/-2 %
     - -0.37 %
     - -0.39 %
     - +0.15 %
     - -0.38 %
     - model against channel
   * - Held tone on the plates at an I and a Q edge, core alone
     - +/-2 %
     - -1.26 %
     - -1.94 %
     - -1.96 %
     - -1.01 %
     - extracted core and array
   * - Decision of one LSB on floating plates, core alone
     - 12 ns
     - 2.68 ns
     - 6.12 ns
     - 4.44 ns
     - 1.73 ns
     - extracted core
   * - Top-plate parasitic a side (core, cmgen, array)
     - 25 fF
     - 23.3 fF
     - 24.1 fF
     - 24.2 fF
     - 22.5 fF
     - extracted core and array, cmgen schematic
   * - Each capacitor of the array against its weight
     - 0.25 LSB
     - 0.083 LSB
     - 0.065 LSB
     - 0.065 LSB
     - 0.107 LSB
     - extracted array

Mismatch is simulated with ten fixed-seed samples at ss, 1.6 V, res and cap high, at -40 C and at 105 C (twenty runs of the channel), and the linearity with ten samples of the comparator and both extracted arrays at tt, every unit drawing its own mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Range
     - Source
   * - Residual code of 0 V after a calibration at the same corner
     - +/-1 LSB
     - -1 to +1
     - channel, extracted core and arrays
   * - Code of +0.6 V against ideal
     - +/-4 %
     - +0.78 to +1.56 %
     - channel, extracted core and arrays
   * - Code of -0.6 V against ideal
     - +/-4 %
     - +0.78 to +1.56 %
     - channel, extracted core and arrays
   * - Raw offset
     - none
     - -14 to +9 LSB
     - channel, extracted core and arrays
   * - Spread of the comparator's threshold over the ten decisions of a conversion
     - none (0.5 LSB aimed at)
     - 0.03 to 1.45 LSB, over 0.5 LSB in six samples
     - extracted core with both extracted arrays
   * - INL from code density, end-point fit
     - 1 LSB (stretch)
     - 0.32 to 1.46 LSB, over 1 LSB in one sample
     - model with each decision's threshold and both arrays of the sample
   * - Worst DNL
     - none
     - -0.94 to +1.55 LSB (staircase of 1/16 LSB)
     - the same
   * - Missing codes
     - none
     - three in one sample (sample 3), none in the other nine
     - the same

The logic has its own benches. The self-checking testbench around the model, the Icarus reset test and the test with clk90 held low report no failure. The sequencer, routed with the sky130hd OpenROAD flow, has 2.43 ns of setup slack at the slow corner (ss, 1.6 V, -40 C) and 0.10 ns of hold slack at the fast one (ff, 1.95 V, -40 C), with a 5 % derate on both, and no routing or antenna violation.

The plots in this datasheet, except the layout's, are drawn by doc/plots.py (``make plots RUN=...``) from the run folders of the same CI run: the power run at tt for the held plates, sample 1 of the inl bench for the transfer and INL, and signoff's table of figures for the amplitudes.

.. image:: amplitude.png

.. image:: held_plates.png

The gain of about +1.5 to +2 % is the top-plate parasitic's: each DAC step is vref times its capacitor over the array plus Cp, so codes grow by Cp over the array (1.5 % at tt, 1.9 % on the cap-low array at ff_hot). The tracking loss of the input network takes 1.0 to 2.0 % off the held tone. Both move with the cap corner, in opposite directions.

Linearity
---------

Monotonic switching lowers the plates' common mode at every decision: 0.5 V at the first, 0.3 V at the second, 0.2 V at the third, 0.15 V at the fourth and about 0.11 V at the last. The comparator's threshold follows its input common mode, and the calibration removes only its value at the start of a conversion. What is left is the spread of the threshold over the ten decisions, which widens or narrows the codes at each bit's carries, and removes codes where it passes about one LSB. We trace it to the latch's own offset, which reaches the input through a preamplifier gain that falls as the common mode drops. The input pair's offset itself does not move.

The inl bench measures the threshold of the extracted comparator at 0.5, 0.3, 0.2 and 0.1 V by bisection (model/thresholds.sp), with both arrays on the plates and the comparator and arrays drawing one mismatch sample, and reads every capacitor of both arrays in the same run. Each decision's threshold is interpolated at its own common mode, and the model then converts a staircase of 1/16 LSB steps with those thresholds and capacitors, without noise. Every unit of the extracted arrays draws its own mismatch. Ten samples at tt in the CI run of commit ba2336c gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Threshold at 0.5, 0.3, 0.2, 0.1 V (mV)
     - Spread (LSB)
     - INL (LSB)
     - Worst DNL (LSB)
     - Missing codes
   * - 1
     - +2.48, +2.50, +2.53, +2.55
     - 0.04
     - 0.34
     - +0.15
     - 0
   * - 2
     - +15.76, +15.69, +15.62, +15.46
     - 0.19
     - 0.44
     - +0.34
     - 0
   * - 3
     - -4.71, -5.11, -5.74, -7.07
     - 1.45
     - 1.46
     - +1.55
     - 3
   * - 4
     - -5.02, -5.14, -5.21, -5.42
     - 0.24
     - 0.32
     - -0.30
     - 0
   * - 5
     - -1.19, -0.89, -0.53, +0.29
     - 0.90
     - 0.96
     - -0.94
     - 0
   * - 6
     - -12.68, -12.89, -13.24, -13.96
     - 0.79
     - 0.83
     - +0.85
     - 0
   * - 7
     - -2.28, -2.26, -2.24, -2.26
     - 0.03
     - 0.40
     - +0.21
     - 0
   * - 8
     - -7.21, -7.04, -6.78, -6.20
     - 0.61
     - 0.60
     - -0.68
     - 0
   * - 9
     - +3.81, +4.16, +4.51, +5.29
     - 0.90
     - 0.89
     - +0.97
     - 0
   * - 10
     - -17.28, -17.50, -17.75, -18.39
     - 0.67
     - 0.68
     - +0.85
     - 0

INL is against the line through the end points, and DNL and missing codes leave out the two end codes. Sample 3, whose threshold spreads by 1.45 LSB over the ten decisions, misses three codes, where the first decisions' thresholds meet those of the later ones. The effect on the tone's amplitude is small: near mid-scale one of I and Q barely moves sqrt(I^2 + Q^2), and an error of one LSB at the second decision's carries (+/-256 LSB) is 0.4 % of that code. Without mismatch the spread is 0.01 to 0.03 LSB at the four corners (model bench).

Timing and power
----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock (clk0, clk90)
     - 24 MHz, clk90 a quarter period behind clk0
   * - Frame
     - 20 periods (833 ns)
   * - Tracking
     - 8 periods before the sampling edge
   * - Code and ``valid`` after the sampling edge
     - 437 ns after an I edge (10.5 periods), 10.25 periods after a Q edge
   * - Pair
     - 40 periods (1.67 us)
   * - Burst
     - four pairs, 160 periods (6.67 us), frames back to back
   * - Start edge to the burst's first frame, from idle
     - 1.5 to 2.5 periods (62.5 to 104 ns)
   * - Start edge to the first I sampling edge, from idle
     - 9.5 to 10.5 periods (396 to 438 ns)
   * - Start edge to ``busy`` high, from idle
     - 1 to 2 periods
   * - Start held in calibration
     - any edge up to 18.5 T of the calibration frame, with the burst at its 20 T
   * - Start pulse
     - 5 ns or longer, anywhere in the period
   * - Least spacing of two start edges that both count
     - 3 periods and 4 ns (129 ns)
   * - Calibration
     - one frame, beginning 2.5 to 3.5 periods after ``rst_n`` rises
   * - Average power, one burst every 80 us (100 kS/s), tt
     - 12.3 uW from vdd and vrefcm, 11.4 uW of it idle (the divider's 9 uW, and clkgate's input buffers on the free-running clocks), with the kit's standard cells from their schematic netlists (CI run of commit ba2336c)

The power figure counts vdd and vrefcm. It leaves out vref (the array's switching charge) and vddd (the logic interface). The idle power stays as long as the clocks run. It was simulated with the kit's standard cells from their schematic netlists, without the cells' own wiring, and clkgate's schematic has no wire load on its inner nets. That wiring raises clkgate's idle power on the free-running clocks, so the IP draws more than this. The drawn core is 61.4 x 31.2 um (1916 um^2), and each drawn array 95.46 x 120.4 um (11493 um^2, two in the channel). The routed sequencer is 6656 um^2 of cells (929 instances) at 42 % utilisation in the flow's core (commit 3c5f70e). cmgen and clkgate are not drawn yet, so the IP has no total area.

Usable input range
------------------

The corrected code clips when the raw code reaches 0 or 1023. The usable range is therefore set by the gain and by the raw offset that calibration subtracts, and it is narrower than the +/-0.8 V full scale. It was measured on the model (``python3 model/sweeps.py range``) with the parameters of the model bench at each corner of the CI run of commit 06e0ba6, on a staircase of a quarter LSB, with no raw offset and with the extremes of the CI mismatch run (-19 and +11 LSB):

.. list-table::
   :header-rows: 1

   * - Corner
     - No raw offset
     - Raw offset -19 LSB
     - Raw offset +11 LSB
   * - tt
     - -782.8 to +782.0 mV
     - -752.3 to +812.1 mV
     - -799.6 to +764.8 mV
   * - ss_cold
     - -786.3 to +785.9 mV
     - -755.9 to +814.8 mV
     - -803.1 to +768.0 mV
   * - ss_hot
     - -786.3 to +785.9 mV
     - -755.9 to +814.8 mV
     - -803.1 to +768.0 mV
   * - ff_hot
     - -777.3 to +778.1 mV
     - -747.7 to +807.4 mV
     - -794.9 to +760.5 mV

A differential input within +/-0.74 V converts without clipping at every corner and every raw offset seen. The 0.4 V tone keeps ample margin.

Blind band of the instability flag
----------------------------------

At 24.3 MHz the tone turns by 20.503 of its periods between an I and a Q edge, so Q lands 181 degrees after I, and by exactly half a turn between pairs, so both codes change sign. The flag then sees 2|I| and 2|Q|, and with Q close to -I both stay under 22 LSB near the zero crossings of I. A 0.4 V tone at 24.3 MHz therefore escapes the flag in a narrow band of phase. The model measured it (``python3 model/sweeps.py band``, two pairs a run, the phase swept in 0.5 degree steps from -20 to +25 degrees and from 160 to 205 degrees, with the parameters of the CI run of commit 06e0ba6):

.. list-table::
   :header-rows: 1

   * - Corner
     - Flag low, phase of the tone at the first I sampling edge
   * - tt
     - -1 to +2.5 degrees, 179 to 182 degrees
   * - ss_cold
     - -3 to +0.5 degrees, 177 to 180.5 degrees
   * - ss_hot
     - -2 to +1.5 degrees, 178.5 to 181.5 degrees
   * - ff_hot
     - -1.5 to +2 degrees, 178.5 to 181.5 degrees

The band is 3.5 degrees wide (within the 0.5 degree step) at every corner, about 2 % of all phases, and sits where the held I crosses zero: the tone's phase at the clock edge plus the sampling instant, less the input network's lag. The detuned bench places its tone at 60 degrees, at least 57 degrees clear of the band at every corner.

Noise
-----

The transient simulations have no device noise, so noise is an estimate from ``.noise`` (bench/blocks/comparator_noise.sp): the comparator's preamplifier at its evaluation bias, weighted by the integration window of a decision. It gives 0.16 to 0.36 mV rms input-referred over the four corners (0.36 mV, 0.23 LSB, at ff_hot), and kT/C on 1.36 pF a side adds 78 uV rms differential at 27 C. Repeated codes of a settled tone should therefore differ by well under one LSB rms, far below the flag's 22 LSB. The model carries the 0.36 mV estimate as Gaussian noise on each decision.

Model
-----

model/channel_model.sv is a real-number SystemVerilog model of the channel with the channel's pins (inp, inn, vref, vrefcm and the supplies as ``real``), around the same rtl/sequencer.sv. It runs in Icarus Verilog (``iverilog -g2012``) and in Verilator (``--binary --timing``), and ``make model`` checks that both give the same codes. In an event simulator the sequencer resets on the level of ``rst_n`` at time zero, so ``rst_n`` may be declared low (``logic rst_n = 1'b0;``) and released before clk0's first falling edge. tb/reset_tb.sv checks that case. Its parameters are module parameters with the typical corner's values as defaults:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - From
   * - TAU_NS
     - one-pole time constant of tracking, source included
     - I and Q of the tone held through clkgate and the extracted core (model/sampling.sp)
   * - APERTURE_NS
     - delay from the clock edge to the instant the plates stop following
     - the same run
   * - PARASITIC_P_FF, PARASITIC_N_FF
     - top-plate parasitic of each side
     - AC of the extracted core and array and of cmgen, counting what does not step with a bit (model/plate.sp)
   * - OFFSET_MV
     - plate difference at which the comparator flips, with the plates at 0.5 V
     - bisection on the extracted comparator with both arrays (model/thresholds.sp)
   * - SHIFT_300_MV, SHIFT_200_MV, SHIFT_100_MV
     - change of that threshold with the plates at 0.3, 0.2 and 0.1 V, interpolated at the plates' common mode of each decision
     - the same run
   * - NOISE_MV
     - comparator noise, rms
     - estimate from ``.noise``, see above
   * - P8_FF .. P0_FF, PD_FF, N8_FF .. ND_FF
     - each capacitor of both arrays and the dummies
     - AC probe on each bottom plate, in the same run (model/thresholds.sp)

The model bench runs these decks at each corner, runs the model on the tone, and runs one I/Q pair of the same tone on transistors. At each corner of the CI run of commit ba2336c it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - TAU_NS
     - APERTURE_NS
     - Cp (fF)
     - Threshold at 0.5, 0.3, 0.2, 0.1 V (mV)
     - I, Q (model)
     - I, Q (transistors)
     - Agreement
   * - tt
     - 1.103
     - 0.90
     - 23.26
     - -0.25, -0.23, -0.25, -0.23
     - 121, 225
     - 123, 225
     - -0.37 %
   * - ss_cold
     - 1.321
     - 1.30
     - 24.05
     - -0.10, -0.12, -0.10, -0.12
     - 126, 220
     - 128, 220
     - -0.39 %
   * - ss_hot
     - 1.339
     - 1.21
     - 24.18
     - -0.25, -0.23, -0.25, -0.28
     - 123, 222
     - 124, 221
     - +0.15 %
   * - ff_hot
     - 0.907
     - 0.76
     - 22.39
     - -0.49, -0.51, -0.49, -0.51
     - 124, 226
     - 126, 226
     - -0.38 %

The capacitors are those of the extracted array at each corner, its wiring included (2.99 fF a unit at tt against the kit's 2.645 fF, 0.065 to 0.107 LSB from the binary weights). The model leaves out charge injection, kickback, droop and the DAC's settling, which the transistor benches hold within their budgets. Its I codes come 1 to 2 LSB below the transistors', a phase difference of about half a degree. The INL plot below is the model's, with the thresholds and both arrays of mismatch sample 1.

.. image:: transfer_inl.png

Rows not met
------------

Every row of the specification is met at every corner on the extracted core and arrays, and so is the top-plate parasitic's limit of 25 fF. The stretch aim of 2 uW for clkgate's idle power reads 2.60 uW at tt, because its input buffers see the free-running clocks. That figure takes the kit's standard cells from their schematic netlists, without the cells' own wiring, so clkgate draws more than this on silicon. The stretch row of 1 LSB of INL reads 1.46 LSB in one of ten samples, and the spread of the comparator's threshold over a conversion passes the 0.5 LSB aimed at in six (see Linearity), after three recorded attempts on the comparator. A larger lvt latch pair, which met 0.5 LSB on the schematic, needs a latch row of its own in the drawn core.

Layout
------

.. image:: core_layout.png

The drawn core holds both bootstrapped switches, mirrored about the comparator's axis, and the comparator with its lvt input pair in common centroid. It measures 61.4 x 31.2 um (1916 um^2) and passes KLayout's and Magic's DRC and Netgen's LVS. Each switch's boost well is ringed by a p+ tap on vss, which collects what its junctions inject into the substrate before it reaches the held plate. No junction of the extracted core passes 282 mV forward, and no net goes more than 143 mV below vss, over a whole sampling cycle at ss_cold, ff_hot and ss at 1.95 V, -40 C with 0.1 or 0.9 V at the inputs (``make stress`` at commit 9f02125). Every channel figure above is simulated on its extracted netlist (capacitance only).

.. image:: cdac_layout.png

The array of one side is one cell, used twice: 512 units of 1 x 1 um cap_mim_m3_1 in 32 columns of 16, a ring of 100 dummy units, and below them the driver row and the vref decoupling. Each capacitor's units are placed in common centroid about the array's centre (C8 to C5 in whole columns mirrored about the centre line, C4 to C0 and the reference unit in the two centre columns, point-symmetric). The top plate runs down each column over the units' own plates and gathers over the top row, and every bit's lanes run the full height of the array to its own bus, so each bit has the same length of bottom-plate wiring to the drivers. Each dummy is tied to a bottom plate, those above and below a column to that column's and the side ones mostly to C8's. The cell measures 95.46 x 120.4 um (11493 um^2) and passes KLayout's and Magic's DRC and Netgen's LVS. Its extracted capacitors are 0.065 to 0.107 LSB from their weights at the four corners (against 0.25 LSB), and its top plate has 3.1 fF to nets that do not step with a bit, which the top-plate parasitic above includes. cmgen and clkgate are not drawn and are simulated from their schematics with estimated wire loads.
