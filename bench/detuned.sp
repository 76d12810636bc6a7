tsusyncsampler detuned: calibration, then two I/Q pairs of a 0.4 V-peak 24.3 MHz tone
.include stimulus.spice

* 60 degrees keeps the tone far from the blind band around the zero crossings of I
.param ftone = 24.3e6
.param theta = 60
.include tone_source.spice

.tran 0.5n {tburst + 79.5*tclk} 0 {tstepmax}
.include record.spice
.end
