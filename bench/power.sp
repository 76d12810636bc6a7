tsusyncsampler power: calibration, one burst of four I/Q pairs, then 1 us idle
.include stimulus.spice

.param tidle = {tburst + 160*tclk}
.param tstop = {tidle + 1u}
.param ftone = 24e6
.param theta = 30
.include tone_source.spice

* vdd and vrefcm count; vref and vddd do not. bench/frames.py turns charge and current into power.
.save i(Vdd) i(Vrefcm)
.meas tran vdd_charge integ i(Vdd) from={tburst} to={tidle}
.meas tran refcm_charge integ i(Vrefcm) from={tburst} to={tidle}
.meas tran vdd_idle_current avg i(Vdd) from={tidle + 200n} to={tstop}
.meas tran refcm_idle_current avg i(Vrefcm) from={tidle + 200n} to={tstop}

.tran 0.5n {tstop}
.include record.spice
.end
