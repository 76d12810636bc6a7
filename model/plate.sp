tsusyncsampler model: top-plate parasitic of each side, extracted core, cmgen and cdac wiring

* The plates are driven in antiphase, as the converter's steps drive them, so a capacitor
* between them counts twice.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vrefcm vrefcm 0 {vref}

* core with the switches open and the comparator in reset
Vcorep coreplatep 0 dc 0.5 ac 1
Vcoren coreplaten 0 dc 0.5 ac -1
Vinput input 0 0.5
Rinputp input inp 500
Rinputn input inn 500
Xtrack 0 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
Xclkc 0 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2
Xcore inp inn coreplatep coreplaten track clkc outp outn vdd 0 core

* cmgen with calsw low
Vcommonp commonplatep 0 dc 0.5 ac 1
Vcommonn commonplaten 0 dc 0.5 ac -1
Xcommon vrefcm vcm 0 commonplatep commonplaten vdd 0 cmgen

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
let cdac_ff = imag(i(Varray) - i(Vbare)) * scale
let plate_p_ff = imag(i(Vcorep) + i(Vcommonp)) * scale + cdac_ff
let plate_n_ff = -imag(i(Vcoren) + i(Vcommonn)) * scale + cdac_ff
echo "plate_p_ff = $&plate_p_ff"
echo "plate_n_ff = $&plate_n_ff"
.endc
.end
