Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now. Figures name the bench that showed them, run with ``signoff sim`` on the schematic at the corner given. Block benches are under bench/blocks/.

Comparator
----------

NAND latch loading
   The first cut decided a 0.4 mV input the wrong way at tt (comparator_decide). The NAND SR latch loaded the two StrongARM outputs differently in its two states, which gave a 0.9 mV offset that followed the previous decision. Inverters between the latches and a NOR SR latch brought it below 1 uV.

Preamplifier without gain
   A 4 um tail and no integrating capacitor let the preamplifier outputs reach vdd in about 0.3 ns with little gain. A narrow 1/0.5 tail limits the current to about 8 uA a side at ss_cold and 30 uA at ff_hot, and 34 fF MIM integrating capacitors set the noise to 0.32 mV at ff_hot with the present input pair (comparator_noise, an estimate from .noise).

Input pair too large for the top plates
   The 3 x 0.5 um units loaded each plate with 10.2 fF in reset (11.2 fF at ss_cold), a third of the top-plate parasitic. Units of 1 x 0.35 um bring the reset-state load to 3.5 fF at worst (comparator_plate, ss_cold), the state that sets the converter's gain, since every DAC step happens with the comparator in reset. The raw offset grows from 7.1 to 13.5 mV rms (comparator_offset, ten samples at tt), which the calibration removes. Note that the offset also moves by up to 3.7 mV (2.4 LSB) between a 0.5 V and a 0.1 V common mode in one of those samples, which the calibration does not remove. Decision time is 6.05 ns at ss_cold and noise 0.32 mV at ff_hot. On the final comparator, whose pair returned to these units, the block benches at the four corners (``signoff sim -j 4 bench/blocks/comparator.toml comparator_decide comparator_offset comparator_kickback comparator_noise comparator_plate --corner tt,ss_cold,ss_hot,ff_hot``, schematic) give a reset-state plate load of 2.12 to 2.54 fF (ss_cold the largest), decision times of 1.47 to 5.58 ns, noise of 0.15 to 0.34 mV and kickback of at most 0.006 mV.

Calibrated zero code moved by the simulator's tolerance
   With 1 x 0.35 um input units the channel's mismatch bench converted 0 V with a residual of 3 LSB in one of ten samples at 105 C on the extracted core (``signoff run signoff/tsusyncsampler.toml`` on commit d977144). The pair was blamed and grown, but the clean-clone CI runs of commit 04c5436 (2 x 0.5 um units) and 119ac86 (3 x 0.5 um, the first channel's size) gave -2 LSB in one and in two of twenty samples, while the +0.6 V and -0.6 V codes were normal and the first channel had held 0 in all twenty.

   Six samples at ss_cold, 105 C on the extracted core (``signoff sim signoff/tsusyncsampler.toml mismatch --corner ss_cold --samples 6 --at temp=105``) repeated it: zero codes of -2, 0, -1, 1, -2 and 0 LSB. The plates held the same difference in the calibration frame and the burst's first frame to within 0.1 mV before every decision, yet in samples 1, 4 and 5 the two frames made the 7th or 8th decision differently on plate differences 0.05 to 0.08 mV apart, and in sample 1 a later decision parted by more than 1.5 mV. The comparator alone showed no cause for that: its offset moved by 0.1 to 0.3 mV between plate common modes of 112 and 100 mV, the two frames' common modes at that bit, and a decision after one of +20 mV and after one of -20 mV had the same threshold to 10 uV (bisections in scratch copies of comparator_offset, eight and six samples at ss_cold, 105 C).

   The cause was ngspice's default tolerance. With reltol = 1e-3, Newton's iterations stop once every node moves by less than 0.1 % of its value, which is up to 1.6 mV on the preamplifier's outputs while they integrate and 0.1 to 0.5 mV on the plates, against 1.5 mV of plate difference for one LSB. Decisions near the threshold then follow the solver's steps. The run decks of samples 1 and 5 above, rerun with only reltol changed, gave raw offsets and zero codes of:

   .. list-table::
      :header-rows: 1

      * - reltol
        - sample 1
        - sample 5
        - run time of one deck
      * - 1e-3 (default)
        - -4 / -2 LSB
        - -7 / -2 LSB
        - 579 s (three runs at once)
      * - 3e-4
        - -5 / 0 LSB
        - -8 / -1 LSB
        - 690 s (four runs at once)
      * - 1e-4
        - -5 / 0 LSB
        - -8 / -1 LSB
        - 975 s (three runs at once)
      * - 1e-5
        - -5 / 0 LSB
        - -8 / -1 LSB
        - 2333 s (eight runs at once)

   Every channel configuration (signoff/tsusyncsampler.toml, bench/crossed_channel.toml) now runs at reltol = 3e-4. In the clean-clone CI run of commit d7bacdb the twenty mismatch samples gave zero codes of -1 to +1 LSB and the zero bench 0 LSB at all four corners (-1 at ff_hot before), and the tone's amplitude error at tt moved from +2.57 to +1.51 %, so the default tolerance had also moved the tone's codes by a few LSB. With the cause found, the pair returned to 1 x 0.35 um units for the top-plate parasitic (D2, attempt 4 under the drawn core). On the channel's options of that change (below, under the channel) the twenty mismatch samples gave zero codes of 0 to +1 LSB, +0.6 V and -0.6 V codes of +1.56 to +1.82 % and raw offsets of -19 to +11 LSB (``signoff sim -j 4 signoff/tsusyncsampler.toml mismatch``, extracted core). The larger raw offset is removed by the calibration as before.

First move of the latch not found
   The plate-load bench first took the earlier of the two regeneration nodes' 0.9 vdd crossings. At ss_cold with 5 mV of input the winning node never crosses, so the measure failed. The bench now takes the point-by-point minimum of both nodes.

Empty noise result
   Under KLU, ``.noise`` printed an empty result, and a ``.save`` line aborted it with "no data saved". The noise deck sets ``.option sparse`` and saves from inside ``.control`` after ``delete all``.

Comparison in the control language
   Inside ``.control``, ``>`` in a ``let`` is read as output redirection, which silently broke the offset bisection. The deck uses ``gt``.

Raw offset
   The kit gives the lvt PMOS about 10.9 mV um of threshold mismatch, so the 6 um^2 input devices leave about 7 mV rms of raw offset (comparator_offset, ten samples at tt). We kept the area, because 26 um^2 a side would add about 30 fF to each top plate against the 25 fF budget, and the offset is calibrated out.

Offset across the conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Monotonic switching lowers the plates' common mode at every step: after step k it is 0.5 V less 0.4 V times the share of the array switched so far, so 0.5 V at the first decision, 0.3 V at the second, 0.2 V at the third, 0.15 V at the fourth and about 0.11 V at the tenth (a little above 0.1 V because the top-plate parasitic takes its share). The calibration removes one constant offset, so what matters for linearity is how far the comparator's threshold moves across the ten decisions of a conversion. A first decision whose threshold differs from the later ones by more than an LSB removes codes at that bit's carries.

The threshold deck (model/thresholds.sp) measures the extracted comparator with both arrays on its plates. The plates are held through 1 Mohm at 0.5, 0.3, 0.2 and 0.1 V, and a bisection on the plate difference finds the threshold at each. The first common mode searches +/-40 mV in 10 steps (78 uV), and each later one +/-6 mV about the one before in 8 steps (47 uV), 34 evaluations of 20 ns in one ngspice run. A result within a step of its window's end fails the run. The same run reads every capacitor of both arrays with AC probes on their bottom plates, so under mismatch the comparator and the arrays belong to one draw (one ``.option seed``). For sample 3 at tt the capacitors came out equal to those of model/ratios.sp to the printed digits. The deck takes 15 s of CPU at tt with no mismatch (13.7 s for the old offset and capacitor decks together) and about 25 s under mismatch (sample 1 of the inl bench).

The benches take the threshold of each decision by interpolating linearly between the four common modes at the common mode computed from the capacitors switched before it (model/extract.py), and the spread is the largest less the smallest of those ten thresholds, in LSB. The model does the same in SystemVerilog. It carries OFFSET_MV (the threshold at 0.5 V) and SHIFT_300_MV, SHIFT_200_MV and SHIFT_100_MV (the change at 0.3, 0.2 and 0.1 V against 0.5 V). With the shifts left at zero it behaves as before, which keeps tb/channel_tb.sv's constant offset of 7 mV working. The inl bench now runs the threshold deck in place of model/ratios.sp, and the model bench takes its capacitors from it as well.

Step limit of the threshold deck
   The old offset deck stepped at most 20 ps, which costs 62 s of CPU for the 34 evaluations. At 100 ps a mismatch sample at tt gave the same thresholds to within one bisection step (47 uV) in 13 s, but the schematic with no mismatch then decided -1.2 mV high, +0.5 and +1 mV low and +2 mV high: a latch that starts balanced is not excited by the differential mode, so the step control lets it regenerate between steps. At 50 ps the same schematic decides every input from 50 uV up the right way, so the deck steps at most 50 ps. At 250 ps the thresholds were off by up to 8 mV.

