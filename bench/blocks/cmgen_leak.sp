cmgen hold leakage into a low plate

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vrefcm 50

* calsw low, plates held at 0.1 V through 1 kohm, vcm from the divider
xdrv 0 0 0 vdd vdd calsw sky130_fd_sc_hd__buf_2
vplatep platep 0 dc 0.1 ac 1
rplatep platep topp 1k
vplaten platen 0 0.1
rplaten platen topn 1k

xdut vrefcm vcm calsw topp topn vdd 0 cmgen

* current into the plate at the operating point, and the block's capacitance on
* the plate at 24 MHz
.control
set num_threads=1
save platep topp vcm i(vplatep) i(vplaten)
op
let leak_pa = abs(i(vplatep))*1e12
let leak_n_pa = abs(i(vplaten))*1e12
let vcm_mv = v(vcm)*1e3
echo "leak_pa = $&leak_pa"
echo "leak_pa = $&leak_n_pa"
echo "vcm_mv = $&vcm_mv"
ac lin 1 24meg 24meg
let current = (v(platep)-v(topp))/1k
let cplate_ff = imag(current/v(topp))/(2*pi*24e6)*1e15
echo "cplate_ff = $&cplate_ff"
.endc
.end
