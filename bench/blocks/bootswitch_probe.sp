probe of the switch leakage
.option num_threads=1
vdd vdd 0 {vdd}
vin in 0 0.8
vout out 0 0.1
vg g 0 0
xdut in out 0 vdd 0 bootswitch
xs in g out 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=12 ps=12
.control
op
print -i(vout)
.endc
.end