Bisection on exactly zero
   The old offset deck evaluated 0 V first. The schematic with no mismatch is balanced there, and its latch stayed at the metastable point, so the two outputs were not complementary at the end of the evaluation and the run failed. The first window is now centred on 20 uV, and no later step of the bisection can land on 0 V.

Rest before the evaluation
   The comparator rests 5 ns before each evaluation instead of 10 ns. On the extracted core with no mismatch, both rests gave the same four thresholds at ss_hot and at ss_cold (scratch copies of the deck), and the deck runs 17 % faster.

First figures
   Before any change to the comparator, the inl bench on the extracted core (``signoff sim signoff/tsusyncsampler.toml inl --corner tt --out build/run/inl_tt2 -j 1``, commit 2de3dbc, all ten samples of the row at tt) gave the thresholds (mV), spreads, INL and worst DNL (LSB) and missing codes below. The row misses its stretch limit of 1 LSB of INL in eight of the ten samples, and eight samples have missing codes. A first run with the deck at 100 ps steps (commit 7968d2f, build/run/inl_tt) gave spreads within 0.06 LSB of these and 11 and 10 missing codes in samples 1 and 8.

   .. list-table::
      :header-rows: 1

      * - sample
        - 0.5 V
        - 0.3 V
        - 0.2 V
        - 0.1 V
        - spread
        - INL
        - worst DNL
        - missing codes
      * - 1
        - 4.82
        - 3.77
        - 2.34
        - -0.68
        - 3.35
        - 3.41
        - +3.47
        - 13
      * - 2
        - 1.54
        - 1.57
        - 1.64
        - 1.75
        - 0.13
        - 0.19
        - +0.21
        - 0
      * - 3
        - 6.15
        - 6.83
        - 7.89
        - 10.07
        - 2.38
        - 2.39
        - +2.45
        - 8
      * - 4
        - -19.78
        - -20.60
        - -21.75
        - -24.17
        - 2.67
        - 2.72
        - +2.70
        - 10
      * - 5
        - 1.23
        - 1.54
        - 2.17
        - 3.50
        - 1.38
        - 1.40
        - +1.42
        - 3
      * - 6
        - 4.36
        - 4.38
        - 4.36
        - 4.29
        - 0.06
        - 0.11
        - -0.11
        - 0
      * - 7
        - 16.07
        - 15.21
        - 14.01
        - 11.60
        - 2.73
        - 2.78
        - +2.83
        - 10
      * - 8
        - -8.69
        - -9.56
        - -10.80
        - -13.50
        - 2.92
        - 3.00
        - +2.96
        - 11
      * - 9
        - -5.96
        - -5.65
        - -5.11
        - -3.96
        - 1.21
        - 1.21
        - +1.30
        - 3
      * - 10
        - 7.72
        - 8.54
        - 9.64
        - 12.05
        - 2.64
        - 2.68
        - +2.57
        - 10

   The model bench at the four corners, with no mismatch and the deck at 100 ps steps (``signoff sim signoff/tsusyncsampler.toml model --corner tt --out build/run/model_after -j 1`` and ``--corner ss_cold,ss_hot,ff_hot --out build/run/model_corners -j 2``, commit 7968d2f), gave thresholds of -0.20, -0.22, -0.24 and -0.22 mV at tt, -0.12, -0.09, -0.07 and -0.09 mV at ss_cold, -0.20, -0.22, -0.20 and -0.22 mV at ss_hot, and +0.20, +0.13, +0.48 and +0.92 mV at ff_hot, at 0.5, 0.3, 0.2 and 0.1 V. The spreads are 0.03, 0.03, 0.01 and 0.48 LSB. The model's amplitude agrees with the transistors' by -0.04, -0.20, -0.05 and -0.05 % in the same order, as before. With the deck at 50 ps (commit 2de3dbc, build/run/model_tt2) tt gave -0.18, -0.20, -0.22 and -0.25 mV, a spread of 0.04 LSB.

Cause: preamplifier gain falls with the common mode
   The input pair's own offset does not move. With 10 mV in series with the gate of one side of the input pair, the schematic with no mismatch moved its thresholds by -10.02, -10.00, -10.02 and -10.00 mV at 0.5, 0.3, 0.2 and 0.1 V (tt). With 10 mV in series with the gate of the StrongARM's xlip instead, they moved by 2.25, 2.69, 3.37 and 4.85 mV at tt, by 1.47, 1.54, 1.70 and 2.05 mV at ss_cold and by 3.34, 5.00, 7.09 and 10.25 mV at ff_hot. So the latch's offset reaches the input through the preamplifier's gain, which falls from 4.4 to 2.1 at tt and from 3.0 to 1.0 at ff_hot as the plates go from 0.5 to 0.1 V. The lvt input pair leaves saturation once its drains rise above the plates' common mode plus its threshold, about 0.55 V at a 0.1 V common mode, and the plain nfet pair of the StrongARM only trips at about that level, so at low common modes the last part of the integration has little gain. The latch's mismatch (its input pair alone is about 6 mV rms) then shows as a threshold that moves within the conversion. These runs were scratch copies of the threshold deck on the schematic core with the kit's typical models.

Attempts
   Every attempt kept the input pair, and so the top-plate load, as it was. Each was first compared on the schematic core, in scratch copies of the threshold deck with the headers of inl samples 1, 3, 4, 7, 8 and 10 at tt (the schematic draws other values than the extracted core, so its samples are not those of the table above). The figure is the range of the four thresholds in LSB, listed for those six samples.

   .. list-table::
      :header-rows: 1

      * - comparator
        - range of the thresholds (LSB)
        - worst
      * - as built
        - 1.58, 0.73, 0.94, 1.60, 0.10, 0.95
        - 1.60
      * - 1: tail of 0.5/0.5 um, half the current, for a longer integration
        - 1.67, 0.80, 1.16, 1.72, 0.26, 0.92
        - 1.72
      * - 2: StrongARM pair xlip and xlin as nfet_01v8_lvt, same 2/0.3 um
        - 0.41, 0.64, 0.15, 0.35, 0.53, 0.56
        - 0.64
      * - 3: the same lvt pair at 4/0.5 um
        - 0.17, 0.25, 0.02, 0.17, 0.25, 0.35
        - 0.35
      * - 3: the same lvt pair at 8/1 um
        - 0.04, 0.11, 0.05, 0.05, 0.10, 0.29
        - 0.29

   A longer integration does not help, because the gain of a dynamic preamplifier is set by its trip level over its overdrive and not by the time it takes. A lower trip does, because the input pair then stays saturated to the end of the integration at every common mode, and a larger latch pair adds its smaller offset on top. Attempt 2 changes only the implant over two devices of the drawn latch row, so it is the one carried into the design and the layout (design/comparator.spice, layout/comparator.py). Attempt 3 meets 0.5 LSB in every sample tried, but the 4/0.5 um and 8/1 um devices do not fit the drawn StrongARM row, whose neighbours sit at the minimum spacing on both sides. Drawing it needs a row of its own, which moves the comparator's inputs, and that is left open.

