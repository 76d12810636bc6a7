bootswitch: plate hold and top-plate load with the switch open

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* sample near 0.1 V after the pedestal, open, then move the input to 0.8 V
vsignal signal 0 pwl(0 0.125 50n 0.125 51n 0.8)
rsource signal in 500
xdut in out track vdd 0 bootswitch
* array, and 20 fF of estimated wire and comparator input
xarray out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwire out 0 20f
vtrack trackin 0 pulse(0 {vdd} 5n 0.1n 0.1n 40n 800n)
xdrive trackin 0 0 logic logic track sky130_fd_sc_hd__buf_2

* second switch held open for the small-signal load on its plate
xload held plate open vdd 0 bootswitch
vheld held 0 0.8
vplate plate 0 dc 0.1 ac 1
vopen open 0 0

.save v(in) v(out) i(vplate)

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let out_ff = -imag(i(vplate)) / (2 * pi * 1e6) * 1e15
print out_ff

tran 50p 560n
meas tran plate_start find v(out) at=60n
meas tran plate_end find v(out) at=560n
meas tran input_end find v(in) at=560n
let hold_uv = abs(plate_end - plate_start) * 1e6
print plate_start input_end hold_uv
.endc
.end
