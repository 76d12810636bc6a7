* clkgate: sampling-edge selection and comparator clock gate

.subckt clkgate clk0 clk90 phase arm cal compen track calsw clkc vdd vss

* clock input buffers
* Identical and smallest, since they run on the free-running clocks. Each drives one flop and one
* clock gate, so both clocks see the same load.
xbuffer0 clk0 vss vss vdd vdd clock0 sky130_fd_sc_hd__clkbuf_1
xbuffer90 clk90 vss vss vdd vdd clock90 sky130_fd_sc_hd__clkbuf_1

* sampling flops, cleared while arm is low
xflop0 clock0 arm arm vss vss vdd vdd done0 sky130_fd_sc_hd__dfrtp_1
xflop90 clock90 arm arm vss vss vdd vdd done90 sky130_fd_sc_hd__dfrtp_1

* phase latch
* Transparent while arm is low, so a phase change between frames cannot glitch track through the
* select gates.
xphase phase arm vss vss vdd vdd chosen chosenb sky130_fd_sc_hd__dlxbn_1

* phase select
* Both flops drive pin A of a select gate. The merge is two NAND gates in parallel with their inputs
* swapped, so the I and Q paths each see one top and one bottom transistor of the stack. A single
* NAND gave 13 ps of I-to-Q skew at ss_cold from its inner node alone.
xselect0 done0 chosenb vss vss vdd vdd pick0 sky130_fd_sc_hd__nand2_1
xselect90 done90 chosen vss vss vdd vdd pick90 sky130_fd_sc_hd__nand2_1
xmerge pick0 pick90 vss vss vdd vdd done sky130_fd_sc_hd__nand2_1
xmirror pick90 pick0 vss vss vdd vdd done sky130_fd_sc_hd__nand2_1

* track in a normal frame, calsw in the calibration frame
xcal cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
xtrack done cal vss vss vdd vdd trackn sky130_fd_sc_hd__nor2_1
xcalsw done calb vss vss vdd vdd calswn sky130_fd_sc_hd__nor2_1

* output drivers
* track carries two bootswitch inputs, about 20 fF, calsw two W = 2 um gates and 5 fF.
xtrackdrive trackn vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xcalswdrive calswn vss vss vdd vdd calsw sky130_fd_sc_hd__buf_1

* comparator clock gate
* The latch inside takes compen only while clock0 is low. The buffer gives a 0.6 ns rise into
* 40 fF at ss_cold, against 1.1 ns from the gate alone. The dummy on clock90 matches the load on
* clock0 and shares compen, so both gates hold the same state at every edge.
xgate clock0 compen vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_1
xclkcdrive gated vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_2
xdummy clock90 compen vss vss vdd vdd dummy sky130_fd_sc_hd__dlclkp_1

.ends clkgate
