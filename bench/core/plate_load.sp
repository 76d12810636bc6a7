tsusyncsampler core: top-plate parasitic of one side, by block
* Each pair of plates is driven in antiphase, so a capacitor between them counts twice, as it does
* in the differential steps of the converter.
.include ../../design/cdac.spice
.include ../../design/cmgen.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vref}
Vrefcm vrefcm 0 {vref}

* core with the switches open and the comparator in reset, plates at 0.5 V
Vcore coreplate 0 dc 0.5 ac 1
Vcoren corenplate 0 dc 0.5 ac -1
Vinput input 0 0.5
Rinputp input inp 500
Rinputn input inn 500
Xtrack 0 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
Xclkc 0 0 0 vbench vbench clkc sky130_fd_sc_hd__buf_2
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2
Xcore inp inn coreplate corenplate track clkc outp outn vdd 0 core

* cmgen with calsw low
Vcommon commonplate 0 dc 0.5 ac 1
Vcommonn commonnplate 0 dc 0.5 ac -1
Xcommon vrefcm vcm 0 commonplate commonnplate vdd 0 cmgen

* cdac with bits low, against one bare unit on vref. Capacitance to a bottom plate steps with
* its bit as the units do, so AC probes move every bottom plate with the top plate and only
* what stays put is counted, less the one unit on vref that belongs to the array.
Varray arrayplate 0 dc 0.5 ac 1
Xarray arrayplate 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Vprobe8 xarray.bp8 0 dc {vref} ac 1
Vprobe7 xarray.bp7 0 dc {vref} ac 1
Vprobe6 xarray.bp6 0 dc {vref} ac 1
Vprobe5 xarray.bp5 0 dc {vref} ac 1
Vprobe4 xarray.bp4 0 dc {vref} ac 1
Vprobe3 xarray.bp3 0 dc {vref} ac 1
Vprobe2 xarray.bp2 0 dc {vref} ac 1
Vprobe1 xarray.bp1 0 dc {vref} ac 1
Vprobe0 xarray.bp0 0 dc {vref} ac 1
Vbare bareplate 0 dc 0.5 ac 1
Xbare bareplate vref sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = -1e15 / (2 * pi * 1e6)
let core_ff = imag(i(Vcore)) * scale
let cmgen_ff = imag(i(Vcommon)) * scale
let cdac_ff = imag(i(Varray) - i(Vbare)) * scale
let plate_ff = core_ff + cmgen_ff + cdac_ff
echo "core_ff = $&core_ff"
echo "cmgen_ff = $&cmgen_ff"
echo "cdac_ff = $&cdac_ff"
echo "plate_ff = $&plate_ff"
.endc
.end
