clkgate: track, calsw and clkc over a calibration, an I and a Q frame, and supply power
.param period=41.6667n
.param first={4n+4*period}
.param second={first+20*period}
.param third={first+40*period}
.param late=0.3n

* supplies: the gate, its loads and the bench drivers apart
vdd vdd 0 {vdd}
vload load 0 {vdd}
vlogic logic 0 {vdd}

* clocks through identical kit buffers, clk90 a quarter period late
vclock0 source0 0 pulse(0 {vdd} 4n 0.1n 0.1n {period/2-0.1n} {period})
vclock90 source90 0 pulse(0 {vdd} {4n+period/4} 0.1n 0.1n {period/2-0.1n} {period})
xclock0 source0 0 0 logic logic clk0 sky130_fd_sc_hd__buf_2
xclock90 source90 0 0 logic logic clk90 sky130_fd_sc_hd__buf_2

* sequencer outputs, each just after its clock edge: arm low 0 to 7.5 T, compen high 8.5 T to 18.5 T,
* phase back to 0 in the idle period after the Q frame
varm armsource 0 pwl(0 {vdd}
+ {first+late} {vdd} {first+late+0.1n} 0 {first+7.5*period+late} 0 {first+7.5*period+late+0.1n} {vdd}
+ {second+late} {vdd} {second+late+0.1n} 0 {second+7.5*period+late} 0 {second+7.5*period+late+0.1n} {vdd}
+ {third+late} {vdd} {third+late+0.1n} 0 {third+7.5*period+late} 0 {third+7.5*period+late+0.1n} {vdd})
vcompen compensource 0 pwl(0 0
+ {first+8.5*period+late} 0 {first+8.5*period+late+0.1n} {vdd} {first+18.5*period+late} {vdd} {first+18.5*period+late+0.1n} 0
+ {second+8.5*period+late} 0 {second+8.5*period+late+0.1n} {vdd} {second+18.5*period+late} {vdd} {second+18.5*period+late+0.1n} 0
+ {third+8.5*period+late} 0 {third+8.5*period+late+0.1n} {vdd} {third+18.5*period+late} {vdd} {third+18.5*period+late+0.1n} 0)
vcal calsource 0 pwl(0 0 {first+late} 0 {first+late+0.1n} {vdd} {second+late} {vdd} {second+late+0.1n} 0)
vphase phasesource 0 pwl(0 0 {third+late} 0 {third+late+0.1n} {vdd} {third+20*period+late} {vdd} {third+20*period+late+0.1n} 0)
xarm armsource 0 0 logic logic arm sky130_fd_sc_hd__buf_1
xcompen compensource 0 0 logic logic compen sky130_fd_sc_hd__buf_1
xcal calsource 0 0 logic logic cal sky130_fd_sc_hd__buf_1
xphase phasesource 0 0 logic logic phase sky130_fd_sc_hd__buf_1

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

.tran 0.5n {first+62*period}
.save v(clk0) v(clk90) v(track) v(calsw) v(clkc) v(vdd) i(vdd)

.control
set num_threads=1
run
let period = 41.6667e-9
let first = 4e-9 + 4 * period
let second = first + 20 * period
let third = first + 40 * period
let half = 0.5 * v(vdd)[0]

* calibration frame: track stays low, calsw opens on clk0 at 8 T
let from = first
let to = second
meas tran track_cal_max_v max v(track) from=$&from to=$&to
let from = first + period
let to = first + 7.5 * period
meas tran calsw_cal_v min v(calsw) from=$&from to=$&to
let edge = first + 7.9 * period
meas tran calsw_edge trig v(clk0) val=$&half td=$&edge rise=1 targ v(calsw) val=$&half td=$&edge fall=1
let from = first + 8.5 * period
let to = second
meas tran calsw_after_v max v(calsw) from=$&from to=$&to

* normal frames: calsw stays low, track high from arm to the chosen edge
let from = second
let to = third + 20 * period
meas tran calsw_normal_v max v(calsw) from=$&from to=$&to
let from = 4e-9 + period
let to = first
meas tran track_idle_v max v(track) from=$&from to=$&to
let from = second + period
let to = second + 7.9 * period
meas tran track_i_v min v(track) from=$&from to=$&to
let edge = second + 7.9 * period
meas tran track_i_edge trig v(clk0) val=$&half td=$&edge rise=1 targ v(track) val=$&half td=$&edge fall=1
let from = second + 8.5 * period
let to = third
meas tran track_i_after_v max v(track) from=$&from to=$&to
let from = third + period
let to = third + 8.15 * period
meas tran track_q_v min v(track) from=$&from to=$&to
let edge = third + 8.15 * period
meas tran track_q_edge trig v(clk90) val=$&half td=$&edge rise=1 targ v(track) val=$&half td=$&edge fall=1
let from = third + 8.75 * period
let to = third + 22 * period
meas tran track_q_after_v max v(track) from=$&from to=$&to
let calsw_edge_ns = calsw_edge * 1e9
let track_i_edge_ns = track_i_edge * 1e9
let track_q_edge_ns = track_q_edge * 1e9
print calsw_edge_ns track_i_edge_ns track_q_edge_ns

* comparator clock: quiet outside compen, ten pulses inside
let from = second
let to = second + 8.5 * period
meas tran clkc_quiet_v max v(clkc) from=$&from to=$&to
let from = second + 18.6 * period
let to = third
meas tran clkc_tail_v max v(clkc) from=$&from to=$&to
let high = v(clkc) gt half
let count = length(high)
let rising = high[1,count-1] - high[0,count-2]
let instant = time[1,count-1]
let inside = (instant ge second) * (instant le third)
let clkc_pulses = mean((rising gt 0.5) * inside) * (count - 1)
print clkc_pulses

* supply power: idle periods before the first frame, and the I frame
let from = 4e-9 + period
let to = first
meas tran idle_current avg i(vdd) from=$&from to=$&to
let from = second
let to = third
meas tran frame_current avg i(vdd) from=$&from to=$&to
let idle_uw = -idle_current * v(vdd)[0] * 1e6
let frame_uw = -frame_current * v(vdd)[0] * 1e6
print idle_uw frame_uw
.endc
.end
