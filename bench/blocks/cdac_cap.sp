cdac total array capacitance

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 50

* 0.4 V step on the top plate through source and switch resistance
vstep src 0 pwl(0 0.3 2n 0.3 3n 0.7)
rsource src top 610

xdrvlow 0 0 0 vdd vdd blow sky130_fd_sc_hd__buf_2
xdut top blow blow blow blow blow blow blow blow blow vref vdd 0 cdac

* Use Gear. Trapezoidal integration rings in the capacitor currents of this array.
.option method=gear

* charge through the source resistor over the voltage across the array
.control
set num_threads=1
save src top vref
tran 10p 40n 0 50p
let last = length(time)-1
let current = (v(src)-v(top))/610
let charge = integ(current)
let across = v(top)-v(vref)
let c_array_pf = charge[last]/(across[last]-across[0])*1e12
let unit_ff = c_array_pf*1e3/512
echo "c_array_pf = $&c_array_pf"
echo "unit_ff = $&unit_ff"
.endc
.end
