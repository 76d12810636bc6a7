clkgate: I and Q sampling edges, clock rise to track fall
.param period=41.6667n
.param start={4n+2*period}

* supplies: the gate, its loads and the bench drivers apart
vdd vdd 0 {vdd}
vload load 0 {vdd}
vlogic logic 0 {vdd}

* clocks through identical kit buffers, clk90 a quarter period late
vclock0 source0 0 pulse(0 {vdd} 4n 0.1n 0.1n {period/2-0.1n} {period})
vclock90 source90 0 pulse(0 {vdd} {4n+period/4} 0.1n 0.1n {period/2-0.1n} {period})
xclock0 source0 0 0 logic logic clk0 sky130_fd_sc_hd__buf_2
xclock90 source90 0 0 logic logic clk90 sky130_fd_sc_hd__buf_2

* sequencer: an I frame at 2 T and a Q frame at 12 T, arm low for 7.5 T of each
varm armsource 0 pwl(0 {vdd}
+ {start+0.3n} {vdd} {start+0.4n} 0 {start+7.5*period+0.3n} 0 {start+7.5*period+0.4n} {vdd}
+ {start+10*period+0.3n} {vdd} {start+10*period+0.4n} 0 {start+17.5*period+0.3n} 0 {start+17.5*period+0.4n} {vdd})
vphase phasesource 0 pwl(0 0 {start+10*period+0.3n} 0 {start+10*period+0.4n} {vdd})
xarm armsource 0 0 logic logic arm sky130_fd_sc_hd__buf_1
xphase phasesource 0 0 logic logic phase sky130_fd_sc_hd__buf_1
xcal 0 0 0 logic logic cal sky130_fd_sc_hd__buf_1
xcompen 0 0 0 logic logic compen sky130_fd_sc_hd__buf_1

xdut clk0 clk90 phase arm cal compen track calsw clkc vdd 0 clkgate

* loads: two switches on track, two cmgen switch gates on calsw, the comparator on clkc
vinput input 0 0.5
xswitchp input platep track load 0 bootswitch
xswitchn input platen track load 0 bootswitch
xarrayp platep 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
xarrayn platen 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
vcm cm 0 0.5
xcmp cm calsw platep 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmn cm calsw platen 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire on calsw, comparator clock input and wire on clkc
ccalsw calsw 0 5f
cclkc clkc 0 40f

.tran 10p {start+19*period}
.save v(clk0) v(clk90) v(track) v(vdd)

.control
set num_threads=1
run
let period = 41.6667e-9
let start = 4e-9 + 2 * period
let half = 0.5 * v(vdd)[0]

* sampling edges: clk0 at 8 T of the I frame, clk90 at 8.25 T of the Q frame
let after = start + 7.9 * period
meas tran edge_i trig v(clk0) val=$&half td=$&after rise=1 targ v(track) val=$&half td=$&after fall=1
let after = start + 17.9 * period
meas tran edge_q trig v(clk90) val=$&half td=$&after rise=1 targ v(track) val=$&half td=$&after fall=1
let edge_i_ps = edge_i * 1e12
let edge_q_ps = edge_q * 1e12
let iq_skew_ps = abs(edge_i - edge_q) * 1e12
print edge_i_ps edge_q_ps iq_skew_ps
.endc
.end
