tsusyncsampler tone: calibration, then two I/Q pairs of a 0.4 V-peak 24 MHz tone
.include stimulus.spice

.param ftone = 24e6
.param theta = 30
.include tone_source.spice

.tran 0.5n {tburst + 79.5*tclk} 0 {tstepmax}
.include record.spice
.end