Attempt 2 on the drawn core
   With the lvt latch pair drawn (commit ef09e5a), the inl bench on the extracted core (``signoff sim signoff/tsusyncsampler.toml inl --corner tt --out build/run/inl_lvt -j 1``) gave the figures below. The device type changes the draw of every sample, so the raw thresholds are not those of the first table. The spread is 0.10 to 1.21 LSB against 0.06 to 3.35 LSB before, and INL is 0.19 to 1.21 LSB against 0.11 to 3.41 LSB. Only sample 1 still has missing codes (3, against 13), and it alone misses the stretch limit of 1 LSB of INL. Samples 1, 4 and 10 keep spreads above 0.5 LSB, so the limit of 0.5 LSB of spread is not met in every sample. After three attempts these figures stand, and attempt 3's larger latch pair is the step that is left.

   .. list-table::
      :header-rows: 1

      * - sample
        - 0.5 V
        - 0.3 V
        - 0.2 V
        - 0.1 V
        - spread
        - INL
        - worst DNL
        - missing codes
      * - 1
        - 10.53
        - 10.18
        - 9.73
        - 8.54
        - 1.21
        - 1.21
        - +1.30
        - 3
      * - 2
        - -6.74
        - -6.81
        - -6.83
        - -7.00
        - 0.16
        - 0.19
        - +0.21
        - 0
      * - 3
        - -1.89
        - -1.73
        - -1.57
        - -1.21
        - 0.41
        - 0.45
        - +0.47
        - 0
      * - 4
        - 6.70
        - 6.44
        - 6.04
        - 5.32
        - 0.84
        - 0.86
        - -0.87
        - 0
      * - 5
        - -13.07
        - -12.95
        - -12.78
        - -12.43
        - 0.39
        - 0.38
        - -0.43
        - 0
      * - 6
        - 9.20
        - 9.22
        - 9.11
        - 8.89
        - 0.20
        - 0.19
        - -0.23
        - 0
      * - 7
        - 14.75
        - 14.86
        - 15.03
        - 15.47
        - 0.44
        - 0.52
        - +0.53
        - 0
      * - 8
        - -3.14
        - -3.12
        - -3.10
        - -2.98
        - 0.10
        - 0.19
        - -0.17
        - 0
      * - 9
        - -7.28
        - -7.26
        - -7.19
        - -7.03
        - 0.16
        - 0.20
        - +0.21
        - 0
      * - 10
        - -24.08
        - -24.25
        - -24.46
        - -24.95
        - 0.53
        - 0.55
        - -0.62
        - 0

   The drawn core with the lvt latch pair passes KLayout's and Magic's DRC and Netgen's LVS, and its rows give a decision time of 2.68, 6.12, 4.44 and 1.73 ns at tt, ss_cold, ss_hot and ff_hot (2.97, 6.81, 4.90 and 1.91 ns before), held amplitudes of -1.16, -1.74, -1.74 and -0.98 % and a top-plate parasitic of 28.1, 28.9, 29.1 and 27.3 fF as before. Both planted faults are still caught (``signoff run signoff/core.toml --out build/run/core -j 2``, SIGNOFF OPEN on plate_parasitic alone). The comparator's block benches on the schematic (``signoff sim bench/blocks/comparator.toml comparator_noise comparator_decide comparator_kickback comparator_plate --corner tt,ss_cold,ss_hot,ff_hot --out build/run/blocks_lvt -j 1``) give decision times of 1.30 to 5.00 ns (1.47 to 5.58 before), noise of 0.16 to 0.36 mV against 0.47 mV (0.15 to 0.34 before, ff_hot the largest), kickback of at most 0.006 mV and a reset-state plate load of 2.12 to 2.54 fF as before. The lower trip shortens the integration, which costs the small rise in noise, and the model's noise estimate is now 0.36 mV.

   The model bench at the four corners (``signoff sim signoff/tsusyncsampler.toml model --out build/run/model_lvt -j 2``, commit df80b41) gives thresholds of -0.25, -0.23, -0.25 and -0.23 mV at tt, -0.10, -0.12, -0.10 and -0.12 mV at ss_cold, -0.25, -0.23, -0.25 and -0.23 mV at ss_hot and -0.49, -0.51, -0.53 and -0.56 mV at ff_hot, at 0.5, 0.3, 0.2 and 0.1 V, so spreads of 0.01, 0.01, 0.01 and 0.04 LSB (ff_hot was 0.48 LSB before). The model's amplitude agrees with the transistors' by -0.04, -0.20, -0.05 and -0.05 %, as before.

Figures with the switch's new recharge device
   The wider recharge device of the switch (see "Junctions and rails in the extracted core") came in after these runs. It changes the extracted core's device list, and with it the mismatch draw of every comparator device, so the samples of the CI run of commit 942e395 (``bash .ci/run`` on a clean clone) are other comparators than those of the table above. That run gives spreads of 0.06 to 1.01 LSB, INL of 0.10 to 1.08 LSB and worst DNL of -0.94 to +1.04 LSB. Samples 4, 5, 9 and 10 have spreads of 0.93, 1.01, 0.61 and 0.56 LSB, and sample 5 alone has a missing code and misses the stretch limit of 1 LSB of INL. The model bench gives spreads of 0.01 to 0.03 LSB at the four corners. These figures stand, with the spread and the INL row in signoff/pending, and a larger lvt latch pair in a row of its own is the step that is left.

