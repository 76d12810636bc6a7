* Whole sampler channel: analog blocks, logic interface and the sequencer in d_cosim
* The leaf blocks come from their own files, which signoff reads for every listed cell.
.include core.spice

.subckt channel inp inn vrefcm vref clk0 clk90 start rst_n
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid q cal flag busy vdd vddd vss

* sampler and comparator
Xcore inp inn topp topn track clkc outp outn vdd vss core

* arrays, one a side
Xarrayp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vddd vss cdac
Xarrayn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vddd vss cdac

* common mode and calibration switches
Xcommon vrefcm vcm calsw topp topn vdd vss cmgen

* sampling edge and comparator clock
Xclocks clk0 clk90 phase arm cal_drive compen track calsw clkc vdd vss clkgate

* decision into the logic, with a matched load on outn
Xdecide outp vss vss vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn vss vss vdd vdd balance sky130_fd_sc_hd__buf_2

* sequencer
Ain [clk0 rst_n start decision] [logic_clk logic_rst_n logic_start logic_decision] sense
Aseq [logic_clk logic_rst_n logic_start logic_decision]
+ [dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dq dflag dbusy
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 darm dphase dcal dcompen] sequencer
Astatus [dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dq dcal dflag dbusy]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid q cal flag busy] drive
Acontrol [dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 darm dphase dcal dcompen]
+ [ap8 ap7 ap6 ap5 ap4 ap3 ap2 ap1 ap0 an8 an7 an6 an5 an4 an3 an2 an1 an0 aarm aphase acal acompen] drive

.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=200p
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* logic output buffers into the analog blocks
Xbufp8 ap8 vss vss vddd vddd bp8 sky130_fd_sc_hd__buf_1
Xbufp7 ap7 vss vss vddd vddd bp7 sky130_fd_sc_hd__buf_1
Xbufp6 ap6 vss vss vddd vddd bp6 sky130_fd_sc_hd__buf_1
Xbufp5 ap5 vss vss vddd vddd bp5 sky130_fd_sc_hd__buf_1
Xbufp4 ap4 vss vss vddd vddd bp4 sky130_fd_sc_hd__buf_1
Xbufp3 ap3 vss vss vddd vddd bp3 sky130_fd_sc_hd__buf_1
Xbufp2 ap2 vss vss vddd vddd bp2 sky130_fd_sc_hd__buf_1
Xbufp1 ap1 vss vss vddd vddd bp1 sky130_fd_sc_hd__buf_1
Xbufp0 ap0 vss vss vddd vddd bp0 sky130_fd_sc_hd__buf_1
Xbufn8 an8 vss vss vddd vddd bn8 sky130_fd_sc_hd__buf_1
Xbufn7 an7 vss vss vddd vddd bn7 sky130_fd_sc_hd__buf_1
Xbufn6 an6 vss vss vddd vddd bn6 sky130_fd_sc_hd__buf_1
Xbufn5 an5 vss vss vddd vddd bn5 sky130_fd_sc_hd__buf_1
Xbufn4 an4 vss vss vddd vddd bn4 sky130_fd_sc_hd__buf_1
Xbufn3 an3 vss vss vddd vddd bn3 sky130_fd_sc_hd__buf_1
Xbufn2 an2 vss vss vddd vddd bn2 sky130_fd_sc_hd__buf_1
Xbufn1 an1 vss vss vddd vddd bn1 sky130_fd_sc_hd__buf_1
Xbufn0 an0 vss vss vddd vddd bn0 sky130_fd_sc_hd__buf_1
Xbufarm aarm vss vss vddd vddd arm sky130_fd_sc_hd__buf_1
Xbufphase aphase vss vss vddd vddd phase sky130_fd_sc_hd__buf_1
Xbufcal acal vss vss vddd vddd cal_drive sky130_fd_sc_hd__buf_1
Xbufcompen acompen vss vss vddd vddd compen sky130_fd_sc_hd__buf_1

* estimated wire loads between blocks
Cwtrack track vss 10f
Cwcalsw calsw vss 5f
Cwclkc clkc vss 8f
Cwoutp outp vss 3f
Cwoutn outn vss 3f
Cwarm arm vss 3f
Cwphase phase vss 3f
Cwcal cal_drive vss 3f
Cwcompen compen vss 3f
Cwvcm vcm vss 5f
.ends channel
