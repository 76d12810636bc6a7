cdac tracking path, driver time constants at 24 MHz

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 50

* 0.2 V-peak side of the differential tone, through source and switch resistance
vtone src 0 sin(0.5 0.2 24meg)
rtrack src top 610

vbits bits 0 0
xdrv bits 0 0 vdd vdd b sky130_fd_sc_hd__buf_2
xdut top b b b b b b b b b vref vdd 0 cdac

* Use Gear. Trapezoidal integration rings in the capacitor currents of this array.
.option method=gear

* Fundamentals over periods 2 and 3, 4000 points a period. The array impedance is
* taken to the block's own vref pin (all bits low) or to ground (all bits high), so
* the bench's reference resistance stays out of the driver figures. The tracking
* gain uses the whole path and compares it with 610 ohm alone on the same array.
.control
set num_threads=1
save src top vref vdd
let w = 2*pi*24e6
let first = 4000
let final = 11999
foreach high 0 1
  tran 1.0416667e-11 1.25e-7 0 1.0416667e-11
  let level = v(vdd)[0]
  set level = $&level
  linearize src top vref
  let c = cos(w*time)
  let s = sin(w*time)
  let current = (v(src)-v(top))/610
  if $high = 0
    let across = v(top)-v(vref)
  else
    let across = v(top)
  end
  let ic = 2*mean(current[first,final]*c[first,final])
  let is = -2*mean(current[first,final]*s[first,final])
  let ac = 2*mean(across[first,final]*c[first,final])
  let as = -2*mean(across[first,final]*s[first,final])
  let sc = 2*mean(v(src)[first,final]*c[first,final])
  let ss = -2*mean(v(src)[first,final]*s[first,final])
  let imag2 = ic^2+is^2
  let resistance = (ac*ic+as*is)/imag2
  let carray = -1/(w*(as*ic-ac*is)/imag2)
  let tau_ns = resistance*carray*1e9
  let c_array_pf = carray*1e12
  if $high = 0
    echo "pullup_tau_ns = $&tau_ns"
    echo "pullup_ohm = $&resistance"
    let gain = sqrt(imag2)/(w*carray)/sqrt(sc^2+ss^2)
    let ideal = 1/sqrt(1+(w*610*carray)^2)
    let track_loss_pct = (gain/ideal-1)*100
    echo "c_array_pf = $&c_array_pf"
    echo "track_loss_pct = $&track_loss_pct"
    alter vbits dc = $level
  else
    echo "pulldown_tau_ns = $&tau_ns"
    echo "pulldown_ohm = $&resistance"
  end
end
.endc
.end
