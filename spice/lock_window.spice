.subckt lock_window up dn clear flag nb vdd vss

* input buffers
xup_in1 up vss vss vdd vdd up_n sky130_fd_sc_hd__inv_1
xup_in2 up_n vss vss vdd vdd up_local sky130_fd_sc_hd__inv_2
xup_in3 up_local vss vss vdd vdd up_local_n sky130_fd_sc_hd__inv_2
xdn_in1 dn vss vss vdd vdd dn_n sky130_fd_sc_hd__inv_1
xdn_in2 dn_n vss vss vdd vdd dn_local sky130_fd_sc_hd__inv_2
xdn_in3 dn_local vss vss vdd vdd dn_local_n sky130_fd_sc_hd__inv_2

* window delay on each line
* the source current is steered, not switched, so its large drain never shares charge with the timing node
xup_slow_p up_slow up_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the node between pulses
xup_slow_n up_slow up_local up_slow_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch
xup_slow_dummy vdd up_local_n up_slow_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the current between pulses, off one gate after the switch is on
xup_slow_source up_slow_tap nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four nb diode copies, 200 uA, so the race ends inside the shortest detector pulse
xup_slow_cap vss up_slow vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.42 ad=0.53 as=0.53 pd=4.26 ps=4.26 $ gate oxide sets the window with the copy current
xup_slow_sense_p up_late up_slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up puts the threshold near 1 V
xup_slow_sense_n up_late up_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down
xdn_slow_p dn_slow dn_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xup_slow_p
xdn_slow_n dn_slow dn_local dn_slow_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_n
xdn_slow_dummy vdd dn_local_n dn_slow_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_dummy
xdn_slow_source dn_slow_tap nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xup_slow_source
xdn_slow_cap vss dn_slow vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.42 ad=0.53 as=0.53 pd=4.26 ps=4.26 $ matches xup_slow_cap
xdn_slow_sense_p dn_late dn_slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_sense_p
xdn_slow_sense_n dn_late dn_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xup_slow_sense_n

* reference edges
* the same stage without the gate capacitor, so the two paths differ by the window alone
xup_fast_p up_fast up_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xup_slow_p
xup_fast_n up_fast up_local up_fast_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_n
xup_fast_dummy vdd up_local_n up_fast_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_dummy
xup_fast_source up_fast_tap nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xup_slow_source
xup_fast_sense_p up_edge up_fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_sense_p
xup_fast_sense_n up_edge up_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xup_slow_sense_n
xdn_fast_p dn_fast dn_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xup_slow_p
xdn_fast_n dn_fast dn_local dn_fast_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_n
xdn_fast_dummy vdd dn_local_n dn_fast_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_dummy
xdn_fast_source dn_fast_tap nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xup_slow_source
xdn_fast_sense_p dn_edge dn_fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xup_slow_sense_p
xdn_fast_sense_n dn_edge dn_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xup_slow_sense_n

* arbiters
* a symmetric latch decides which edge came first, so no flop setup time shifts the window
xup_first up_late dn_won vss vss vdd vdd up_won sky130_fd_sc_hd__nand2_1
xdn_second dn_edge up_won vss vss vdd vdd dn_won sky130_fd_sc_hd__nand2_1
xdn_first dn_late up_beaten vss vss vdd vdd dn_ahead sky130_fd_sc_hd__nand2_1
xup_second up_edge dn_ahead vss vss vdd vdd up_beaten sky130_fd_sc_hd__nand2_1

* outcome filters
* a win counts only while the other side stays high, so a near tie that pulls both low never clocks the flag
xup_won_inv up_won vss vss vdd vdd up_won_dummy sky130_fd_sc_hd__inv_1
xdn_won_inv dn_won vss vss vdd vdd dn_lost sky130_fd_sc_hd__inv_1
xup_wide up_won dn_lost vss vss vdd vdd up_wide sky130_fd_sc_hd__nor2_1
xdn_ahead_inv dn_ahead vss vss vdd vdd dn_ahead_dummy sky130_fd_sc_hd__inv_1
xup_beaten_inv up_beaten vss vss vdd vdd up_lost sky130_fd_sc_hd__inv_1
xdn_wide dn_ahead up_lost vss vss vdd vdd dn_wide sky130_fd_sc_hd__nor2_1

* sticky flag
xclear_inv clear vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
xeither up_wide dn_wide vss vss vdd vdd wide sky130_fd_sc_hd__or2_1
xflag wide vdd clear_n vss vss vdd vdd flag sky130_fd_sc_hd__dfrtp_1

.ends lock_window
