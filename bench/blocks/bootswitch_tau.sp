bootswitch: input time constant through 500 ohm with cdac on vref

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 50
vtrack trackin 0 pulse(0 {vdd} 5n 0.1n 0.1n 200n 800n)
xdrive trackin 0 0 logic logic track sky130_fd_sc_hd__buf_2

* a differential 0.4 V step at 40 ns through 500 ohm a side, so the charge of one
* array returns through the other and vref stays put, as in the channel
vplus plus 0 pwl(0 0.5 40n 0.5 40.05n 0.7)
rplus plus inp 500
vminus minus 0 pwl(0 0.5 40n 0.5 40.05n 0.3)
rminus minus inn 500
xswitchp inp topp track vdd 0 bootswitch
xswitchn inn topn track vdd 0 bootswitch

* arrays with every bit low through a kit buffer on vddd
xlowp 0 0 0 vddd vddd lowp sky130_fd_sc_hd__buf_1
xarrayp topp lowp lowp lowp lowp lowp lowp lowp lowp lowp vref vddd 0 cdac
xlown 0 0 0 vddd vddd lown sky130_fd_sc_hd__buf_1
xarrayn topn lown lown lown lown lown lown lown lown lown vref vddd 0 cdac

* The rest of the 25 fF top-plate budget once the open switch's 12 fF is taken,
* for the comparator, cmgen and wires.
cplatep topp 0 13f
cplaten topn 0 13f

* Use Gear. Trapezoidal integration rings in the capacitor currents of the array.
.option method=gear

.control
set num_threads=1
save topp topn vref refsrc
tran 10p 70n

* time constant of each side from the 1/e and 1/e^4 points of its error
let firstp = 0.7 - 0.2 * exp(-1)
let fourthp = 0.7 - 0.2 * exp(-4)
meas tran settlep trig v(topp) val=firstp rise=1 targ v(topp) val=fourthp rise=1
let firstn = 0.3 + 0.2 * exp(-1)
let fourthn = 0.3 + 0.2 * exp(-4)
meas tran settlen trig v(topn) val=firstn fall=1 targ v(topn) val=fourthn fall=1
let taup = settlep / 3 * 1e9
let taun = settlen / 3 * 1e9
let tau_ns = (taup gt taun) * taup + (taup le taun) * taun
let offset = abs(v(vref) - v(refsrc))
meas tran vref_move max offset from=40n to=70n
let vref_move_mv = vref_move * 1000
print taup taun tau_ns vref_move_mv
.endc
.end
