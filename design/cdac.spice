* cdac: one side of the 10-bit top-plate array, monotonic switching

.subckt cdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vddd vss

* binary array and dummy, 1 x 1 um unit, one instance per bit so each bit draws its own mismatch
xc8 top bp8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=256 m=256
xc7 top bp7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=128 m=128
xc6 top bp6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=64 m=64
xc5 top bp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=32 m=32
xc4 top bp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16 m=16
xc3 top bp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8
xc2 top bp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xc1 top bp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xc0 top bp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
xdummy top vref sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1

* gate buffers for the three largest drivers, on vddd
xbuf8 b8 vss vss vddd vddd g8 sky130_fd_sc_hd__buf_8
xbuf7 b7 vss vss vddd vddd g7 sky130_fd_sc_hd__buf_4
xbuf6 b6 vss vss vddd vddd g6 sky130_fd_sc_hd__buf_2

* Pull-ups are lvt devices in a well on vref. With only 0.8 V of gate drive the
* channel resistance is about 26 kohm um at ss -40 C. The tone's current flows through
* them while tracking, so their R x C adds to the input time constant. One micron for
* each unit cap gives about 0.09 ns on every bit at cap high. Widths halve with the bit,
* in 32 um fingers down to bit 5 and one finger each below. Each buffer above drives
* 32 um of gate per drive unit, as the channel's buf_1 does for bit 5. Junctions are
* per finger, with shared strips averaged over their fingers.
xp8 bp8 g8 vref vref sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 m=8 ad=4.64 as=5.8 pd=32.29 ps=40.37
xp7 bp7 g7 vref vref sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 m=4 ad=4.64 as=6.96 pd=32.29 ps=48.44
xp6 bp6 g6 vref vref sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 m=2 ad=4.64 as=9.28 pd=32.29 ps=64.58
xp5 bp5 b5 vref vref sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp4 bp4 b4 vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3 bp3 b3 vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 bp2 b2 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 bp1 b1 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 bp0 b0 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-downs, about 0.86 kohm um at ss -40 C with vddd = 1.6 V, R x C near 0.2 ns there
xn8 bp8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7 bp7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 bp6 g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 bp5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn4 bp4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 bp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 bp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 bp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0 bp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vref decoupling, 4 pF, so the MSB step's charge does not come through the pin
xdec vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=5 m=5

.ends cdac
