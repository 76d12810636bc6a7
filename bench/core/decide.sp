tsusyncsampler core: the comparator decides one LSB on floating plates within a clock phase

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
.csparam half = {vdd/2}
Vclock clocksource 0 pulse(0 {vdd} 5n 100p 100p 20.73n 41.67n)

* one top plate: the array's 512 units on a DC level through 1 G, so it floats through a decision
.subckt plate top level=0.5
Vlevel source 0 {level}
Xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
Rhold source top 1G
.ends plate

* switches open, inputs on the common mode through 500 ohm, clkc through the channel's clock driver
.subckt case outp outn clocksource vdd vbench cm=0.6 difference=1.5625m
Xplatep topp plate level={cm + difference/2}
Xplaten topn plate level={cm - difference/2}
Vinput input 0 0.5
Rinputp input inp 500
Rinputn input inn 500
Xtrack 0 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
Xclkc clocksource 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_2
Xcore inp inn topp topn track clkc outp outn vdd 0 core
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2
.ends case

* each case starts with the latch holding the opposite decision
Xhigh outp_high outn_high clocksource vdd vbench case cm=0.6 difference=1.5625m
Xlow outp_low outn_low clocksource vdd vbench case cm=0.6 difference=-1.5625m
.ic v(outp_high)=0 v(outn_high)={vdd} v(outp_low)={vdd} v(outn_low)=0

.csparam window = 26n
.tran 10p 26n
.save v(xhigh.clkc) v(outp_high) v(outn_low)

* An output that never rises counts as rising at the end of the window, so a comparator
* too slow to decide still gives a figure.
.control
set num_threads=1
run
meas tran clock when v(xhigh.clkc)=$&half rise=1
let up_high = v(outp_high) gt $&half
let up_low = v(outn_low) gt $&half
let rise_high = vecmin(time * up_high + window * (1 - up_high))
let rise_low = vecmin(time * up_low + window * (1 - up_low))
let decide_high_ns = (rise_high - clock) * 1e9
let decide_low_ns = (rise_low - clock) * 1e9
let decide_ns = max(decide_high_ns, decide_low_ns)
echo "decide_high_ns = $&decide_high_ns"
echo "decide_low_ns = $&decide_low_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
