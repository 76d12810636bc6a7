bootswitch: boost droop, gate fall and device voltages over one tracking window

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* filter tone through its source impedance, both sides
vtone tone 0 sin(0.5 0.2 24e6 0 0 0)
rsource tone in 500
vtonen tonen 0 sin(0.5 -0.2 24e6 0 0 0)
rsourcen tonen inn 500

* switches and arrays
xdut in out track vdd 0 bootswitch
* array, and 20 fF of estimated wire and comparator input
xarray out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwire out 0 20f
xother inn outn track vdd 0 bootswitch
xarrayn outn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwiren outn 0 20f

* full scale: a second pair held at 0.9 and 0.1 V through the source impedance
vhigh high 0 0.9
rhigh high inh 500
xhigh inh outh trackf vdd 0 bootswitch
xarrayh outh 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwireh outh 0 20f
vlow low 0 0.1
rlow low inl 500
xlow inl outl trackf vdd 0 bootswitch
xarrayl outl 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
cwirel outl 0 20f

* track through the kit buffer that clkgate uses, high for 8.25 periods
vtrack trackin 0 pulse(0 {vdd} 20n 0.1n 0.1n 344n 800n)
xdrive trackin 0 0 logic logic track sky130_fd_sc_hd__buf_2
xdrivef trackin 0 0 logic logic trackf sky130_fd_sc_hd__buf_2

.tran 20p 380n
* generated save, by bench/blocks/stress_pairs.py
.save v(in) v(inn) v(out) v(outn) v(inh) v(inl) v(outh) v(outl) v(track) v(trackf) v(vdd) v(xdut.bottom) v(xdut.gate) v(xdut.late) v(xdut.late1) v(xdut.mid) v(xdut.pgate) v(xdut.slow) v(xdut.top) v(xdut.trackb) v(xhigh.bottom) v(xhigh.gate) v(xhigh.late) v(xhigh.late1) v(xhigh.mid) v(xhigh.pgate) v(xhigh.slow) v(xhigh.top) v(xhigh.trackb) v(xlow.bottom) v(xlow.gate) v(xlow.late) v(xlow.late1) v(xlow.mid) v(xlow.pgate) v(xlow.slow) v(xlow.top) v(xlow.trackb) v(xother.bottom) v(xother.gate) v(xother.late) v(xother.late1) v(xother.mid) v(xother.pgate) v(xother.slow) v(xother.top) v(xother.trackb)
* end of generated save

.control
set num_threads=1
run

* boost over the second and the last period of the window
let vgs = v(xdut.gate) - v(in)
meas tran vgs_start avg vgs from=61.67n to=103.33n
meas tran vgs_end avg vgs from=322n to=363.67n
let droop_mv = abs(vgs_start - vgs_end) * 1000
print droop_mv

* gate fall, 90 to 10 percent of its level before the edge
meas tran gate_high find v(xdut.gate) at=364n
let g90 = 0.9 * gate_high
let g10 = 0.1 * gate_high
meas tran gate_fall trig v(xdut.gate) val=g90 fall=1 targ v(xdut.gate) val=g10 fall=1
let gate_fall_ps = gate_fall * 1e12
print gate_fall_ps

* full-scale inputs at the sampling edge
meas tran high_edge_v find v(inh) at=364n
meas tran low_edge_v find v(inl) at=364n

* largest voltage across any two terminals of any device, every switch
* generated pairs, by bench/blocks/stress_pairs.py
let worst = 0 * v(vdd)
let span = abs(v(xdut.trackb) - v(track))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.trackb) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(track) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.trackb) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(track) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late1) - v(xdut.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late1) - v(xdut.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.trackb) - v(xdut.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.slow) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.slow) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(vdd) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late1) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late) - v(xdut.late1))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late1) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.late) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(out) - v(xdut.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(out) - v(in))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(in))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.top) - v(xdut.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.bottom) - v(xdut.late))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.bottom) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.top) - v(xdut.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.top) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(xdut.pgate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(xdut.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - v(xdut.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.bottom) - v(xdut.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.bottom) - v(in))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - v(track))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - v(xdut.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(track) - v(xdut.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - v(xdut.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(xdut.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.pgate) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.gate) - v(xdut.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(vdd) - v(xdut.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.mid) - v(xdut.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xdut.mid) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.trackb) - v(track))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.trackb) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.trackb) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late1) - v(xother.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late1) - v(xother.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.trackb) - v(xother.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.slow) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.slow) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late1) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late) - v(xother.late1))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late1) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.late) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outn) - v(xother.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outn) - v(inn))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(inn))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.top) - v(xother.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.bottom) - v(xother.late))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.bottom) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.top) - v(xother.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.top) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(xother.pgate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(xother.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - v(xother.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.bottom) - v(xother.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.bottom) - v(inn))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - v(track))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - v(xother.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(track) - v(xother.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - v(xother.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(xother.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.pgate) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.gate) - v(xother.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(vdd) - v(xother.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.mid) - v(xother.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xother.mid) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.trackb) - v(trackf))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.trackb) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(trackf) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.trackb) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(trackf) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late1) - v(xhigh.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late1) - v(xhigh.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.trackb) - v(xhigh.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.slow) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.slow) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late1) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late) - v(xhigh.late1))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late1) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.late) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outh) - v(xhigh.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outh) - v(inh))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(inh))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.top) - v(xhigh.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.bottom) - v(xhigh.late))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.bottom) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.top) - v(xhigh.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.top) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(xhigh.pgate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(xhigh.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - v(xhigh.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.bottom) - v(xhigh.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.bottom) - v(inh))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - v(trackf))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - v(xhigh.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(trackf) - v(xhigh.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - v(xhigh.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(xhigh.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.pgate) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.gate) - v(xhigh.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(vdd) - v(xhigh.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.mid) - v(xhigh.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xhigh.mid) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.trackb) - v(trackf))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.trackb) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.trackb) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late1) - v(xlow.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late1) - v(xlow.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.trackb) - v(xlow.slow))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.slow) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.slow) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late1) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late) - v(xlow.late1))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late1) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.late) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outl) - v(xlow.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(outl) - v(inl))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(inl))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.top) - v(xlow.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.bottom) - v(xlow.late))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.bottom) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.top) - v(xlow.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.top) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(xlow.pgate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(xlow.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - v(xlow.top))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.bottom) - v(xlow.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.bottom) - v(inl))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - v(trackf))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - v(xlow.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(trackf) - v(xlow.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - v(xlow.gate))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(xlow.bottom))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - v(vdd))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.pgate) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.gate) - v(xlow.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(vdd) - v(xlow.mid))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.mid) - v(xlow.trackb))
let worst = (span gt worst) * span + (span le worst) * worst
let span = abs(v(xlow.mid) - 0)
let worst = (span gt worst) * span + (span le worst) * worst
* end of generated pairs
let stress_margin_mv = (v(vdd)[0] + 0.1 - vecmax(worst)) * 1000
print stress_margin_mv
.endc
.end