With the drawn arrays
   Every unit of the extracted arrays draws its own mismatch, and the extracted netlists add devices, so from the CI run of commit 9bb0bc6 on each sample of the inl bench draws other numbers for the same comparator. In the CI run of commit ba2336c the spread is 0.03 to 1.45 LSB, with samples 3, 5, 6, 8, 9 and 10 over 0.5 LSB, INL is 0.32 to 1.46 LSB, the worst DNL -0.94 to +1.55 LSB, and sample 3 misses three codes. The arrays' own share is small: the MSB's excess over its weight in those samples lies between -0.05 and +0.22 LSB (``msb_excess_p_lsb`` and ``msb_excess_n_lsb`` in the inl bench's log).

Bootstrapped switch
-------------------

Overstress at the release, full-scale input
   With 0.9 V at the input and ss_cold, the top plate follows the gate down through the top device only until pgate rises, and stopped near 1.68 V with the gate at 0 V. The early bottom-plate pull-down then turned on, and its gate overlap kicked the floating top and bottom plates up by about 55 mV, so top minus gate peaked at 1.724 V against vdd + 0.1 V (bootswitch_track with a pair held at 0.9 and 0.1 V, stress margin -23.6 mV). The early pull-down and its delay chain are removed, the late pull-down alone grounds the bottom plate 150 ps (ff_hot) to 360 ps (ss_cold) after track falls, and the cascode (8 um) is wider than the discharge device (6 um), so the fast gate fall carries the top plate down with it. The margin is now 22.5 mV at ss_cold and 13.9 mV at ss, 1.95 V, -40 C, set by overshoot on logic nodes. Seven intermediate cuts (a smaller delay cap, no delay cap, narrower starving or discharge devices, a weaker track inverter) either missed the stress row or moved the held gain to -0.33 to +0.51 % at ff_hot.

Pull-ups in the tracking path
   While the switch tracks, the tone's current flows through the cdac's lvt pull-ups, which were sized for the MSB step alone (0.35 ns of R x C). With the real cdac on vref the input time constant was 1.317 ns at ss_hot. Pull-ups of 1 um per unit cap give 0.087 ns at ss_cold and a whole time constant of 1.117 ns at ss_cold and 1.142 ns at ss_hot (bootswitch_tau), at most 1.2 ns. The switch itself stays at 16 um, because 12 um gave 125 ohm at ss_hot.
Leaking boost
   A pgate pull-up gated by track saw a source-gate voltage equal to the input while tracking and leaked, so the boosted gate drooped 120 mV at ff_hot (bootswitch_track). pgate is now released to vdd and never to the top plate, and the droop is about 1 mV.

Bottom plate released at the wrong time
   Delaying the bottom-plate pull-down by 0.5 ns left the bootstrap capacitor's top at vin plus the boost while the gate was already grounded, 0.45 V over the device-voltage limit (bootswitch_track). Pulling down on trackb itself dragged the input and cost 0.7% of differential gain. Two small inverters and 9 fF now delay it by 100 to 260 ps, and the gain error is 0.02% at tt (bootswitch_sample).

Kick at turn-on
   Charging the gate fast kicked the bottom plate to -0.25 V (bootswitch_track). A current-starved late signal now holds the bottom plate for 0.7 to 2.8 ns after track rises, and the start device is weak and long.

Delay stages outside the rails
   Long-channel delay inverters injected charge that pushed their nodes 0.1 V outside the rails. Current-starved stages whose long device has a fixed gate, with 9 fF loads, replaced them. A 9 fF capacitor on pgate also removed a 0.15 V spike above vdd from its release device.

Load on the input node
   An extra 53 fF on the bottom plate loaded the input and raised the tracking time constant to 1.11 ns against 1.1 ns (bootswitch_ron at ss_hot), so it was taken out.

Junctions and rails in the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch's own stress bench (bootswitch_track) compares terminal pairs on the schematic and leaves out bulks and rails. ``make stress`` looks at the rest on the extracted core. It runs bench/core/stress.sp through bench/core/stress.toml (not part of CI) at ss_cold, ff_hot and ss at 1.95 V, -40 C (the corner ss_cold_high_supply), each with both inputs held at 0.1 V and at 0.9 V through 500 ohm. One run is a whole sampling cycle: 8 periods of tracking, the sampling edge and the release, 12 periods of hold with ten comparator clocks while the top plate recharges, and the next tracking start. The plates carry cdac on vref and the cmgen switches as in the core's hold bench, with the DAC inputs held low. bench/core/junctions.py then reads the core's extracted subcircuit and the voltages of every core net, and reports the worst of each of these, with the device or node, the corner, the inputs and the time:

- n+ source and drain against the p bulk of every NMOS,
- p+ source and drain against the n-well of every PMOS,
- every n-well (each PMOS bulk net) against the substrate at vss,
- any diode of the extracted netlist (Magic extracts none here),
- every core net above vdd and below vss.

Bias is taken at the device terminals, so the kit's body resistors are not looked into. The target fails when a run is missing or unreadable, or when any junction passes 400 mV forward. The six runs took 165 s of CPU before the mend and 189 s after it (one ngspice run 27 s at ff_hot, the post-processor 1.4 s), and 89 and 101 s of wall time at the default ``JOBS=2``.

The first run, on the design of commit 1243c6e (``make stress`` at commit 0afe93e), failed on one junction. All figures are worst forward bias or excursion in mV:

.. list-table::
   :header-rows: 1

   * - Corner, inputs
     - NMOS junction
     - PMOS junction
     - n-well
     - above vdd
     - below vss
   * - ss_cold, 0.1 V
     - 144
     - 259
     - -1341
     - 147
     - 144
   * - ss_cold, 0.9 V
     - 141
     - 194
     - -1406
     - 725
     - 141
   * - ff_hot, 0.1 V
     - 151
     - 428
     - -1522
     - 122
     - 151
   * - ff_hot, 0.9 V
     - 76
     - 309
     - -1641
     - 602
     - 76
   * - ss, 1.95 V, -40 C, 0.1 V
     - 156
     - 365
     - -1585
     - 189
     - 156
   * - ss, 1.95 V, -40 C, 0.9 V
     - 130
     - 235
     - -1715
     - 683
     - 130

Every PMOS figure over 300 mV is the recharge device xcharge, whose vdd source sits in the boost well on ``top``. At low inputs the top plate tracks at the input plus the boost, which is 0.86 vdd after charge sharing with the gate node, so at ff_hot it sits 0.17 V under vdd for the whole tracking window. The gate fall then drags it another 0.25 V down through xtop before pgate is released, and the weak recharge device (0.42/1 um) took 45 to 68 ns to bring it back within 10 mV of vdd. On the schematic block bench the same junction reached 563 mV at ff_hot with the bottom plate at -309 mV (a scratch copy of bootswitch_track that prints vdd less ``top`` for the pair held at 0.1 V, ``signoff sim`` at ff_hot). The n-wells stay at least 1.34 V reverse-biased. The highest node above vdd is the boosted top plate itself, which the terminal-pair rule covers, and the lowest below vss are the bottom plate (-156 mV) and the comparator's ``outp`` at a decision (-144 mV).

Top plate recharge
   xcharge is now two fingers of 1/0.15 um with ``top`` on the shared middle strip. As the gate falls, the wider device pulls the top plate back towards vdd against xtop, and it brings the plate within 10 mV of vdd 0.7 to 2.6 ns after the edge (45 to 68 ns before) at 0.1 V. The same ``make stress`` at commit 9f02125 gives:

   .. list-table::
      :header-rows: 1

      * - Corner, inputs
        - NMOS junction
        - PMOS junction
        - n-well
        - above vdd
        - below vss
      * - ss_cold, 0.1 V
        - 143
        - 211
        - -1389
        - 147
        - 143
      * - ss_cold, 0.9 V
        - 140
        - 159
        - -1441
        - 726
        - 140
      * - ff_hot, 0.1 V
        - 65
        - 267
        - -1683
        - 122
        - 80
      * - ff_hot, 0.9 V
        - 85
        - 210
        - -1740
        - 628
        - 85
      * - ss, 1.95 V, -40 C, 0.1 V
        - 106
        - 282
        - -1668
        - 189
        - 106
      * - ss, 1.95 V, -40 C, 0.9 V
        - 132
        - 183
        - -1767
        - 689
        - 132

   The worst junction is now xcharge's vdd source at 282 mV (ss, 1.95 V, -40 C, 0.1 V). What remains is the dip at the sampling edge, before the wider device catches the plate, since during tracking at 0.1 V the plate now sits only 0.06 to 0.11 V under vdd (0.06 to 0.17 V before). No core net goes more than 143 mV below vss (``outp`` at a decision), and the bottom plate is no longer the lowest net at any corner. The block benches on the schematic, before (commit 1243c6e) and after (commit 2a6dfdf), with ``signoff sim -j 2 bench/blocks/sampler.toml bootswitch_ron bootswitch_tau bootswitch_track bootswitch_hold bootswitch_sample --corner tt,ss_cold,ss_hot,ff_hot``:

   .. list-table::
      :header-rows: 1

      * - Figure (limit)
        - before
        - after
      * - Ron at 0.7 V, ss_cold / ss_hot (110 ohm)
        - 66.4 / 96.1 ohm
        - 66.0 / 95.0 ohm
      * - Time constant with cdac, ss_cold / ss_hot (1.2 ns)
        - 1.119 / 1.145 ns
        - 1.119 / 1.143 ns
      * - Boost droop, worst ff_hot (50 mV)
        - 1.6 mV
        - 6.6 mV
      * - Stress margin, worst tt (0 mV)
        - 17.6 mV
        - 17.6 mV
      * - Stress margin, ss, 1.95 V, -40 C (0 mV)
        - 13.9 mV
        - 13.9 mV
      * - Gate fall, worst ss_hot (100 ps)
        - 59.7 ps
        - 60.3 ps
      * - Hold, ff_hot (400 uV)
        - 28.2 uV
        - 29.3 uV
      * - Open switch on the plate, worst ss_hot (12 fF)
        - 11.6 fF
        - 11.6 fF
      * - Held gain error, worst ff_hot (0.4 %)
        - -0.22 %
        - -0.16 %

   The stress margin at ss, 1.95 V, -40 C comes from bootswitch_track alone with ``--corner ss_cold --at vdd=1.95``. At the two closest crossings of ``make crossed`` (``signoff sim bench/blocks/crossed.toml bootswitch_ron bootswitch_tau --corner ss_hot_low,ff_hot_high``, commit 9f02125) Ron is 99.8 ohm at ss, 1.6 V, 105 C with low passives and the time constant with cdac 1.059 ns at ff, 1.95 V, 105 C with high passives, against 102.0 ohm and 1.060 ns in the table of crossed corners below. The droop grows to 6.6 mV at ff_hot, far inside its limit, and the boost there rises from 1.687 to 1.716 V (vgs_start of bootswitch_track). We did not trace either change further.

Guard ring around the boost well
   Each boost well is ringed by a p+ tap on vss, 0.29 um wide and 0.19 to 0.30 um outside the well, so that current injected into the substrate by the well's junctions is collected at vss before it reaches the held plate's n+. The ring is continuous in tap and li. The gate and pgate tracks cross its lower left in met1, so its met1 strap runs along the top, the right side and the left side above the gate track, and joins the vss line of the soften cap. The first ring failed DRC: mcon spacing at two corners (KLayout ct.2, Magic mcon.2), and met1 spacing where the core's comparator vdd rail reaches 100 nm into the switch cell (m1.2). The corner contacts are now left to the side columns and the ring's right side sits 110 nm further in. The wider recharge device's first layout put its gate drop over a plate strip of the switch, which added 3.1 aF to topp (Magic's extraction, ``signoff extract signoff/core.toml``). The drop now sits over an input strip, and topp has 0.3 aF less than before.

   ``signoff run signoff/core.toml --out build/run/core -j 2`` at commit 9f02125 passes DRC (KLayout and Magic) and LVS (78 devices and 10 ports), and catches both planted faults (plate_beside_track -2.35 to -2.71 %, comparator_plain_pair 20.7 ns at ss_cold). The patch of plate_beside_track applies unchanged. The core stays 1915.7 um^2. The rows, against the same rows before (``signoff sim signoff/core.toml plate_load hold`` at the four corners on the layout of commit 1243c6e):

   .. list-table::
      :header-rows: 1

      * - Row (limit)
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - Held amplitude before (2 %)
        - -1.164 %
        - -1.738 %
        - -1.739 %
        - -0.980 %
      * - Held amplitude after
        - -1.126 %
        - -1.730 %
        - -1.738 %
        - -0.931 %
      * - Top-plate parasitic before (25 fF, open)
        - 28.136 fF
        - 28.929 fF
        - 29.057 fF
        - 27.346 fF
      * - Top-plate parasitic after
        - 28.135 fF
        - 28.929 fF
        - 29.056 fF
        - 27.345 fF
      * - Decision time after (12 ns)
        - 2.97 ns
        - 6.81 ns
        - 4.90 ns
        - 1.91 ns

   The top-plate parasitic stays open in signoff/pending as before, and the comparator did not change, so its decision times are those of the CI runs.

Clock gate
----------

Skew from one NAND
   A single NAND as the I and Q merge gave 13 ps of skew at ss_cold from its stack's inner node (clkgate_skew). Two NANDs in parallel with swapped inputs give each path one top and one bottom device, and the skew is below 0.1 ps.

Phase change while armed
   A phase change while arm was high could glitch track through the select gates. A latch that is transparent only while arm is low now holds phase.

Slow comparator clock
   clkc rose in 1.1 ns at ss_cold straight from the clock-gate cell (clkgate_frames). A clkbuf_2 after it gives 0.56 ns.

Measures after a control block
   ``.meas ... param=`` lines gave no value in decks that also run from a ``.control`` block, so the block benches compute their derived figures inside ``.control``.

Array and common mode
---------------------

Trapezoidal ringing
   With ngspice's default trapezoidal integration a kit buffer left a capacitor current alternating by 2.7 uA each step for hundreds of ns, which showed as false supply current and 0.2 mV of false error on a floating plate (cdac_step and cdac_track at tt). Every deck now runs with ``method=gear``, and the results did not move when the tolerances were tightened to reltol 1e-5.

Plate difference in cmgen
   vcm is still recovering when calsw falls, and each plate lags it by Ron times C. With 1 um switches the spread of Ron under mismatch left the plates up to 94 uV apart at ss_hot (cmgen_settle, ten samples). Switches of 2 um bring that to 14 uV, and ff_hot is now the worst corner at 40 uV from charge injection.

vcm decoupling
   The plates dump up to 1.4 pC onto vcm when calsw closes, and below about 15 pF a larger decoupling capacitor recovers more slowly than it gains in charge sharing. The decoupling stays at 0.2 pF, and the divider was lowered from 79 to 71 kohm, which brought the worst vcm error from 8.0 to 4.9 mV at ss_hot (cmgen_settle).

Channel
-------

