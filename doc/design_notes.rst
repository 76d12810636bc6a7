Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now.

Comparator
----------

NAND latch loading
   The first cut decided a 0.4 mV input the wrong way at tt. The NAND SR latch loaded the two StrongARM outputs differently in its two states, which gave a 0.9 mV offset that followed the previous decision. Inverters between the latches and a NOR SR latch brought it below 1 uV.

Preamplifier without gain
   A 4 um tail and no integrating capacitor let the preamplifier outputs reach vdd in about 0.3 ns with little gain. A narrow 1/0.5 tail keeps the input pair in moderate inversion, and 34 fF MIM integrating capacitors set the noise to 0.24 mV at the worst corner.

Empty noise result
   Under KLU, ``.noise`` printed an empty result, and a ``.save`` line aborted it with "no data saved". The noise deck sets ``.option sparse`` and saves from inside ``.control`` after ``delete all``.

Comparison in the control language
   Inside ``.control``, ``>`` in a ``let`` is read as output redirection, which silently broke the offset bisection. The deck uses ``gt``.

Raw offset
   The kit gives the lvt PMOS about 10.9 mV um of threshold mismatch, so the 6 um^2 input devices leave about 7 mV rms of raw offset. We kept the area, because 26 um^2 a side would add about 30 fF to each top plate against the 25 fF budget, and the offset is calibrated out.

Array and common mode
---------------------

Trapezoidal ringing
   With ngspice's default trapezoidal integration a kit buffer left a capacitor current alternating by 2.7 uA each step for hundreds of ns, which showed as false supply current and 0.2 mV of false error on a floating plate. Every deck now runs with ``method=gear``, and the results did not move when the tolerances were tightened to reltol 1e-5.

Plate difference in cmgen
   vcm is still recovering when calsw falls, and each plate lags it by Ron times C. With 1 um switches the spread of Ron under mismatch left the plates up to 94 uV apart at ss_hot. Switches of 2 um bring that to 14 uV, and ff_hot is now the worst corner at 40 uV from charge injection.

vcm decoupling
   The plates dump up to 1.4 pC onto vcm when calsw closes, and below about 15 pF a larger decoupling capacitor recovers more slowly than it gains in charge sharing. The decoupling stays at 0.2 pF, and the divider was lowered from 79 to 71 kohm, which brought the worst vcm error from 8.0 to 4.9 mV at ss_hot.

Channel
-------

Two output vectors in d_cosim
   The sequencer has 37 outputs, more than one 32-bit vector of the Verilator shim can carry, so the wrapper has two. d_cosim's third bracket holds inouts, so both vectors go in the second bracket, narrower first, as Verilator orders them. The Makefile checks that order in the generated outputs.h.

Wrong decisions near the end of a conversion
   With trapezoidal integration the first whole-channel run converted 0 V with a residual of 3 LSB at tt. The held differences were right to a few uV, yet the comparator decided 1.5 mV the wrong way at the last bit in both the calibration and the sample frame. The ringing described above on the floating plates caused it, and with ``method=gear`` the same run gave codes of 512 and 511.
