tsusyncsampler core: node voltages and junction bias over one sampling cycle
.include ../../design/cdac.spice
.include ../../design/cmgen.spice

.param tclk = {1/24e6}
.param tfirst = 2n
.param tedge = {tfirst + 8*tclk}
.param tnext = {tfirst + 20*tclk}
.param tend = {tnext + tclk}

* supplies and references from 0.8 V through 50 ohm
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref refsource 0 {vref}
Rref refsource vref 50
Vrefcm cmsource 0 {vref}
Rrefcm cmsource vrefcm 50

* both inputs held at vin through 500 ohm
Vinput input 0 {vin}
Rsourcep input inp 500
Rsourcen input inn 500

* track for 8 periods, hold for 12, then track again, through the buffer that clkgate uses
Vtrack tracksource 0 pwl(0 0 {tfirst} 0 {tfirst + 100p} {vdd} {tedge} {vdd} {tedge + 100p} 0
+ {tnext} 0 {tnext + 100p} {vdd})
Xtrack tracksource 0 0 vbench vbench track sky130_fd_sc_hd__buf_2

* ten comparator decisions in hold, as in a conversion
Vclock clocksource 0 pulse(0 {vdd} {tedge + tclk/2} 100p 100p {tclk/2 - 100p} {tclk} 10)
Xclkc clocksource 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_2
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2

Xcore inp inn topp topn track clkc outp outn vdd 0 core

* plates loaded as in the channel, bottom plates on vref and calsw low
Xarrayp topp 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Xarrayn topn 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Xcommon vrefcm vcm 0 topp topn vdd 0 cmgen

.option method=gear
.tran 10p {tend} 0 50p

* every net of the core, by its schematic name
* junctions.py fails on any device terminal of the extracted core that is missing here.
.save v(inp) v(inn) v(topp) v(topn) v(track) v(clkc) v(outp) v(outn) v(vdd)
+ v(xcore.xswitchp_bottom) v(xcore.xswitchp_gate) v(xcore.xswitchp_late) v(xcore.xswitchp_late1)
+ v(xcore.xswitchp_mid) v(xcore.xswitchp_pgate) v(xcore.xswitchp_slow) v(xcore.xswitchp_top)
+ v(xcore.xswitchp_trackb)
+ v(xcore.xswitchn_bottom) v(xcore.xswitchn_gate) v(xcore.xswitchn_late) v(xcore.xswitchn_late1)
+ v(xcore.xswitchn_mid) v(xcore.xswitchn_pgate) v(xcore.xswitchn_slow) v(xcore.xswitchn_top)
+ v(xcore.xswitchn_trackb)
+ v(xcore.xcompare_clkb) v(xcore.xcompare_pre_n) v(xcore.xcompare_pre_p) v(xcore.xcompare_reset)
+ v(xcore.xcompare_reset_b) v(xcore.xcompare_set) v(xcore.xcompare_set_b) v(xcore.xcompare_stackn)
+ v(xcore.xcompare_stackp) v(xcore.xcompare_sum) v(xcore.xcompare_x_n) v(xcore.xcompare_x_p)
+ v(xcore.xcompare_xpre_tail)

.control
set num_threads=1
set filetype=ascii
run
write stress.raw
.endc
.end
