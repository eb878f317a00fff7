.subckt cp up upb dn dnb out buf c1 park en nb vdd vss

* enable
* series switches gate the output currents, so the mirror gates stay charged through standby and wake is quick
xen_inv en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
xsink_on sink en sink_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on the drain side, so its 10 mV drop never reaches the sink gates
xsource_on source en_n source_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ on the drain side, so waking does not kick the source gate through the source's gate capacitance

* sink fingers are separate devices like the nb diode, because the model gives an nf=3 device 5% more current
xsink1 sink_drain nb vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=2 ad=2.27 as=2.27 pd=16.26 ps=16.26 $ one nb diode's copy, 50 uA within 2% at every corner, three times its area for matching
xsink2 sink_drain nb vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=2 ad=2.27 as=2.27 pd=16.26 ps=16.26 $ second 50 uA
xsink3 sink_drain nb vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=2 ad=2.27 as=2.27 pd=16.26 ps=16.26 $ third 50 uA
xdn out dn_gate sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 45 mV drop at 150 uA keeps 0.4 V compliance
xdnb buf dnb_gate sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdn

* switch drivers
* the pfets must never be off together, so their gates fall fast and rise slowly
xdrive_up_p up_gate up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, a quarter of the fall's drive
xdrive_up_n up_gate up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall
xdrive_upb_p upb_gate upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdrive_up_p
xdrive_upb_n upb_gate upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdrive_up_n
* the nfets must never be off together, so their gates rise fast and fall slowly
xdrive_dn_p dn_gate dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise
xdrive_dn_n dn_gate dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slow fall
xdrive_dnb_p dnb_gate dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xdrive_dn_p
xdrive_dnb_n dnb_gate dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xdrive_dn_n

* line load balance
* each line drives one fast-fall and one fast-rise stage into the same switch-gate load, so the
* Miller charge is the same on all four lines and up and dn reach the pump and the lock window together
xmatch_up_p up_match up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xdrive_dnb_p
xmatch_up_n up_match up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of xdrive_dnb_n
xmatch_upb_p upb_match upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xdrive_dn_p
xmatch_upb_n upb_match upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of xdrive_dn_n
xmatch_dn_p dn_match dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdrive_up_p
xmatch_dn_n dn_match dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdrive_up_n
xmatch_dnb_p dnb_match dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdrive_upb_p
xmatch_dnb_n dnb_match dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdrive_upb_n
xmatch_up_load_p vdd up_match vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate
xmatch_up_load_n vss up_match vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate
xmatch_upb_load_p vdd upb_match vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate
xmatch_upb_load_n vss upb_match vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate
xmatch_dn_load_p vdd dn_match vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate
xmatch_dn_load_n vss dn_match vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate
xmatch_dnb_load_p vdd dnb_match vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate
xmatch_dnb_load_n vss dnb_match vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate

* window load balance
* up and dn also drive the lock window's input inverters, so upb and dnb get the same cell
xupb_window upb vss vss vdd vdd upb_window sky130_fd_sc_hd__inv_1
xdnb_window dnb vss vss vdd vdd dnb_window sky130_fd_sc_hd__inv_1

* gate load balance
* each switch gate sees one nfet and one pfet gate, so the four lines switch together
xload_up vss up_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate
xload_upb vss upb_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the xdn gate
xload_dn vdd dn_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate
xload_dnb vdd dnb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the xup gate

* source
xsource source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=139.2 ps=150.8 $ wide for a low vdsat, 150 uA with 0.3 V left at out 1.3 V
xup out up_gate source vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 60 mV at out 1.3 V
xupb buf upb_gate source vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xup

* replica, one third of the pump
xrep_foot rep_sink vdd rep_foot vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ a third of xsink_on, always on
xrep_sink rep_foot nb vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=2 ad=2.27 as=2.27 pd=16.26 ps=16.26 $ 50 uA, a fourth copy
xrep_dn replica vdd rep_sink vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ a third of xdn, always on
xrep_up replica vss rep_source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of xup, always on
xrep_source rep_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=46.4 ps=55.6 $ a third of xsource
xrep_head rep_source vss rep_drain vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=1.93 as=1.93 pd=13.92 ps=13.92 $ a third of xsource_on, always on
xrep_cap replica vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF dominant pole, crossover near a quarter of the source gate pole

* source control
* the loop sets the source so the replica node sits at the sensed output voltage, where up then equals down
* an nmos pair covers the top of the window and a pmos pair the bottom. Both sides of each pair reach the diode load, so at balance the pairs add nothing to it wherever the inputs sit, and an nb copy sets its current
xctl_tail ctl_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA tail
xctl_a ctl_a replica ctl_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.4 ps=23 $ lvt pair works down to out near 0.5 V
xctl_b ctl_b sense ctl_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.4 ps=23 $ matches xctl_a
* lvt loads keep the pair's drains near 1 V, so it stays saturated with out at 1.3 V
xctl_load_a ctl_a ctl_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ diode for the replica side
xctl_push_a source_gate ctl_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ returns the replica side, matches xctl_load_a
xctl_load_b ctl_b ctl_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ diode for the sense side, matches xctl_load_a
xctl_push_b ctl_bturn ctl_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ matches xctl_load_a
xctl_bturn ctl_bturn ctl_bturn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds the sense side
xctl_bfold source_gate ctl_bturn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xctl_bturn
xctl_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.4 ps=23 $ diode that mirrors into the sources, 20 uA keeps the source gate pole near 25 MHz
xctl_set source_gate nb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.64 as=0.64 pd=5.0 ps=5.0 $ nb copy so the balance tracks the sink, 10% over 20 uA for the source's lower drain voltage
xctl_pref ctl_pbias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA for the pmos tail
xctl_pdiode ctl_pbias ctl_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ 40 uA diode
xctl_ptail ctl_ptail ctl_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ 40 uA tail, matches xctl_pdiode
xctl_pa ctl_pturn replica ctl_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=36.8 ps=46 $ lvt pair works up to out near 1.0 V at 1.71 V
xctl_pb ctl_pback sense ctl_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=36.8 ps=46 $ matches xctl_pa
xctl_turn ctl_pturn ctl_pturn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds the replica side
xctl_fold source_gate ctl_pturn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xctl_turn
xctl_back ctl_pback ctl_pback vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds the sense side, matches xctl_turn
xctl_back_fold ctl_pup ctl_pback vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xctl_turn
xctl_up ctl_pup ctl_pup vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ turns the sense side around
xctl_push_back source_gate ctl_pup vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4 $ matches xctl_up

* dummy branch buffer, powered whatever en is
xpark_inv park vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1
xsel_out_n out park_n sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate-only load, small
xsel_out_p out park sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the pass gate
xsel_c1_n c1 park sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate-only load, small
xsel_c1_p c1 park_n sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the pass gate
xbuf_tail buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4 $ 100 uA, low output resistance against the idle mismatch of sink and source
xbuf_a buf_mirror sense buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.48 pd=23.2 ps=27.8 $ lvt pair for inputs down near 0.5 V
xbuf_b buf buf buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=3.48 pd=23.2 ps=27.8 $ matches xbuf_a
xbuf_load_a buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.96 pd=46.4 ps=55.6 $ lvt mirror keeps the pair saturated up to 1.3 V in; l=2 halves the parked offset from unequal drain voltages
xbuf_load_b buf buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.96 pd=46.4 ps=55.6 $ matches xbuf_load_a
xbuf_cap buf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dummy node through steering edges

.ends cp
