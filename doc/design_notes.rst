Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now. Figures name the bench that showed them, run with ``signoff sim`` on the schematic at the corner given. Block benches are under bench/blocks/.

Comparator
----------

NAND latch loading
   The first cut decided a 0.4 mV input the wrong way at tt (comparator_decide). The NAND SR latch loaded the two StrongARM outputs differently in its two states, which gave a 0.9 mV offset that followed the previous decision. Inverters between the latches and a NOR SR latch brought it below 1 uV.

Preamplifier without gain
   A 4 um tail and no integrating capacitor let the preamplifier outputs reach vdd in about 0.3 ns with little gain. A narrow 1/0.5 tail keeps the input pair in moderate inversion, and 34 fF MIM integrating capacitors set the noise to 0.24 mV at ff_hot (comparator_noise, an estimate from .noise).

Empty noise result
   Under KLU, ``.noise`` printed an empty result, and a ``.save`` line aborted it with "no data saved". The noise deck sets ``.option sparse`` and saves from inside ``.control`` after ``delete all``.

Comparison in the control language
   Inside ``.control``, ``>`` in a ``let`` is read as output redirection, which silently broke the offset bisection. The deck uses ``gt``.

Raw offset
   The kit gives the lvt PMOS about 10.9 mV um of threshold mismatch, so the 6 um^2 input devices leave about 7 mV rms of raw offset (comparator_offset, ten samples at tt). We kept the area, because 26 um^2 a side would add about 30 fF to each top plate against the 25 fF budget, and the offset is calibrated out.

Bootstrapped switch
-------------------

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
   With trapezoidal integration the first whole-channel run of the zero bench at tt converted 0 V with a residual of 3 LSB. The held differences were right to a few uV, yet the comparator decided 1.5 mV the wrong way at the last bit, in opposite directions in the calibration and the sample frame. With ``method=gear`` the same run gave codes of 512 and 511, so we put it down to the ringing described above.

Power measure on a linearized plot
   ngspice printed every measure of the power deck twice, once more after ``linearize`` in the control block, and the two differed in the fifth digit. We take the first, made on the real time steps. The first power run also used ``par()`` expressions, whose vectors ``.save`` had dropped. The power deck now integrates the supply currents alone, frames.py reads the first value of each measure, and it multiplies by the corner's voltages.
