* core, a small extracted netlist
.subckt core in vdd vss
X0 bot gate in vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 well gate vdd well sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1
+ w=0.42 l=1
X2 gate in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
D0 vss in sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
X3 well bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 well vss 1e-15
.ends core
