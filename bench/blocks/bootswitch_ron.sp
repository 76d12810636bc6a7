bootswitch: on-resistance at 0.7 V and settling through the source impedance

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vtrack trackin 0 pulse(0 {vdd} 5n 0.1n 0.1n 200n 800n)
xdrive trackin 0 0 logic logic track sky130_fd_sc_hd__buf_2

* on-resistance: 0.7 V at the input, a small current drawn from the plate
vinput input 0 0.7
xdut input plate track vdd 0 bootswitch
* array, and 20 fF of estimated wire and comparator input
xarray plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwire plate 0 20f
rprobe plate probe 2k
vprobe probe 0 0.65

* settling: a 0.2 V step through 500 ohm at 40 ns
vstep step 0 pwl(0 0.5 40n 0.5 40.05n 0.7)
rsource step in 500
xsettle in out track vdd 0 bootswitch
xarrays out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwires out 0 20f

.save v(plate) v(out) v(xdut.gate)

.control
set num_threads=1
tran 10p 70n
meas tran plate_end find v(plate) at=38n
meas tran gate_end find v(xdut.gate) at=38n
let ron_ohm = (0.7 - plate_end) * 2000 / (plate_end - 0.65)
let vgs_v = gate_end - 0.7
print ron_ohm vgs_v

* time constant from the 1/e and 1/e^4 points of the error
let first = 0.7 - 0.2 * exp(-1)
let fourth = 0.7 - 0.2 * exp(-4)
meas tran settle trig v(out) val=first rise=1 targ v(out) val=fourth rise=1
let tau_ns = settle / 3 * 1e9
print tau_ns
.endc
.end
