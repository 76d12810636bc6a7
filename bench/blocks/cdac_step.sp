cdac MSB step settling

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 50

* held top plate, with the open sampling switch as a 1 Gohm path to the sampled level
vcm cm 0 0.5
rhold cm top 1g
* switch and comparator on the top plate, estimated
cload top 0 20f

* MSB set at 5 ns, other bits low
vmsb msb 0 pwl(0 0 5n 0 5.1n {vdd})
xdrv8 msb 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
xdrvlow 0 0 0 vdd vdd blow sky130_fd_sc_hd__buf_2

xdut top b8 blow blow blow blow blow blow blow blow vref vdd 0 cdac

* Use Gear. Trapezoidal integration rings in the capacitor currents of this array.
.option method=gear

* last time the top plate is more than 0.4 mV from its final value, after the b8 edge
.control
set num_threads=1
save top b8 vdd
tran 10p 50n 0 20p
let half = v(vdd)[0]/2
meas tran tedge when v(b8)=$&half rise=1
let final = v(top)[length(v(top))-1]
let outside = abs(v(top)-final) gt 0.4m
let last = vecmax(time*outside*(time gt tedge))
let settle_ns = (last-tedge)*1e9
let step_mv = (v(top)[0]-final)*1e3
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
.endc
.end
