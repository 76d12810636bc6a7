cdac bottom plates back at vref before the next sampling edge

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 50

* Top plate tracking through source and switch resistance, so every plate must
* deliver its full charge. That is slower than the floating plate of the real frame.
vcm cm 0 0.5
rtrack cm top 610
cload top 0 20f

* every bit set at the end of a conversion, all released at 5 ns
vbits bits 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xdrv8 bits 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
xdrv7 bits 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
xdrv6 bits 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xdrv5 bits 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xdrv4 bits 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xdrv3 bits 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xdrv2 bits 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xdrv1 bits 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xdrv0 bits 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 cdac

* Use Gear. Trapezoidal integration rings in the capacitor currents here, and the
* ringing shows as tenths of a millivolt across the source resistors for hundreds of ns.
.option method=gear

* plates read at the last point, 375 ns after the release, and the time
* each takes to come within 0.4 mV
.control
set num_threads=1
save refsrc xdut.bp8 xdut.bp7 xdut.bp6 xdut.bp5 xdut.bp4 xdut.bp3 xdut.bp2 xdut.bp1 xdut.bp0
tran 0.1n 380n 0 0.5n
let last = length(time)-1
let worst = 0
let slowest = 0
foreach bit 8 7 6 5 4 3 2 1 0
  let error = abs(v(xdut.bp$bit)-v(refsrc))
  if error[last] > worst
    let worst = error[last]
  end
  let outside = vecmax(time*(error gt 0.4m))
  if outside > slowest
    let slowest = outside
  end
end
let return_uv = worst*1e6
let return_ns = (slowest-5n)*1e9
echo "return_uv = $&return_uv"
echo "return_ns = $&return_ns"
.endc
.end
