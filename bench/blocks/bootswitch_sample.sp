bootswitch: held differential gain and pedestal of a switch pair
.param differential=0.4

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* a DC differential input about 0.5 V, through the source impedance
vplus plus 0 {0.5+differential/2}
rplus plus in 500
vminus minus 0 {0.5-differential/2}
rminus minus inn 500

* switch pair on one track driver, as in the core
xdut in out track vdd 0 bootswitch
* array, and 20 fF of estimated wire and comparator input
xarray out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwire out 0 20f
xother inn outn track vdd 0 bootswitch
xarrayn outn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwiren outn 0 20f
vtrack trackin 0 pulse(0 {vdd} 5n 0.1n 0.1n 60n 800n)
xdrive trackin 0 0 logic logic track sky130_fd_sc_hd__buf_2

.save v(out) v(outn)

.control
set num_threads=1
* held step of the differential at +0.4 V and at -0.4 V, so an offset cancels
alterparam differential=0.4
reset
tran 50p 80n
let held = v(out) - v(outn)
let common = (v(out) + v(outn)) / 2
meas tran plus_before find held at=64n
meas tran plus_after find held at=78n
meas tran common_after find common at=78n
let pedestal_mv = (common_after - 0.5) * 1000
let plus_step = plus_after - plus_before
set plus_step = $&plus_step
set pedestal = $&pedestal_mv

alterparam differential=-0.4
reset
tran 50p 80n
let held = v(out) - v(outn)
meas tran minus_before find held at=64n
meas tran minus_after find held at=78n

let gain_err_pct = ($plus_step - (minus_after - minus_before)) / 0.8 * 100
let pedestal_mv = $pedestal
print gain_err_pct pedestal_mv
.endc
.end
