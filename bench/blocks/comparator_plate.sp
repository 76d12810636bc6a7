comparator input load on one top plate, in reset and at the decision

.option num_threads=1
.option reltol=1e-5
.param step=5m
.csparam supply={vdd}
.csparam step={step}

vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 5n 100p 100p 20.73n 41.67n)

* One input steps by +step or -step in reset, as a DAC step moves one plate,
* and the other input stays at the level. The load is the difference of the
* two cases' charges over twice the step, which cancels the charge that the
* clock and the preamplifier's swing put on the input in both cases alike.
.subckt case inp inn clkin vdd level=0.5 dv=5m
vin src 0 pwl(0 {level} 2n {level} 2.1n {level + dv})
vref srcn 0 {level}
* 100 ohm keeps the sources off the pins and settles in picoseconds
rin src inp 100
rref srcn inn 100
xgate clkin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
xdut inp inn clk outp outn vdd 0 comparator
xbufp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_2
.ends case

* plates are sampled between 0.2 and 0.8 V and fall toward 0.1 V as the DAC steps
xup8 inp_u8 inn_u8 clkin vdd case level=0.8 dv={step}
xdn8 inp_d8 inn_d8 clkin vdd case level=0.8 dv={-step}
xup5 inp_u5 inn_u5 clkin vdd case level=0.5 dv={step}
xdn5 inp_d5 inn_d5 clkin vdd case level=0.5 dv={-step}
xup1 inp_u1 inn_u1 clkin vdd case level=0.1 dv={step}
xdn1 inp_d1 inn_d1 clkin vdd case level=0.1 dv={-step}

.control
save i(v.xup8.vin) i(v.xdn8.vin) i(v.xup5.vin) i(v.xdn5.vin) i(v.xup1.vin) i(v.xdn1.vin)
save v(xup5.xdut.set_b) v(xup5.xdut.reset_b) v(xup1.xdut.set_b) v(xup1.xdut.reset_b)
tran 10p 20n

* load in reset, read before the clock rises
meas tran qreset_up8 integ i(v.xup8.vin) from=1n to=4.5n
meas tran qreset_dn8 integ i(v.xdn8.vin) from=1n to=4.5n
meas tran qreset_up5 integ i(v.xup5.vin) from=1n to=4.5n
meas tran qreset_dn5 integ i(v.xdn5.vin) from=1n to=4.5n
meas tran qreset_up1 integ i(v.xup1.vin) from=1n to=4.5n
meas tran qreset_dn1 integ i(v.xdn1.vin) from=1n to=4.5n
let cin_reset_cm08_ff = (qreset_dn8 - qreset_up8)/(2*step)*1e15
let cin_reset_cm05_ff = (qreset_dn5 - qreset_up5)/(2*step)*1e15
let cin_reset_cm01_ff = (qreset_dn1 - qreset_up1)/(2*step)*1e15

* load in evaluation, read at the latch's first move where the integration ends
let trip = 0.9*supply
let first5 = (v(xup5.xdut.set_b) + v(xup5.xdut.reset_b) - abs(v(xup5.xdut.set_b) - v(xup5.xdut.reset_b)))/2
let first1 = (v(xup1.xdut.set_b) + v(xup1.xdut.reset_b) - abs(v(xup1.xdut.set_b) - v(xup1.xdut.reset_b)))/2
meas tran tdecide5 when first5=$&trip fall=1
meas tran tdecide1 when first1=$&trip fall=1
meas tran qdecide_up5 integ i(v.xup5.vin) from=1n to=$&tdecide5
meas tran qdecide_dn5 integ i(v.xdn5.vin) from=1n to=$&tdecide5
meas tran qdecide_up1 integ i(v.xup1.vin) from=1n to=$&tdecide1
meas tran qdecide_dn1 integ i(v.xdn1.vin) from=1n to=$&tdecide1
let cin_decide_cm05_ff = (qdecide_dn5 - qdecide_up5)/(2*step)*1e15
let cin_decide_cm01_ff = (qdecide_dn1 - qdecide_up1)/(2*step)*1e15

* The plates are sampled and the DAC steps in reset, so that load sets the
* converter's gain. The larger load in evaluation does not: at a decision's
* threshold both plates sit at one level and the comparator takes equal
* charge from each, so it is printed for reference only.
let plate_load_ff = max(max(cin_reset_cm08_ff, cin_reset_cm05_ff), cin_reset_cm01_ff)
echo "cin_reset_cm08_ff = $&cin_reset_cm08_ff"
echo "cin_reset_cm05_ff = $&cin_reset_cm05_ff"
echo "cin_reset_cm01_ff = $&cin_reset_cm01_ff"
echo "cin_decide_cm05_ff = $&cin_decide_cm05_ff"
echo "cin_decide_cm01_ff = $&cin_decide_cm01_ff"
echo "plate_load_ff = $&plate_load_ff"
.endc

.end
