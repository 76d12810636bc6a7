cmgen settling in the calibration frame

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vrefcm 50
vdacref dacsrc 0 {vref}
rdacref dacsrc vref 50

* Plates start anywhere from 0.1 to 0.8 V. Both at 0.1 V pull vcm furthest, and
* 0.1 V against 0.8 V is the largest difference between them. The 10 Gohm paths
* stand for the open sampling switches.
vstartp startp 0 0.1
vstartn startn 0 0.1
rstartp startp topp 10g
rstartn startn topn 10g
cloadp topp 0 20f
cloadn topn 0 20f

* calsw high from 5 ns for eight periods
vcal cal 0 pwl(0 0 5n 0 5.1n {vdd} 338.4n {vdd} 338.5n 0)
xdrv cal 0 0 vdd vdd calsw sky130_fd_sc_hd__buf_2

* both arrays with every bit low
xdrvlow 0 0 0 vdd vdd blow sky130_fd_sc_hd__buf_2
xdacp topp blow blow blow blow blow blow blow blow blow vref vdd 0 cdac
xdacn topn blow blow blow blow blow blow blow blow blow vref vdd 0 cdac
xdut vrefcm vcm calsw topp topn vdd 0 cmgen

* Use Gear. Trapezoidal integration rings in the capacitor currents of the arrays.
.option method=gear

* vcm against its own level before calsw rises, read as calsw falls. The plates
* are read at the last point, 5 ns later, once the switches' charge has landed.
.control
set num_threads=1
save vcm topp topn calsw vdd
foreach start 0.1 0.8
  alter vstartn dc = $start
  tran 0.1n 343.5n 0 0.5n
  let half = v(vdd)[0]/2
  meas tran tfall when v(calsw)=$&half fall=1
  meas tran vcm_end find v(vcm) at=tfall
  let last = length(time)-1
  let vcm_error_mv = abs(vcm_end-v(vcm)[0])*1e3
  let plate_mismatch_uv = abs(v(topp)[last]-v(topn)[last])*1e6
  echo "vcm_error_mv = $&vcm_error_mv"
  echo "plate_mismatch_uv = $&plate_mismatch_uv"
end
.endc
.end
