* bootswitch: constant-VGS bootstrapped NMOS sampling switch

.subckt bootswitch in out track vdd vss

* track inverter
* Strong pull-up so trackb rises fast and the gate falls sharply at the sampling edge. The pull-down
* is weak and long so the falling trackb injects little charge into the gate through the discharge pair.
xinvp trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* late release of the bottom plate
* A current-starved inverter into 9 fF keeps the bottom plate grounded for 0.7 ns (ff_hot) to
* 2.8 ns (ss_cold) after track rises, until the gate has been charged from the top plate. The
* starving device has a fixed gate, so it injects no charge of its own. The falling edge is not
* starved, so late also grounds the bottom plate soon after track falls.
xslowp late1 trackb slow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow slow vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslown late1 trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay late1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlatep late late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlaten late late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* main switch
* 16 um gives 94 ohm at 0.7 V, ss_hot, and about 11 fF on the plate in hold. Four fingers with the
* plate on the two inner drains keep its junction small. Bulk at vss, never at the source.
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.58 as=0.87 pd=4.29 ps=6.43

* bootstrap capacitor, 400 fF
* About ten times the gate node, so the boost is 0.9 vdd. The bottom plate goes on the driven node.
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bottom plate pull-down
* One device, on the late node, so the bottom plate falls 150 ps (ff_hot) to 360 ps (ss_cold)
* after track, once the gate is down and the top plate has followed it. A second, earlier
* pull-down kicked the floating plates up through its gate overlap just as the gate reached
* ground, and top minus gate went past vdd + 0.1 V at full-scale input.
xhold bottom late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate recharge
* Two fingers of 1 um, top plate on the shared middle strip. The gate fall drags the top plate down
* through xtop, and at low inputs it sat up to 0.56 V under vdd (ff_hot), which forward-biased this
* device's vdd diffusion into the boost well. The wider device catches the top plate near vdd.
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.145 as=0.29 pd=1.29 ps=2.58

* boost in track
* The top device only follows the tone once the gate is up, so 1 um is enough. Its gate (pgate) is
* held at the bottom plate by a device on the boosted gate, so VSG never exceeds the boost. The
* start and follow devices are weak and long, so the gate charges over about a nanosecond and the
* bottom plate is not kicked below ground when track rises.
xtop gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput bottom gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart pgate track bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pgate release
* Pulled to vdd, not to the top plate, so no device sees the top plate against a low gate. The 9 fF
* absorbs the charge that the release device injects when track rises.
xrelease pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsoften pgate vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gate discharge
* The cascode on vdd keeps the discharge device within vdd while the gate sits at vin + vdd.
* The cascode is wider than the discharge device, so mid stays within vdd + 0.1 V of the gate
* as it collapses, and the fast fall carries the top plate down with the gate through xtop.
* Gate fall 45 to 60 ps, 90 to 10 percent.
xcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdischarge mid trackb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends bootswitch
