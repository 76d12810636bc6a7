tsusyncsampler core: the 24 MHz tone held on the top plates at an I and a Q edge
.include ../../design/cdac.spice
.include ../../design/cmgen.spice

.param tclk = {1/24e6}
.param tfirst = 2n
.param theta = 30
.param tedge_i = {tfirst + 8*tclk}
.param tagain = {tfirst + 10*tclk}
.param tedge_q = {tagain + 8.25*tclk}
.param tread_i = {tedge_i + tclk/2}
.param tread_q = {tedge_q + tclk/2}
.csparam tread_i = {tread_i}
.csparam tread_q = {tread_q}

* supplies and references from 0.8 V through 50 ohm
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref refsource 0 {vref}
Rref refsource vref 50
Vrefcm cmsource 0 {vref}
Rrefcm cmsource vrefcm 50

* 0.4 V-peak differential tone on 0.5 V through 500 ohm a side, at theta on the I edge
Vtonep tonep 0 sin(0.5 0.2 24e6 0 0 {theta - 360*24e6*tedge_i})
Vtonen tonen 0 sin(0.5 -0.2 24e6 0 0 {theta - 360*24e6*tedge_i})
Rsourcep tonep inp 500
Rsourcen tonen inn 500

* track for an I frame, then a Q frame 10 periods later, through the buffer that clkgate uses
Vtrack tracksource 0 pwl(0 0 {tfirst} 0 {tfirst + 100p} {vdd} {tedge_i} {vdd} {tedge_i + 100p} 0
+ {tagain} 0 {tagain + 100p} {vdd} {tedge_q} {vdd} {tedge_q + 100p} 0)
Xtrack tracksource 0 0 vbench vbench track sky130_fd_sc_hd__buf_2

* comparator held in reset, outputs into the channel's buffers
Xclkc 0 0 0 vbench vbench clkc sky130_fd_sc_hd__buf_2
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2

Xcore inp inn topp topn track clkc outp outn vdd 0 core

* plates loaded as in the channel, bottom plates on vref and calsw low
Xarrayp topp 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Xarrayn topn 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Xcommon vrefcm vcm 0 topp topn vdd 0 cmgen

.option method=gear
* steps of up to 100 ps: the held figures agree with 20 ps to 0.05 % at reltol 3e-4
.tran 20p {tread_q + 1n} 0 0.1n
.save v(topp) v(topn)

.control
set num_threads=1
run
let held = v(topp) - v(topn)
meas tran held_i find held at=$&tread_i
meas tran held_q find held at=$&tread_q
let held_i_mv = held_i * 1e3
let held_q_mv = held_q * 1e3
let held_amp_err_pct = (sqrt(held_i^2 + held_q^2) / 0.4 - 1) * 100
echo "held_i_mv = $&held_i_mv"
echo "held_q_mv = $&held_q_mv"
echo "held_amp_err_pct = $&held_amp_err_pct"
.endc
.end
