tsusyncsampler mismatch: calibration, then conversions of 0 V, +0.6 V and -0.6 V
.include stimulus.spice

* each step lands after the previous conversion, at the end of its frame
.param tplus = {tburst + 19*tclk}
.param tminus = {tburst + 39*tclk}
Vinputp sourcep 0 pwl(0 0.5 {tplus} 0.5 {tplus + 1n} 0.8 {tminus} 0.8 {tminus + 1n} 0.2)
Vinputn sourcen 0 pwl(0 0.5 {tplus} 0.5 {tplus + 1n} 0.2 {tminus} 0.2 {tminus + 1n} 0.8)
Rsourcep sourcep inp 500
Rsourcen sourcen inn 500

.tran 0.5n {tburst + 59.5*tclk} 0 {tstepmax}
.include record.spice
.end
