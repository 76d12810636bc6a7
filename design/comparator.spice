* SAR comparator: dynamic PMOS preamplifier, NMOS StrongARM latch, NOR SR latch

.subckt comparator_preamp inp inn clkb pre_p pre_n vdd vss

* tail, long and narrow to limit the current to about 8 uA a side at ss_cold
* and 30 uA at ff_hot. The pair's gm/Id is then 12 and 5, so the noise binds at ff_hot.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, four units a side for the common centroid
* lvt because a plain pfet is below threshold at 0.6 V, 1.6 V and ss_cold.
* 1 x 0.35 um units load a plate with at most 2.6 fF in reset, against about 10 fF for 3 x 0.5 um,
* and that load is top-plate parasitic. The offset is about 13.5 mV rms, which the
* calibration removes.
xinp1 pre_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp2 pre_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp3 pre_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp4 pre_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1 pre_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn2 pre_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn3 pre_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn4 pre_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output reset, small but clears the integrating capacitors in under 1 ns
xrstp pre_p clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn pre_n clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitors, 34 fF at tt, sized for noise
* the integrator's noise falls as its capacitance grows, at the cost of energy
xcip pre_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcin pre_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends comparator_preamp

.subckt comparator inp inn clk outp outn vdd vss

* clock inverter, drives about 8 fF of tail and reset gates
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpre inp inn clkb pre_p pre_n vdd vss comparator_preamp

* StrongARM latch
* its inputs rise from vss, so the pair turns on only once the preamplifier has
* built up its gain. The tail is wide to keep it out of the regeneration path.
xsum sum clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 0.3 for matching, the preamplifier's gain divides what is left
* lvt so that the latch trips while the preamplifier's outputs are still low. With a plain
* nfet the input pair left saturation at a 0.1 V plate common mode before the trip, the gain
* fell by half, and the latch's offset moved the threshold by up to 3.5 LSB within a conversion.
xlip x_p pre_p sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin x_n pre_n sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pairs small so the regeneration nodes stay light
xcnp reset_b set_b x_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnn set_b reset_b x_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpp reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpn set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch reset, small because the reset phase is 20 ns long
xrlp reset_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrln set_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxp x_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxn x_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* inverters between the latches, small because they only isolate
* the SR latch loads its inputs differently in its two states. Driven directly,
* it gave the StrongARM a 0.9 mV offset that followed the previous decision.
xisn set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xirp reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, outn = nor(set, outp) and outp = nor(reset, outn)
* series pull-ups at twice the width of the pull-downs
xnp1 stackn set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 outn outp stackn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 outn set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 stackp reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2 outp outn stackp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1 outp reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
