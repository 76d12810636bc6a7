tsusyncsampler power: calibration, one burst of four I/Q pairs, then 1 us idle
.include stimulus.spice

.param tidle = {tburst + 160*tclk}
.param tstop = {tidle + 1u}
.param ftone = 24e6
.param theta = 30
.include tone_source.spice

* vdd and vrefcm count; vref and vddd do not. bench/frames.py turns charge and current into power.
.save i(Vdd) i(Vrefcm)
.csparam tburst = {tburst}
.csparam tidle = {tidle}
.csparam tquiet = {tidle + 200n}
.csparam tstop = {tstop}

.tran 0.5n {tstop} 0 {tstepmax}
.include record.spice

* Measures run in the control block, on the real time steps of the first plot. As .meas
* lines beside the control-block run, batch mode would simulate the whole transient twice.
.control
setplot tran1
meas tran vdd_charge integ i(Vdd) from=$&tburst to=$&tidle
meas tran refcm_charge integ i(Vrefcm) from=$&tburst to=$&tidle
meas tran vdd_idle_current avg i(Vdd) from=$&tquiet to=$&tstop
meas tran refcm_idle_current avg i(Vrefcm) from=$&tquiet to=$&tstop
.endc
.end
