cmgen common-mode level and divider power

vsup vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vrefcm 50

* calibration switches open, plates parked at 0.5 V through the open sampling switches
xdrv 0 0 0 vdd vdd calsw sky130_fd_sc_hd__buf_2
vplate plate 0 0.5
rplatep plate topp 1g
rplaten plate topn 1g

xdut vrefcm vcm calsw topp topn vdd 0 cmgen

.control
set num_threads=1
save vcm refsrc i(vrefsrc)
op
let vcm_mv = v(vcm)*1e3
let power_uw = -i(vrefsrc)*v(refsrc)*1e6
echo "vcm_mv = $&vcm_mv"
echo "power_uw = $&power_uw"
.endc
.end
