tsusyncsampler zero: calibration, then one conversion of 0 V
.include stimulus.spice

* both inputs on 0.5 V through 500 ohm a side
Vinput common 0 0.5
Rsourcep common inp 500
Rsourcen common inn 500

.tran 0.5n {tburst + 19.5*tclk} 0 {tstepmax}
.include record.spice
.end
