comparator kickback on floating top plates

.option num_threads=1

vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 2n 100p 100p 20.73n 41.67n)

* one top plate of the array, floating within the run
.subckt plate top level=0.5
vsrc src 0 {level}
* 512 units: 1.36 pF at tt, 1.77 pF at cap high
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
rhold src top 1G
.ends plate

* clock gate, comparator and its two output buffers
.subckt case inp inn clkin vdd cm=0.5 vid=0.4m
xplp inp plate level={cm + vid/2}
xpln inn plate level={cm - vid/2}
xgate clkin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
xdut inp inn clk outp outn vdd 0 comparator
xbufp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_2
.ends case

* near a threshold at both ends of the common-mode range, and a large input
xhigh inp_h inn_h clkin vdd case cm=0.6 vid=0.4m
xlow inp_l inn_l clkin vdd case cm=0.1 vid=-0.4m
xlarge inp_g inn_g clkin vdd case cm=0.35 vid=100m

* two decisions, each read just before the next rising edge
.tran 20p 85.2n
.save v(inp_h) v(inn_h) v(inp_l) v(inn_l) v(inp_g) v(inn_g)

.meas tran high0 find par('v(inp_h)-v(inn_h)') at=1.9n
.meas tran high1 find par('v(inp_h)-v(inn_h)') at=43.5n
.meas tran high2 find par('v(inp_h)-v(inn_h)') at=85.2n
.meas tran low0 find par('v(inp_l)-v(inn_l)') at=1.9n
.meas tran low1 find par('v(inp_l)-v(inn_l)') at=43.5n
.meas tran low2 find par('v(inp_l)-v(inn_l)') at=85.2n
.meas tran large0 find par('v(inp_g)-v(inn_g)') at=1.9n
.meas tran large1 find par('v(inp_g)-v(inn_g)') at=43.5n
.meas tran large2 find par('v(inp_g)-v(inn_g)') at=85.2n
.meas tran kick_cm06_mv param='max(abs(high1 - high0), abs(high2 - high1))*1e3'
.meas tran kick_cm01_mv param='max(abs(low1 - low0), abs(low2 - low1))*1e3'
.meas tran kick_large_mv param='max(abs(large1 - large0), abs(large2 - large1))*1e3'
.meas tran kick_mv param='max(max(kick_cm06_mv, kick_cm01_mv), kick_large_mv)'

* largest excursion within a decision, for reference
.meas tran peak_cm06_mv max par('abs(v(inp_h) - v(inn_h) - 0.4m)*1e3') from=2n to=43.5n

.end
