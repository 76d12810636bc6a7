* Channel, supplies, references, clocks, reset and start shared by the channel benches
.include ../design/channel.spice

.param tclk = {1/24e6}
.param tfirst = 2n
.param trelease = {tfirst + 0.3*tclk}
.param tstart = {tfirst + 10*tclk}
.param tburst = {tfirst + 23*tclk}
.param tsample = {tburst + 8*tclk}

* largest step of every deck's .tran, not only its 0.5 ns print step, so the quiet stretches
* between clock edges take fewer points; it gave the same codes
.param tstepmax = 5n

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* references from 0.8 V through 50 ohm
Vref refsource 0 {vref}
Rref refsource vref 50
Vrefcm cmsource 0 {vref}
Rrefcm cmsource vrefcm 50

* clk0, clk90, rst_n and start from sources with the 100 ps edges of a clock tree, each
* through the output resistance of its driver. Kit buffers here cost about a sixth of the
* Newton iterations and give the channel nothing that its own clock buffers (clkgate) do not.
.param rdrive = 75
Vclk0 clk0source 0 pulse(0 {vdd} {tfirst} 100p 100p {tclk/2 - 100p} {tclk})
Vclk90 clk90source 0 pulse(0 {vdd} {tfirst + tclk/4} 100p 100p {tclk/2 - 100p} {tclk})
Rclk0 clk0source clk0 {rdrive}
Rclk90 clk90source clk90 {rdrive}

* reset, and start two periods long during calibration, so that the burst follows it
Vreset resetsource 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
Vstart startsource 0 pwl(0 0 {tstart} 0 {tstart + 100p} {vdd} {tstart + 2*tclk} {vdd} {tstart + 2*tclk + 100p} 0)
Rreset resetsource rst_n {rdrive}
Rstart startsource start {rdrive}

Xchannel inp inn vrefcm vref clk0 clk90 start rst_n
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid q cal flag busy vdd vddd 0 channel

.save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(valid) v(q) v(cal) v(flag) v(xchannel.track) v(xchannel.calsw) v(xchannel.topp) v(xchannel.topn)
