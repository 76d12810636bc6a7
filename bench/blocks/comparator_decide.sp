comparator decision time and energy, 0.4 mV on floating top plates

.option num_threads=1

vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 5n 100p 100p 20.73n 41.67n)

* the first case has its own supply for the energy figure
vsup vsup 0 {vdd}

* one top plate of the array
.subckt plate top level=0.5
vsrc src 0 {level}
* 512 units: 1.36 pF at tt, 1.77 pF at cap high
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
* 1 G only sets the DC level, so the plate floats through a decision
rhold src top 1G
.ends plate

* clock gate, comparator and its two output buffers
.subckt case outp outn clkin vsup vdd cm=0.6 vid=0.4m
xplp inp plate level={cm + vid/2}
xpln inn plate level={cm - vid/2}
xgate clkin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
xdut inp inn clk outp outn vsup 0 comparator
xbufp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_2
.ends case

* each case starts with its latch holding the opposite decision
xhp outp_hp outn_hp clkin vsup vdd case cm=0.6 vid=0.4m
xhn outp_hn outn_hn clkin vdd vdd case cm=0.6 vid=-0.4m
xlp outp_lp outn_lp clkin vdd vdd case cm=0.1 vid=0.4m
xln outp_ln outn_ln clkin vdd vdd case cm=0.1 vid=-0.4m
xbp outp_bp outn_bp clkin vdd vdd case cm=0.05 vid=0.4m
xbn outp_bn outn_bn clkin vdd vdd case cm=0.05 vid=-0.4m
.ic v(outp_hp)=0 v(outn_hp)={vdd} v(outp_hn)={vdd} v(outn_hn)=0
.ic v(outp_lp)=0 v(outn_lp)={vdd} v(outp_ln)={vdd} v(outn_ln)=0
.ic v(outp_bp)=0 v(outn_bp)={vdd} v(outp_bn)={vdd} v(outn_bn)=0

.tran 10p 46.5n
.save v(xhp.clk) v(outp_hp) v(outn_hp) v(outp_hn) v(outn_hn) v(outp_lp) v(outn_lp) v(outp_ln) v(outn_ln) v(outp_bp) v(outn_bp) v(outp_bn) v(outn_bn) i(vsup)

* decision time from the clock's 50% point to the rising output, the
* clock gates being identical
.meas tran tclk when v(xhp.clk)={vdd/2} rise=1
.meas tran thp when v(outp_hp)={vdd/2} rise=1
.meas tran thn when v(outn_hn)={vdd/2} rise=1
.meas tran tlp when v(outp_lp)={vdd/2} rise=1
.meas tran tln when v(outn_ln)={vdd/2} rise=1
.meas tran tbp when v(outp_bp)={vdd/2} rise=1
.meas tran tbn when v(outn_bn)={vdd/2} rise=1
.meas tran decide_cm06_pos_ns param='(thp - tclk)*1e9'
.meas tran decide_cm06_neg_ns param='(thn - tclk)*1e9'
.meas tran decide_cm01_pos_ns param='(tlp - tclk)*1e9'
.meas tran decide_cm01_neg_ns param='(tln - tclk)*1e9'
.meas tran decide_cm005_pos_ns param='(tbp - tclk)*1e9'
.meas tran decide_cm005_neg_ns param='(tbn - tclk)*1e9'
.meas tran decide_ns param='max(max(max(decide_cm06_pos_ns, decide_cm06_neg_ns), max(decide_cm01_pos_ns, decide_cm01_neg_ns)), max(decide_cm005_pos_ns, decide_cm005_neg_ns))'

* one whole period, decision and reset
.meas tran charge integ i(vsup) from=4.5n to=46.17n
.meas tran energy_pj param='-charge*vdd*1e12'

.end