Two output vectors in d_cosim
   The sequencer has 37 outputs, more than one 32-bit vector of the Verilator shim can carry, so the wrapper has two. d_cosim's third bracket holds inouts, so both vectors go in the second bracket, narrower first, as Verilator orders them. The Makefile checks that order in the generated outputs.h.

Wrong decisions near the end of a conversion
   With trapezoidal integration the first whole-channel run of the zero bench at tt converted 0 V with a residual of 3 LSB. The held differences were right to a few uV, yet the comparator decided 1.5 mV the wrong way at the last bit, in opposite directions in the calibration and the sample frame. With ``method=gear`` the same run gave codes of 512 and 511, so we put it down to the ringing described above. The same symptom came back under mismatch with gear, where the cause was the solver's tolerance (see the comparator's notes).

Power measure on a linearized plot
   ngspice printed every measure of the power deck twice, once more after ``linearize`` in the control block, and the two differed in the fifth digit. We take the first, made on the real time steps. The first power run also used ``par()`` expressions, whose vectors ``.save`` had dropped. The power deck now integrates the supply currents alone, frames.py reads the first value of each measure, and it multiplies by the corner's voltages.

Run time over its aim
   The CI run of commit d7bacdb added up to 22349 s of CPU time (6.2 hours) against the 2.5 hours aimed at, about 150 s a simulated microsecond. ngspice's statistics (``rusage all``) for the zero deck at tt on the extracted core showed why: 501 MOSFETs, most of them in kit cells, 2804 equations, 91762 Newton iterations over 20351 accepted and 5912 rejected steps, and 72 % of the time in evaluating the devices. Changes were tried one at a time on that run deck (commit d7bacdb's, 2.6 us, in a scratch copy with signoff's .spiceinit, four to six runs at once on the 8-core machine), judged by run time and by the zero bench's figures:

   .. list-table::
      :header-rows: 1

      * - Change, added to the one above unless marked
        - Newton iterations
        - accepted steps
        - run time
        - residual / raw offset
      * - none (reltol = 3e-4, gear)
        - 91762
        - 20351
        - 406 s
        - 0 / 0 LSB
      * - steps of up to 5 ns, not only the 0.5 ns print step
        - 83340
        - 16854
        - 370 s
        - 0 / 0 LSB
      * - device bypass (``bypass=1``)
        - 83266
        - 16865
        - 259 s
        - 0 / 0 LSB
      * - KLU solver (``klu``)
        - 83381
        - 16882
        - 185 to 205 s
        - 0 / 0 LSB
      * - ideal clock, reset and start edges instead of the bench's kit buffers
        - 68741
        - 14369
        - 173 s
        - 0 / 0 LSB
      * - instead: steps of up to 20 ns
        - 83380
        - 16876
        - 190 s
        - 0 / 0 LSB
      * - instead: ``itl4=20``, or ``maxord=3``
        - 83381, 84356
        - 16882, 16883
        - 185 s, 220 s
        - 0 / 0 LSB
      * - instead: trtol 7 (``set xtrtol=7``; XSPICE lowers it to 1)
        - 44388
        - 8609
        - 140 s
        - -2 / -1 LSB
      * - instead: trtol 3
        - 59320
        - 11552
        - 177 s
        - 0 / -1 LSB

   Run times also depend on how many runs shared the machine. Bypass and KLU make each Newton iteration cheaper; the other changes take fewer of them. A looser truncation-error tolerance moves the codes, so trtol stays at XSPICE's 1. A tighter one does not: with chgtol at 1e-15 instead of 1e-14, on the final deck, the zero deck gave the same residual and raw offset (0 and 0 LSB) and a held difference within 1 uV, in 130267 iterations against 68741. The two mismatch samples that reltol had moved (ss_cold, 105 C, samples 1 and 5) were rerun with bypass and 5 ns steps: zero codes 0 and -1 LSB, raw offsets -5 and -8 LSB and +/-0.6 V codes of +2.08 %, as in the CI run of d7bacdb, with held +0.6 V differences within 0.02 mV of it. Both channel configurations now use ``klu bypass=1``, every channel deck steps up to 5 ns, and the bench drives clk0, clk90, rst_n and start from its sources with 100 ps edges (now through 75 ohm, the output resistance of a clock-tree driver, which changed neither the codes nor the run time). Together that is 2.3 times faster on the zero deck. In clean-clone CI runs the summed CPU time fell from 22349 s (commit d7bacdb) to 9127 s with these changes (commit 5a0953a), still over the 2.5 hours aimed at, and to 8356 s (2.32 hours, 1327 s of wall time) once the core's hold bench was mended too (commit 2daca76, see the drawn core's notes). The next run of the same design (commit fd968d9, equal figures) took 9350 s (2.60 hours) and 1525 s of wall time, so the sum sits on the aim and moves with the machine's load. The zero deck's four runs took 166 s each on average among CI's eight at once, and the one at tt 115 s with one other run beside it, so .ci/run now leaves two cores free where there are more than four: the CI run of 485a0a1 took 1829 s of wall time and 8631 s of CPU time (2.40 hours), within the spread of the runs with eight at once and 29 s over the 30 minutes of wall time aimed at. The run of 588b2a0, the same again with six at once, took 1744 s of wall time and 8785 s of CPU time (2.44 hours). Four runs of the same design thus gave 8356 to 9350 s, around the 2.5 hours aimed at. Most of a quiet period's 168 time steps fall on the four clock edges, where clkgate's kit cells switch on every edge of the free-running clocks (the zero deck's steps by phase of the period), so that is where a faster channel bench would come from.

Run time with the model, logic and flow benches
   The model bench costs about 330 s of CPU time a corner at tt, 280 s of it in its transistor pair, and the flow about 530 s, mostly in OpenROAD's pin access before global and detailed routing. With these, the inl bench and the earlier 8356 to 9350 s of the channel, a CI run would have passed the 3 hours of CPU time allowed. Two cuts were tried on the model's transistor pair: steps of up to 0.25 ns in place of 0.1 ns in its sampling deck took that deck from 49 to 27 s at tt (two runs side by side) and moved the time constant by 0.8 %, which we kept, and a tone that starts only two periods before the burst, which saved nothing (280 s either way), so the pair runs the tone benches' tone from time zero as before. A power run with 0 V in place of the tone gave 12.26 uW against 12.28 uW and still took 613 s, so the power bench keeps its tone. The detuned bench now ends with the second pair's I code, 20 periods earlier, because the flag rises on that code's difference at its phase at every corner, and the same comparison on Q is checked by the logic bench on the model. The CI run of commit 06e0ba6 then took 10547 s of CPU time (2.93 hours) and 2139 s of wall time with six runs at once, and that of 68d49ef, with the same figures, 12133 s (3.37 hours) and 2420 s. With at most four runs at once (commit 6a81d60) it took 12296 s and 3434 s, so fewer runs at once did not lower the sum, and .ci/run went back to six. The sum moves with the machine's load and stayed open in signoff/pending.

Run time with bursts on demand
   Each channel deck now pulses ``start`` in calibration, so its burst follows the calibration frame at 23 T in place of 43 T, and every deck is 20 periods (0.83 us) shorter: the zero deck runs 1.8 us, the tone deck 4.3 us and the mismatch deck 3.4 us. The threshold deck adds about 2 s a corner to the model bench and about 20 s a sample to the inl bench. The CI run of commit 942e395 on a clean clone took 4810 s of CPU time (1.34 hours) and 1053 s of wall time with six runs at once, well inside the 10800 s allowed and the 9000 s aimed at. Its channel ran at about 33 s of CPU a simulated microsecond (the zero deck 60 s at each corner, the tone deck 138 to 168 s, a mismatch sample 78 to 124 s, from the run folders' file times), against the 64 s of the earlier runs, so most of the drop is the machine's and not the shorter decks'. Had every part run at the earlier rate, the same run would have taken about 9300 s, still under 10800 s, so CI time is no longer a pending row. A second clean-clone run, of commit e650454, which changed only documents, plots and the pending list, gave the same figures in 6040 s of CPU time and 1310 s of wall time.

Verdict check in CI
   The CI run of commit 06e0ba6 exited with status 1 although signoff/tsusyncsampler.toml ended SIGNOFF PASS and signoff/core.toml SIGNOFF OPEN with its one pending row. .ci/run accepted a last line of exactly "SIGNOFF PASS", and signoff prints the configuration's name and counts after it. The check now accepts any last line that starts with "SIGNOFF PASS" or "SIGNOFF OPEN".

Model
-----

The model (model/channel_model.sv) takes its parameters from three block decks under model/, run by bench/model.py at each corner on the extracted core, cdac, cmgen and clkgate. Figures below are from ``signoff sim signoff/tsusyncsampler.toml model``, ``inl`` or ``array`` at the corners given.

Capacitors from the charge of each step
   The first capacitor deck switched each bit of an array with its top held at 0.5 V and integrated the top source's current over the step. At tt it gave 2.61 fF for the LSB and 2.85 fF for the dummy against 2.645 fF, 171.5 fF for bit 6 against 169.3, and the figures moved by up to 0.8 fF when the step limit went from 0.2 to 0.02 ns. A mismatch sample moves a unit by about 0.012 fF, so that was no measure at all. The deck now puts an AC probe on each bottom plate in turn, on the array's inner net by its flattened name (xarrayp.bp8), and reads the current into the held top: 677.12 fF for bit 8, 2.645 fF for the LSB and the dummy, exact to the kit's value at tt.

Time constant from a step
   The first sampling deck took the time constant from the 1/e and 1/e^4 points of a step, and the sampling instant from a slow ramp. At ss_hot it read 1.68 ns, and the model's amplitude came out 0.86 % below the transistors'. Two causes: the first frame ran straight from the operating point with the bootstrap capacitor never charged, which tracked 2 % low at ss_hot, and a step's tail is set by the slowest pole (the pull-ups' R x C), while the tone sees the whole network at 24 MHz. A slow ramp also put the sampling instant 0.2 ns earlier than a ramp as steep as the tone's zero crossing. The deck now rests the switches first, then takes an I and a Q sample of the tone itself through clkgate, and sets the one pole from the held amplitude and the sampling instant from the held phase. With four periods of rest, ss_hot gave a held amplitude of -1.74 %, the core bench's own figure, and 1.26 ns. Two periods of rest and steps of up to 0.25 ns, which the deck now uses, give 1.29 ns there and move the held amplitude by about 0.02 %.

Comparator offset straight after the operating point
   The offset deck's first evaluation came 1 ns after the operating point, and read 3.3 to 3.5 mV at ss_hot against -0.19 mV at tt, with hold resistors of 1 Gohm and of 1 Mohm alike. The channel's zero bench gives a raw offset of 0 LSB there. With the comparator resting 10 ns (or 30 ns) before each evaluation it reads -0.19 mV at ss_hot, so the early evaluation caught the comparator before its reset had settled.

Noise in the code density
   With the comparator's noise estimate (0.34 mV, 0.22 LSB rms) in the staircase, eight conversions a code gave a DNL of -0.62 to +0.66 LSB and an INL of 0.46 to 0.57 LSB (two samples at tt), almost all of it counting noise: pairs of neighbouring codes held 4 and 12 conversions. The INL is a static figure, so the inl bench runs the staircase without noise, sixteen steps a code, and the same two samples give 0.12 and 0.13 LSB.

A Q that the transistors would not give
   With clk90 held low, ``track`` never falls in a Q frame. The model still subtracted each DAC step from the tracked plate difference, so its successive approximation converged on the tracked input and gave a plausible Q (the I code of a DC input, 196 for +0.3 V). On transistors the switch holds the plates on the input through every decision, the DAC steps die away within a few time constants, and every decision sees the input's sign: a scratch copy of the channel benches with clk90 held low (extracted core, tt, commit 02a717d) gave Q codes of +511 and -512 for +0.3 and -0.3 V. While the plates still follow the input, the model now compares the tracked difference alone, and tb/clock_tb.sv, run by the logic bench, checks both signs (16 failures on the model before the change, none after).

Sequencer
---------

Short start pulses
   ``start`` was sampled on the falling edges of clk0 only, so a pulse shorter than a period could fall between two edges and run no burst (D4). In the logic bench, 10 of 12 pulses of 5 ns spread over the period were lost. The rising edge of ``start`` now sets a capture flop, which is synchronised on two falling edges, and every one of the twelve runs exactly one burst.

Refused start hiding the next one
   The first capture flop was cleared by the synchroniser's second stage, from the second to the fourth falling edge after a start edge, whatever became of the start. The design review found (P3, E4) that a start refused at the end of a burst thus hid a start given half a period after ``busy`` fell, and starts at 16.6 T and 19.0 T of the calibration frame ran no burst while 19.0 T alone did. The capture is now held clear only during the one period in which its request is taken, held or refused (the synchroniser's second stage high and a third stage still low), so the least spacing of two edges that both count is 3 periods in the RTL, and 3 periods and 4 ns with the routed sequencer's delays at the slow corner (3.0 ns of them). With the old clear put back, the logic bench lost the start given 3 T and 4 ns after a refused one (1 failure).

Starts lost around calibration and bursts waiting a frame
   ``busy`` rose only with ``cal``, 2 to 3 periods after the release of ``rst_n``, and a start in that time or in calibration was dropped (E5). A start between 16.5 T and 17.5 T of a frame was synchronised on the frame-end edge itself and waited a whole frame more (E6). Frames no longer run free. ``busy`` is now high from the release, a start in calibration is held and its burst follows the calibration frame, and a start from idle begins its frame on the rising edge after the synchroniser, 1.5 to 2.5 periods after its edge. The calibration frame's last falling edge takes a request that ends on it, so every start up to 18.5 T of the calibration frame runs its burst at 20 T. The logic bench checks starts at 16.5, 17.0, 17.5 and 18.5 T of the calibration frame and just after 18.5 T. The channel benches pulse start at 10 T, in calibration, and their burst begins at 23 T in place of 43 T.

Glitch on arm at reset
   In the first version of start on demand, ``arm`` was low while a rising-edge register (the frame has begun) was high and a falling-edge one (the sampling edge is near) was low, both cleared by reset. A reset between 7.5 T and 8 T could clear the second before the first, and ``arm`` fell for an instant: Icarus showed it as a falling edge of ``arm`` outside a frame when the logic bench reset a burst. The falling-edge register now means "the window is open", is high while idle and clears to low, so a reset can only raise ``arm``.

Model unknown after a reset declared low
   With ``logic rst_n = 1'b0;`` in a testbench and a release before clk0's first falling edge, no clear saw an edge, and the model's outputs stayed unknown for good (E7). In event simulators the sequencer now holds its internal reset high until every process waits (an ``initial #0``) and then hands it ``rst_n``'s level, which makes the missing edge. Synthesis (``SYNTHESIS``) and Verilator take ``rst_n`` as it is. tb/reset_tb.sv runs the model with that reset beside one driven from x to 0, and without the change it counted 3898 unknown outputs.

Decision to flag after start on demand
   The first routed runs of start on demand gave +0.36 and then -0.036 ns of setup slack at the slow corner (``make flow``), the second after a change of ``arm`` alone. The second missed on the known path from ``decision`` through the offset subtraction and the pair difference to ``flag``. The path moves by tenths of a nanosecond with each synthesis. The code and the pair difference are now formed for both values of the last decision before it comes, and the decision only picks one, which gives 2.43 ns of setup slack at the slow corner and 0.10 ns of hold slack at the fast one (commit 3c5f70e). The worst path now ends on ``code[9]``.

Adders in the flow
   With the kit's full-adder cells the path from the decision through the offset subtraction and the pair difference to ``flag``, which has the half period before a falling edge, missed by 5.7 ns at the slow corner after routing. The flow maps the arithmetic from gates instead (``ADDER_MAP_FILE`` empty), and the routed sequencer then had 0.19 ns of setup slack at the slow corner with the 5 % derate. That path is the one to watch if the logic grows.

Drawn core
----------

The core is drawn by layout/core.py (run by ``make layout``), with the switch in layout/bootswitch.py, the comparator in layout/comparator.py and the transistors, taps and MIM caps in layout/devices.py. Figures below are from ``signoff run signoff/core.toml`` or ``signoff sim signoff/core.toml``, on the extracted netlist (capacitance only), unless a block's own scratch extraction is named.

MIM bottom plates and met3
   Magic treats any met3 edge within 1.34 um of a capm as unrelated metal unless it is the plate that surrounds the capm, and it wants via2 at least 0.1 um clear of the capm. The first drawings put contact tabs on the bottom plates and failed capm.11 and KLayout's m3 rules. Each bottom plate is now one solid met3 piece that runs past the capm to its contact row.

Notches beside via pads
   Via pads wider than their tracks left 25 nm notches (m1.2, m2.2) and some taps put their contacts off the 5 nm grid. Tracks are now as wide as the pads, and tap lengths are chosen on the contact pitch.

Systematic offset from the StrongARM's routing
   On the first extracted core the zero bench gave a residual of 3 LSB and a raw offset of -7 LSB at tt, against 0 and -1 on the schematic (``signoff sim signoff/tsusyncsampler.toml zero --corner tt``, with and without ``--schematic``). The comparator's extraction showed reset_b and set_b with 0.42 and 0.83 fF to clk and 0.94 and 0.28 fF to clkb, because the cross-coupled nets crossed at two heights beside a clk line on one side only, and the clkb trunk ran off the axis. Each clock edge kicked the regeneration nodes apart before they regenerated. A copy of the extracted netlist with just those four capacitors made equal gave a residual of 0 and a raw offset of -1 LSB, which confirmed the cause. The clkb trunk is now two mirrored trunks, the tail device sits on the axis, and the clk line runs equally on both sides of the crossing (0.001 fF apart). The channel then gives a residual of 0 and a raw offset of 0 at tt on the extracted core. The SR latch's outputs are still not mirror images (2.97 against 2.12 fF to vss), which moves no figure because they come after the decision.

Input against the plate in the switch
   Full met1 straps on neighbouring source and drain strips, 0.21 um apart, put 2.77 fF between the switch's input and its plate (the bootswitch cell's own extraction). That is top-plate parasitic, because the input is driven through 500 ohm, and it feeds the moving tone onto the held plate. The plate strips now use four contact pads and a narrow met2 strap, which gives 2.12 fF at the same strip resistance. The device and its li strips alone extract 1.15 fF, so metal on both sides cannot go much lower.

