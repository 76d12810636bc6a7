Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the plan and worked concrete cases through it. A second reading of the plan added C1 and C2, a review of the first whole channel as built added D1 to D6, a review of the plan's second phase added P1 to P5, and a review of the channel with its drawn core added E1 to E8. The figures of the failing cases are the reviewers' own, worked by hand from the kit's model cards and Liberty tables, with the thresholds behind R2 and R3 checked by one ngspice operating point at ss and -40 C. The review of the drawn channel also ran schematic simulations of the switch at ss_cold and ff_hot and drove the model and sequencer in Icarus. The faults of the plan were fixed before design, and those of the built channel (D and E) in the design. No limit was eased. The last column names the test or run that shows the fix holds, and says so plainly where that test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The vcm switches were driven by ``cal`` for the whole calibration frame, so the plates stayed on vcm through all ten decisions and D_OFF came out hundreds of LSB from 512.
     - Breaks every conversion row
     - clkgate makes a separate ``calsw`` that samples vcm and opens on clk0 at 8 T like an I sample, while ``track`` stays low. ``cal`` is a status output.
     - zero bench (residual and raw offset); the logic bench, which checks on the model that ``calsw`` is high before 8 T and low from 8 T to 20 T of the calibration frame.
   * - R2
     - A pfet_01v8 pull-up has 0.8 V of gate drive against a threshold near 1 V at ss_cold, carries tens of nA, and cannot move the MSB plate or return the plates to vref.
     - Breaks every conversion row
     - pfet_01v8_lvt pull-ups in an n-well on vref, sized for the MSB step at ss_cold, cap high.
     - cdac block benches (MSB step and return at ss_cold); flag_settled at every corner.
   * - R3
     - A pfet_01v8 input pair has about 1.05 V of VSG at the first decision at 1.6 V, ss_cold, carries 0.1 uA and needs about 100 ns against 12 ns.
     - Breaks mismatch_zero and the amplitude near zero crossings at ss_cold
     - pfet_01v8_lvt input pair, held to a 0.4 mV decision within 12 ns at a 0.6 V common mode, 1.6 V, ss_cold.
     - comparator block bench at ss_cold and ss_hot; mismatch rows.
   * - R4
     - A deep n-well switch with its bulk on the source lets the p-well follow the input in hold, and the junction toward a plate near 0.1 V leaks 13 nA at 27 C and clamps the plate at 105 C.
     - Breaks amplitude and mismatch_plus at the hot corners
     - Switch bulk at vss.
     - bootswitch hold bench at ff_hot; tone and mismatch rows at the hot corners.
   * - R5
     - At 24.3 MHz the flag is blind within about 2.5 degrees of a zero crossing of I, and the bench's phase was not tied to the sampling edge.
     - Can fail flag_detuned at any corner through bench timing alone
     - The detuned bench sets the tone's phase at the first I sampling edge (60 degrees, far from the band at every corner). The datasheet states the band.
     - detuned bench; the model's phase sweep at 24.3 MHz at the four corners (``make sweeps``, model/sweeps.py), which gives the band's width and place for the datasheet.
   * - R6
     - Ron was held only at ss_cold, so at ss_hot with the cap-high array tau reached 1.37 ns and RC alone lost 2.05%.
     - Breaks the core's 2% row and eats the amplitude margin
     - Ron at most 110 ohm at ss_cold and at ss_hot, tau at most 1.1 ns.
     - bootswitch Ron bench at ss_cold and ss_hot; tone at ss_hot; the held-tone row of signoff/core.toml on the extracted core at every corner.
   * - R7
     - At cap low a fixed top-plate parasitic of 27 fF gave 2.7% of gain, and the plan had no noise line, so ff_hot reached about 4.1%.
     - Puts amplitude at ff_hot on the edge of 4%
     - Cp at most 25 fF at every corner, and a noise line of 0.6% at 3 sigma, estimated from .noise.
     - tone at ff_hot; the plate_parasitic row of signoff/core.toml prints Cp by block on the extracted core at every corner (28.1 to 29.1 fF, missed, in signoff/pending). The model bench prints Cp of each side at every corner, and the model carries it into the gain. The noise estimate is comparator_noise (0.34 mV at ff_hot, from .noise), which the model carries as Gaussian noise.
   * - R8
     - The clock gate for clkc loaded clk0 alone, and at ss_cold the extra 3.6 fF gave 27 to 67 ps of I versus Q edge skew against 20 ps.
     - Up to 0.44% of amplitude margin
     - clk0 and clk90 enter clkgate through identical buffers before any fan-out, with matched loads after them.
     - clkgate block bench (I and Q sampling-edge difference at ss_cold).
   * - R9
     - The plan counted 10.5 periods for a conversion where its frame gave 11, and its decks needed about 65 CPU minutes.
     - 42 ns of margin on conversion time; CI aim missed on 2 cores
     - The sequencer now updates code and ``valid`` on the falling edge that reads the last decision, 10.5 periods after an I edge. Decks are kept at minimum length and the simulation rate is measured and recorded in the README.
     - conversion_time row at every corner; CI wall time in the README.
   * - C1
     - While the switch tracks, the tone's current also flows through the DAC pull-ups to vref, so each pull-up's R times C adds to the input time constant. A cdac that only meets its 15 ns step could add about 2 ns and lose 9% of amplitude.
     - Breaks amplitude at the slow corners
     - The pull-ups' R times C is held to 0.5 ns at ss_cold, cap high, and added to the input RC budget.
     - cdac_track block bench, with its rows in bench/blocks/array.toml (0.087 ns for the pull-ups at ss_cold since D1); tone at ss_cold and ss_hot.
   * - C2
     - Nothing told clkgate when a frame starts. A sequencer that drops ``arm`` at the end of each frame leaves ``track`` high through the idle time, the boost droops away, and the next burst's first I sample is wrong.
     - Wrong first sample of every later burst, and a false flag
     - ``arm`` is high in reset and idle and low only from the start of an active frame to 7.5 T, and ``track`` (or ``calsw``) rises when it falls.
     - Built into the sequencer and clkgate. The logic bench checks on the model that ``arm`` is high in reset and idle, and that every low window of ``arm`` starts on a rising edge of clk0 and lasts 7.5 T.
   * - D1
     - The switch benches loaded the switch with a grounded array, but in the channel the tone's current also flows through the lvt pull-ups to vref. Their 0.35 ns of R x C raised the input time constant at ss_hot, cap high, to about 1.42 ns, a held loss near 2.2%.
     - Breaks the core's 2% row at the slow corners and hides loss behind the parasitic gain
     - Pull-ups of 1 um per unit cap, 0.087 ns of R x C at ss_cold. The whole input time constant, with cdac on vref, is held to 1.2 ns at ss_cold and ss_hot.
     - bootswitch_tau block bench with cdac on vref (switch_tau_array row, 1.117 and 1.142 ns at ss_cold and ss_hot), cdac_pullup_rc row; the core's held-tone row of signoff/core.toml at every corner.
   * - D2
     - The top-plate parasitic added up to 37 fF (switch 12, comparator 11, cmgen 4, wires 11) against 25 fF. At ss with cap low the gain reached about +3.4%, and the channel's mismatch bench at that crossing gave +0.6 V codes up to +4.17%.
     - Breaks mismatch_plus at the ss, low-passives crossing
     - Mended. Comparator input units of 1 x 0.35 um, 1 um cmgen switches and low-coupling plate wiring bring Cp to 27.3 to 29.1 fF (the pair was grown to 3 x 0.5 um for a while, when a zero-code error that came from the simulator's tolerance was blamed on it, and returned in a fourth attempt). With the array drawn and extracted in place of its 8 fF estimate, five more attempts on the array's top-plate wiring and dummy ring bring Cp to 22.5 to 24.2 fF (17 to 18 fF of core, 2.8 fF of cmgen with its 2 fF wire estimate, 3.1 fF of array), and the row is met at every corner. Cp is measured per side by the plate_load bench of signoff/core.toml on the extracted core and array, with cmgen, and printed by part. It counts what stays put during a conversion, so the top plate's coupling to the bits' own bottom plates, which steps with them, is left out.
     - plate_parasitic row of signoff/core.toml (met, CI run of commit ba2336c); the channel mismatch bench at the ss, low-passives crossing (make crossed-channel, twenty samples on the extracted core with the final pair and the schematic arrays), which gave +2.60 to +3.13 % for +/-0.6 V and zero codes of -1 to +1 LSB with Cp of 27 to 29 fF, every mismatch row met, recorded in doc/design_notes.rst. It was not rerun with the drawn arrays.
   * - D3
     - At full-scale input (0.9 V) and ss_cold, the early bottom-plate pull-down kicked the floating bootstrap plates up through its gate overlap as the gate reached ground, and top minus gate peaked at 1.724 V against vdd + 0.1 V.
     - Breaks the switch stress row at full scale
     - The early pull-down is removed, the late one alone grounds the bottom plate 150 to 360 ps after track falls, and the cascode is wider than the discharge device so the top plate follows the gate down.
     - bootswitch_track at 0.1 and 0.9 V on both switches, at the four corners, at ss, 1.95 V, -40 C, and at the crossings (make crossed).
   * - D4
     - ``start`` is sampled on falling edges of clk0 only, so a pulse shorter than a period can be lost.
     - A controller's short start pulse runs no burst
     - The rising edge of ``start`` sets a capture flop, which the synchroniser clears once it has taken it, so a pulse of any width from 5 ns runs exactly one burst.
     - logic bench: 5 ns pulses at twelve places across the period, at and around the falling edges of clk0, each run exactly one burst (10 of the 12 ran none before the fix).
   * - D5
     - With the parasitic gain and the raw offset subtracted, the corrected code saturates short of the +/-0.8 V full scale, and no row looks beyond +/-0.6 V.
     - The datasheet's input range would be wrong
     - The saturation points are measured on the model and stated in the datasheet.
     - The model's staircase at the four corners with the model bench's parameters, with no raw offset and with the CI mismatch run's extremes (``make sweeps``, model/sweeps.py); the datasheet states the range.
   * - D6
     - The power deck held ``.meas`` lines and ran from a control block, so batch mode simulated its 9.5 us transient twice, and a loaded CI run passed signoff's 30-minute limit for one run.
     - CI fails under load
     - Measures moved into a control block after the run, on the first plot. frames.py refuses a log that prints a measure twice.
     - power bench (its log shows one initial transient solution); tests/test_frames.py; CI wall and CPU time in the README.
   * - P3
     - The capture of ``start`` was held clear from the second to the fourth falling edge after a start edge, whatever became of the start, so a start refused at the end of a burst hid one given half a period after ``busy`` fell.
     - A controller waits for results that never come
     - The capture is held clear only in the one period in which its request is taken, held or refused. The least spacing of two start edges that both count is 3 periods and 4 ns, stated in the datasheet.
     - logic bench: a start refused in a burst's last frame followed by one 0.5 ns inside 3 T (merged, no second burst), one at 3 T and 4 ns, one 0.1 ns after ``busy`` fell and one half a period later, each running its burst.
   * - E1
     - The comparator's threshold moves with the plates' common mode, which monotonic switching lowers from 0.5 V to about 0.1 V within a conversion, while the model carried one constant offset and the inl bench none. The stated INL and "no missing code" were unsupported.
     - The stated linearity was unsupported
     - Partly mended. The threshold is measured at plate common modes of 0.5, 0.3, 0.2 and 0.1 V on the extracted core, and the model takes one threshold per decision. The cause is the latch's own offset seen through a preamplifier gain that falls with the common mode. The StrongARM's input pair is now lvt, so the latch trips before the preamplifier's pair leaves saturation, which cut the worst spread from 3.35 to about 1 LSB. Four of ten samples still passed the 0.5 LSB aimed at after three recorded attempts (six of ten with the drawn arrays, whose extracted netlists give each sample other draws), and a larger lvt latch pair, which met it on the schematic, needs a latch row of its own. The spread and the INL row stand in signoff/pending.
     - inl bench: thresholds, spread, INL, worst DNL and missing codes of ten mismatch samples at tt (CI run of commit 942e395: spread 0.06 to 1.01 LSB, INL 0.10 to 1.08 LSB, one missing code in one sample; CI run of commit ba2336c, extracted arrays: spread 0.03 to 1.45 LSB, INL 0.32 to 1.46 LSB, three missing codes in one sample); model bench: thresholds and spread at every corner (0.01 to 0.03 LSB); the datasheet states these figures.
   * - E2
     - The switch's stress bench compared terminal pairs only. At ff_hot with 0.1 V at the input the boost well fell about 0.55 V below the vdd source of the recharge device inside it, a forward-biased junction 1.55 um from the held plate's n+, and nothing had been run on the extracted core.
     - Injection into the substrate beside the held plate
     - A wider recharge device (two fingers of 1/0.15 um) catches the top plate near vdd. Each boost well is ringed by a p+ tap on vss.
     - ``make stress`` (bench/core/stress.toml, stress.sp and junctions.py) on the extracted core at ss_cold, ff_hot and ss at 1.95 V, -40 C, with 0.1 and 0.9 V in: the worst junction went from 428 mV forward (ff_hot, 0.1 V) to 282 mV (ss, 1.95 V, -40 C, 0.1 V), recorded in doc/design_notes.rst. DRC and LVS of the ring, and the core's rows, in signoff/core.toml.
   * - E3
     - clk0, clk90, ``rst_n`` and ``start`` came straight from ideal sources.
     - Bench rule
     - Every channel bench drives them through 75 ohm, the output resistance of a clock-tree driver, with 100 ps edges.
     - bench/stimulus.spice in every channel bench, and in the model bench's transistor pair. The zero deck at tt with and without the 75 ohm gave the same codes and the same sampling edge within 1 ps.
   * - E4
     - A start refused in calibration or a burst cleared the capture of a later valid edge up to about 3.5 T after it, so starts at 16.6 T and 19.0 T of the calibration frame ran no burst.
     - A controller's start is lost
     - As P3. A start in calibration is held and runs its burst straight after the calibration frame.
     - logic bench: starts at 16.6 T and 19.0 T of the calibration frame, and at 19.0 T alone.
   * - E5
     - ``busy`` stayed low for 2 to 3 T after the release of ``rst_n``, and a start given then was dropped.
     - A controller that waits for ``busy`` low loses its first burst
     - ``busy`` is high from the release of ``rst_n`` until calibration ends, and while a start is held.
     - logic bench: ``busy`` windows checked from the release on, a start 1 ns before the release (lost in reset) and one 1 ns after it (held, its burst follows calibration).
   * - E6
     - A start between 16.5 and 17.5 T of a free-running frame was taken on the frame-end edge and waited a whole extra frame.
     - Latency
     - Frames run on demand. A start from idle begins its first frame on the rising edge after its synchroniser, 1.5 to 2.5 T after the edge.
     - logic bench: frame spacing and latency checked exactly, starts at 16.5, 17.0, 17.5 and 18.5 T of the calibration frame and just after 18.5 T.
   * - E7
     - With ``rst_n`` declared low and released before clk0's first falling edge, no clear saw an edge and the model stayed unknown for good.
     - Chip-level simulations of the model can stall
     - In event simulators the sequencer hands its internal reset the level of ``rst_n`` once every process waits at time zero. Synthesis and Verilator take ``rst_n`` as it is.
     - reset test (tb/reset_tb.sv): the model with that reset beside one driven from x to 0 (3898 unknown outputs before the change, none after).
   * - E8
     - With clk90 missing, ``track`` never falls in a Q frame, and the model converted the tracked input into a plausible Q while the transistors' plates follow the input through every decision.
     - The model hid a clock fault that silicon shows
     - The model's plates take no DAC step while they still follow the input, as on transistors, so every decision sees the input's sign and Q reads full scale (raw 1023 or 0). The datasheet states it.
     - clock test (tb/clock_tb.sv, in the logic bench): the model with clk90 held low. A scratch copy of the channel benches with clk90 held low, on the extracted core at tt (commit 02a717d), gave I of +196 and -196 and Q of +511 and -512 for +/-0.3 V, the codes that the model now gives.
