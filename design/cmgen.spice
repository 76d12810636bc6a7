* cmgen: 0.5 V common mode from the 0.8 V reference, and the calibration switches

.subckt cmgen vrefcm vcm calsw topp topn vdd vss

* Divider of eight equal units, three above vcm and five below, so the ratio does
* not depend on the head resistance. About 8.9 kohm a unit, 71 kohm in all, 9 uW at tt.
xr1 vrefcm n1 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr3 n2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=8
xr4 vcm n4 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=8
xr8 n7 vss vss sky130_fd_pr__res_high_po w=0.35 l=8

* Decoupling is kept small on purpose. The plates dump up to 1.4 pC on vcm, and the
* divider's 17 kohm must recover it within the calibration window. Below about 15 pF
* a larger cap shares the charge better but recovers more slowly, so the error grows.
xdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1

* one local buffer so both switches see the same edge
xbuf calsw vss vss vdd vdd gate sky130_fd_sc_hd__buf_2

* Calibration switches. Hold leakage stays in the pA range at ff 105 C even at minimum
* length. vcm is still recovering when calsw falls and each plate lags it by Ron x C, so the
* spread of Ron shows up as a plate difference. Each switch's drain sits on a top plate, so
* we keep them at 1 um: 94 uV of plate difference at worst (ss_hot), against 27 uV with
* 2 um, for 0.8 fF less top-plate parasitic.
xswp topp gate vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn topn gate vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads until drawn
cwvcm vcm vss 10f
cwgate gate vss 3f
cwtopp topp vss 2f
cwtopn topn vss 2f

.ends cmgen