Held amplitude followed the step limit
   The hold bench of signoff/core.toml ran at the default reltol of 1e-3 with steps of at most 20 ps, which cost about 140 s a corner and, with its fault, an eighth of CI's CPU time. Allowed steps of up to 0.5 ns and then 0.1 ns, it moved the held amplitude error by up to 0.4 % (ff_hot: -1.07 % at 20 ps, -0.66 % at 0.1 and 0.5 ns), so the figure was following the solver, not the circuit. At reltol = 3e-4, with KLU and bypass as in the channel, 20 ps and 100 ps steps agree to 0.05 % (``signoff sim signoff/core.toml hold --corner tt,ss_hot,ss_cold,ff_hot``, extracted core):

   .. list-table::
      :header-rows: 1

      * - reltol, largest step
        - tt
        - ss_hot
        - ss_cold
        - ff_hot
      * - 1e-3, 20 ps (the CI run of 5a0953a)
        - -1.19 %
        - -1.69 %
        - -1.66 %
        - -1.07 %
      * - 1e-3, 100 ps
        - -1.25 %
        - -1.77 %
        - -1.73 %
        - -0.66 %
      * - 3e-4, 20 ps
        - -1.12 %
        - -1.76 %
        - -1.73 %
        - -0.99 %
      * - 3e-4, 100 ps
        - -1.16 %
        - -1.74 %
        - -1.74 %
        - -0.98 %

   signoff/core.toml now runs at reltol = 3e-4 with ``klu bypass=1``, and the hold deck steps up to 100 ps: 98 s of CPU time for the four corners against 344 s at 20 ps. The decision times moved by at most 0.01 ns, and both faults are still caught (held amplitude -2.37 to -2.74 % with the plate beside ``track``, decision time 20.7 ns at ss_cold with the plain pair; ``signoff run signoff/core.toml --only faults``).

