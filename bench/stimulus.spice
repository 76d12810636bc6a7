* Channel, supplies, references, clocks, reset and start shared by the channel benches
.include ../design/channel.spice

.param tclk = {1/24e6}
.param tfirst = 2n
.param trelease = {tfirst + 0.3*tclk}
.param tstart = {tfirst + 23*tclk}
.param tburst = {tfirst + 43*tclk}
.param tsample = {tburst + 8*tclk}

* supplies; the bench's own buffers have a supply of their own, left out of the power
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}

* references from 0.8 V through 50 ohm
Vref refsource 0 {vref}
Rref refsource vref 50
Vrefcm cmsource 0 {vref}
Rrefcm cmsource vrefcm 50

* clk0 and clk90 through identical kit buffers
Vclk0 clk0source 0 pulse(0 {vdd} {tfirst} 100p 100p {tclk/2 - 100p} {tclk})
Vclk90 clk90source 0 pulse(0 {vdd} {tfirst + tclk/4} 100p 100p {tclk/2 - 100p} {tclk})
Xclk0 clk0source 0 0 vbench vbench clk0 sky130_fd_sc_hd__buf_4
Xclk90 clk90source 0 0 vbench vbench clk90 sky130_fd_sc_hd__buf_4

* reset, and start two periods long after calibration
Vreset resetsource 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
Vstart startsource 0 pwl(0 0 {tstart} 0 {tstart + 100p} {vdd} {tstart + 2*tclk} {vdd} {tstart + 2*tclk + 100p} 0)
Xreset resetsource 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
Xstart startsource 0 0 vbench vbench start sky130_fd_sc_hd__buf_1

Xchannel inp inn vrefcm vref clk0 clk90 start rst_n
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid q cal flag busy vdd vddd 0 channel

.save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(valid) v(q) v(cal) v(flag) v(xchannel.track) v(xchannel.calsw) v(xchannel.topp) v(xchannel.topn)