Top-plate parasitic
   The plate_parasitic row of signoff/core.toml (at most 25 fF per side) is missed. The plate_load bench drives each pair of plates in antiphase, so a capacitor between them counts twice, as it does in the converter's differential steps. The attempts, each measured by that bench:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Cp at tt / worst corner (fF)
        - Run
      * - 0
        - First channel, blocks' own figures (switch 12, comparator 11, cmgen 4, wires 11)
        - about 37
        - design review of the first channel
      * - 1
        - Comparator input pair of 1 x 0.35 um units, first drawn core
        - 29.6 / 30.6 (ss_hot)
        - ``signoff run signoff/core.toml``, first layout
      * - 2
        - cmgen switches of 1 um against 2 um (plate match 94 uV against 27 uV at ss_hot, cmgen_settle, ten samples)
        - 28.8 at tt
        - ``signoff sim signoff/core.toml plate_load --corner tt``
      * - 3
        - Switch plate strips on pads (input to plate 2.77 to 2.12 fF) and the comparator's input lines re-routed (their cost 3.30 to 3.06 fF)
        - 28.1 / 29.1 (ss_hot)
        - ``signoff sim signoff/core.toml plate_load hold --corner tt,ss_hot``
      * - 4
        - Input pair back at 1 x 0.35 um units, once the zero-code error was traced to the solver's tolerance (it had been grown to 3 x 0.5 um meanwhile, 34.7 to 37.4 fF)
        - 28.1 / 29.1 (ss_hot); 28.9 at ss_cold, 27.3 at ff_hot
        - ``signoff run signoff/core.toml --only drawn,spec``
      * - 5
        - The array drawn (below, under the drawn array): column straps joined by a bar in the gap above the top row, vss dummies. Its wiring replaces the 8 fF estimate
        - 39.4 / 40.4 (ss_hot)
        - ``signoff sim signoff/core.toml plate_load --corner tt,ss_hot``
      * - 6
        - Straps gathered over the top row's own pads, met2 shields on the units' own plates under every row and column gap, dummies tied by a met4 link in place of a pad
        - 31.5 / 32.5 (ss_hot)
        - ``signoff sim signoff/core.toml plate_load``, four corners
      * - 7
        - Each dummy tied to the bottom plate of the unit it faces in place of vss, and the tuned line beside column 0 removed
        - 26.1 / 27.0 (ss_hot)
        - as attempt 6
      * - 8
        - Gathering wire moved to the middle rows, narrowed, or on met5 (the array's own extraction, top to fixed nets 5.60 to about 8 fF); only the narrowing, worth 7 aF, was kept
        - 26.1 / 27.0 (ss_hot)
        - the array's own extraction
      * - 9
        - Longer met4 links on the top and bottom dummies, and met4 segments down the side dummy columns, whose dummies go to bp8, bp7 and bp6
        - 23.3 / 24.2 (ss_hot); 24.1 at ss_cold, 22.5 at ff_hot
        - ``signoff sim signoff/core.toml plate_load --corner tt,ss_cold,ss_hot,ff_hot --out build/run/plate5 -j 2``, commit 90a4e47 of the array

   Attempt 4 brings back attempt 3's figure: 17.4 fF of extracted core, 2.8 fF of cmgen and the cdac's 8 fF wire estimate at tt. The core's share is mostly the main switch: about 10 fF of its drain and gate overlap, which its Ron sets (12 um instead of 16 um gave 125 ohm at ss_hot against the 110 ohm limit), and its plate strips. What is left would need the top-plate route estimate replaced by a drawn array, or a smaller switch paired with a stronger boost, which the device-voltage rule does not allow. The gain from this parasitic was about +2.8 % on the cap-low array; the amplitude rows and the mismatch crossing held with it, and the row stood open in signoff/pending with its best figure, 29.1 fF.

   Attempts 5 to 9 are the drawn array's, and attempt 9 meets the row at every corner: 17.4 fF of extracted core, 2.8 fF of cmgen (its 2 fF wire estimate included) and 3.1 fF of array at tt, 24.2 fF at ss_hot. From attempt 5 on the bench counts only what does not step with a bit (below, under the drawn array).

Usable input range
   The corrected code saturates when the raw code reaches 0 or 1023, so an input on the side of the raw offset d (in LSB) saturates at (511 - abs(d)) LSB divided by the gain (1 + Cp/C_array). From the block figures (a raw offset of about 26 LSB at three sigma, comparator_offset at tt, and Cp of 29 fF on the 1.018 pF cap-low array) we first estimated the worst side at about 0.74 V differential. The model has since measured it (``python3 model/sweeps.py range`` on the parameters of the CI run of commit 06e0ba6, with raw offsets of 0, -19 and +11 LSB, the CI mismatch run's extremes): the narrowest range is -747.7 to +760.5 mV at ff_hot, and the datasheet states +/-0.74 V.

Drawn array
-----------

The array of one side is drawn by layout/cdac.py (run by ``make layout``): the 512 units and their dummy ring in layout/capacitors.py, and the driver row with the vref decoupling in layout/drivers.py. One cell serves both sides. signoff/cdac.toml checks it alone (DRC, LVS, extraction and the ratio row), and signoff/tsusyncsampler.toml and signoff/core.toml simulate its extracted netlist (capacitance only) in every channel bench and in the plate's load.

Units of 1 x 1 um checked first
   Magic has been reported to extract 1 x 1 um MIM capacitors with a floating top plate, so a 2 x 2 array of units on two bottom nets in a ring of twelve dummies went through DRC, LVS and extraction before the whole array was drawn (a scratch configuration, not kept). The four units extracted as ``sky130_fd_pr__cap_mim_m3_1 l=1 w=1`` between top and their bottom nets, and the dummies as shorted devices, which LVS drops. The unit needed no change.

Ratios on the extracted array
   Every unit has the same plate, via and strap shapes at a pitch of 2.8 x 2.5 um, and each capacitor's units lie in common centroid about the array's centre (C8 to C5 in whole columns mirrored about the centre line, C4 to C2 in the two centre columns by row distance, C1, C0 and the reference unit point-symmetric at the centre). The extraction adds about 0.29 fF of top-to-own-plate coupling to every unit, which steps with the unit, so it scales the array rather than changing a ratio. The two outer columns (both C8) first lacked the coupling that a neighbour column gives, which left C8 at -0.18 LSB, and a line of top metal beside column 0 made it up. Once the side dummies carried switching bottom plates (attempt 9 above) that line was removed. In the CI runs of commits 9bb0bc6, 426a398 and ba2336c (``signoff run signoff/cdac.toml``) the worst capacitor is 0.065 to 0.107 LSB from its weight over the four corners, ff_hot the worst, against 0.25 LSB.

Top-plate parasitic of the drawn array
   The plate_load bench compared the cdac with a bare array of 512 units, which counted the top plate's coupling to the bits' own plates as parasitic: 134 fF on the first drawing. That coupling steps with its bit just as the unit does, so it changes no gain. The bench now drives every bottom plate with the top plate through AC probes and subtracts one bare unit for the reference unit on vref. What it counts is the capacitance to the substrate, vss, vref and the bit inputs, which stays put during a conversion and so adds to Cp. model/plate.sp counts the same way, and tests/test_plate.py runs both decks on stand-in cells with known capacitors. The attempts are in the table under the drawn core. Magic charges a met4 edge to the substrate whenever no other met4 lies within 8 um beside it, whatever lies beneath (sidehalo 8 in the kit's Magic technology), so the top plate's edges were the cost: the bar above the top row (7.3 fF), the outer straps, and the edge units beside vss dummies. Gathering over the top row's own pads, shielding the gaps with the units' own plates, tying every dummy to the plate of the unit it faces, and giving the outer straps switching met4 beside them (longer dummy links in the top and bottom rows, met4 segments down the side columns) took the array's share from 19.3 to 3.1 fF. The side dummies' bits (bp8, with bp7 at two rows and bp6 at two rows on each side) were chosen from the extraction so that C8's outer columns see what its inner ones see. A split of the side dummies in binary proportion left C8 at -0.23 LSB.

Driver row
   The pull-ups are lvt fingers of 32 um (8 for C8, 4 for C7, 2 for C6, one each below, down to 1 um for C0) in one n-well on vref, with n-tap columns down the well because Magic wants every pull-up diffusion within 15 um of an n tap. Each bit's pull-down sits beside its pull-up, with the kit's buf_8, buf_4 and buf_2 and a tap cell on vddd at the left end. Four of the five 20 x 20 um decoupling capacitors take a band along the bottom and the fifth hangs beside the drivers, so the row is 83.4 x 60.6 um and the whole cdac 95.46 x 120.4 um. The drivers' wiring adds 44 fF to bp8 (35 fF of it to vref, from the alternating straps along the fingers) and a few fF to each other bottom plate, and the array's own bottom-plate wiring about 550 fF to bp8, most of it to the neighbouring bits' plates.

Simulation cost
   The extractor writes one transistor per gate finger and one capacitor per unit. With the first driver row, in 8 um fingers, the extracted arrays held 114 transistors a side against 21 instances in the schematic, and the zero deck at tt took 71 s of CPU time against 56 s with the schematic arrays (ngspice alone on the same run folder, nothing else running). Merging the pull-up fingers into one instance a bit gave 60 s, and 512 separate units with no wiring gave the schematic's time, so the fingers were the cost. The first clean-clone CI run with the drawn arrays (commit 9bb0bc6) summed 10497 s of CPU time, against 10800 s allowed, with the mismatch bench at 237 s a sample. The pull-ups were then redrawn in 32 um fingers, which leaves 68 transistors a side, and the same zero deck took 64 s against 85 s with 8 um fingers (``signoff sim signoff/tsusyncsampler.toml zero --corner tt``, run one after the other on a quiet machine), with the same codes. The schematic's pull-up lines follow the drawing, with each shared strip's junction split between its two fingers. The clean-clone CI run of commit 426a398, with the wide fingers, summed 6707 s in 1378 s of wall time, with the mismatch bench at 152 s a sample. Its figures are those of the run of 9bb0bc6 except the tone's I code at ss_cold, one LSB higher on transistors (amplitude error -0.58 % against -0.77 %, model agreement -0.39 % against -0.19 %), the core's held amplitude, within 0.004 %, and the mismatch samples' own draws. The run of ba2336c, where the array's unused vss bus had been removed, summed 6480 s in 1351 s, and some mismatch samples and the arrays' draws in the inl bench moved again (zero codes -1 to +1 LSB, INL 0.32 to 1.46 LSB).

Extracted unit
   Each extracted unit carries about 0.29 fF of coupling to its own bottom plate on top of the kit's model (2.94 fF a unit at tt against 2.645 fF), so the array is 1.51 pF a side at tt and 1.92 pF at cap high. Part of it is the met4 pad and strap over the unit's own plate: Magic keeps capm on a plane of its own (cap1 in the kit's sky130A.tech), so it does not see the capm between them as a shield. The larger array lengthens the input time constant, and the core's held amplitude at ss_hot went from -1.74 to -1.96 % against its 2 % row. That margin is thin, and the extraction probably errs towards the loss.

Planted fault
   tests/faults/top_along_msb.patch adds a second top-plate strap in the gap beside every C8 column, over that column's lane and plate fill, as a designer might to lower the strap's resistance. DRC and LVS pass, and the ratio row reads 0.76 to 1.24 LSB over the four corners (``signoff sim signoff/cdac.toml array`` on the patched layout). A single such strap beside column 0 moved the row only from 0.107 to 0.143 LSB, which the row does not catch.

Crossed corners
---------------

Each block's shortest bench was run once at eight crossings of the specification's ranges, outside CI (``make crossed``, bench/blocks/crossed.toml, schematics). The switch's stress bench (full scale) and its time constant with the real cdac were added to the switch's row. clkgate's figures are from the first pass (clkgate has not changed since), the others from the second pass on the final blocks. Every row was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ron (ohm) / tau with cdac (ns)
     - Stress margin (mV)
     - Decision (ns)
     - MSB settle (ns)
     - vcm error (mV) / plate match (uV)
     - I/Q skew (ps)
   * - ss, 1.6 V, -40 C, typical passives
     - 68.3 / 0.866
     - 22.5
     - 5.03
     - 1.79
     - 0.50 / 19.9
     - 0.034
   * - ff, 1.6 V, 105 C, low
     - 78.3 / 0.637
     - 25.9
     - 2.41
     - 1.82
     - 0.03 / 32.3
     - 0.031
   * - ss, 1.6 V, -40 C, low
     - 70.9 / 0.658
     - 22.5
     - 4.52
     - 2.19
     - 0.06 / 28.4
     - 0.034
   * - ss, 1.6 V, 105 C, low
     - 102.0 / 0.674
     - 19.8
     - 3.28
     - 1.79
     - 0.06 / 28.5
     - 0.012
   * - ff, 1.95 V, -40 C, high
     - 36.4 / 1.020
     - 19.7
     - 1.76
     - 1.02
     - 4.39 / 19.0
     - 0.048
   * - ff, 1.95 V, 105 C, high
     - 59.0 / 1.060
     - 21.3
     - 1.73
     - 1.86
     - 6.09 / 17.1
     - 0.074
   * - fs, 1.6 V, -40 C
     - 65.1 / 0.826
     - 20.0
     - 3.58
     - 1.98
     - 0.50 / 19.8
     - 0.044
   * - sf, 1.6 V, -40 C
     - 55.6 / 0.870
     - 22.5
     - 5.12
     - 2.47
     - 0.51 / 27.8
     - 0.026

The decision times in the table are from the 1 x 0.35 um input pair, which is the final one again. While the pair was 3 x 0.5 um, a pass of comparator_decide alone gave 5.81, 3.00, 5.28, 3.78, 1.94, 2.04, 4.07 and 6.07 ns in the table's order, sf_cold the slowest.

The channel's mismatch bench at ss, 1.6 V, res and cap low (``make crossed-channel``, bench/crossed_channel.toml, extracted core) was first run at the default reltol with the 1 x 0.35 um input pair, whose top-plate parasitic was 28 to 29 fF: nine samples at -40 C gave zero codes of 0 or -1 LSB and +0.6 V and -0.6 V codes of +2.60 to +2.86 %, against +3.39 to +4.17 % for the first channel. With the 3 x 0.5 um pair of that time and reltol = 3e-4 (design of commit d7bacdb, ``signoff sim -j 6 bench/crossed_channel.toml mismatch``, twenty samples) it gave zero codes of -1 to +1 LSB, -0.6 V codes of +2.86 to +3.91 % and +0.6 V codes of +3.39 to +4.17 %, and the raw offset ran from -9 to +4 LSB. Sample 2 at 105 C converted +0.6 V to 400 and -0.6 V to -395: a gain of +3.5 %, the top-plate parasitic's (about 37 fF on the cap-low array), and 2.5 LSB between the two sides, so its +0.6 V code is 4.17 % high against the 4 % limit, the first channel's figure again. At -40 C every sample held 3.39 to 3.65 %. The crossing then failed mismatch_plus by 0.17 %, and stood in signoff/pending. The 1 x 0.35 um pair takes about 7 fF off each plate, 0.7 % of gain, which is the way back to a margin here and towards D2. With that pair back (Cp 27.3 to 29.1 fF) and the channel's faster options (klu, bypass, 5 ns steps, ideal bench edges), the same twenty samples (``signoff sim -j 4 bench/crossed_channel.toml mismatch``, extracted core) gave zero codes of -1 to +1 LSB, +0.6 V and -0.6 V codes of +2.60 to +3.13 % each, and raw offsets of -20 to +12 LSB. The worst is sample 4 at 105 C, +3.13 % on both sides, so the crossing now meets every mismatch row with 0.87 % to spare.

The limits are 110 ohm and 1.2 ns, a margin of at least 0 mV, 12 ns, 15 ns, 10 mV and 100 uV, and 20 ps. The closest are Ron at ss, 105 C with low passives and the time constant at ff with high passives, where the cap-high array meets a fast switch.
