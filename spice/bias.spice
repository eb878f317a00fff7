.subckt bias vdd vss nb_vco nb_cml nb_out nb_cp nb_win vmid

* beta multiplier core
xmn1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode, unit device of the core
xmn2 gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 $ four units, so the current is set by rs alone
xrs1 source rs_mid vss sky130_fd_pr__res_high_po w=1 l=5.8 $ 4.6 kohm in two halves for 20 uA
xrs2 rs_mid vss vss sky130_fd_pr__res_high_po w=1 l=5.8 $ second half of rs
xmp3 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 20 uA at a vsg near 0.9 V
xmp4 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches xmp3

* start-up
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xms2 kick gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls kick low once the core runs
xms3 gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forces current while the core is dead

* bias lines
xp_nb_vco nb_vco gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=3.48 pd=14.32 ps=17.4 $ 2.5 times xmp3 for 50 uA
xn_nb_vco nb_vco nb_vco vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ line diode, 50 uA
xp_nb_cml nb_cml gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=3.48 pd=14.32 ps=17.4 $ 2.5 times xmp3 for 50 uA
xn_nb_cml nb_cml nb_cml vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ line diode, 50 uA
xp_nb_out nb_out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=3.48 pd=14.32 ps=17.4 $ 2.5 times xmp3 for 50 uA
xn_nb_out nb_out nb_out vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ line diode, 50 uA

* window line
* the window line has a core of its own with an n-diffusion resistor, because that resistor rises with temperature
* and spreads over corners far less than res_high_po, which flattens the line current that sets the window's delay
xwn1 win_gate_n win_gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn1
xwn2 win_gate_p win_gate_n win_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 $ matches xmn2
xwr1 win_source win_mid vss sky130_fd_pr__res_generic_nd w=1 l=19 $ 4.5 kohm in two halves at tt
xwr2 win_mid vss vss sky130_fd_pr__res_generic_nd w=1 l=19 $ second half
xwp3 win_gate_p win_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches xmp3
xwp4 win_gate_n win_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches xmp4
xws1 win_kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xms1
xws2 win_kick win_gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xms2
xws3 win_gate_p win_kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xms3
xp_nb_win nb_win win_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=3.48 pd=14.32 ps=17.4 $ 2.5 times xwp3 for 50 uA
xn_nb_win nb_win nb_win vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ line diode, 50 uA

* mid-rail divider
xrd0 vdd divider35 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ 2.5 kohm unit, 20 uA string
xrd1 divider35 divider34 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ identical units, so vmid is 17/36 of vdd
xrd2 divider34 divider33 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd3 divider33 divider32 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd4 divider32 divider31 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd5 divider31 divider30 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd6 divider30 divider29 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd7 divider29 divider28 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd8 divider28 divider27 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd9 divider27 divider26 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd10 divider26 divider25 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd11 divider25 divider24 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd12 divider24 divider23 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd13 divider23 divider22 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd14 divider22 divider21 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd15 divider21 divider20 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd16 divider20 divider19 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd17 divider19 divider18 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd18 divider18 vmid vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd19 vmid divider16 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd20 divider16 tap vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd21 tap divider14 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd22 divider14 divider13 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd23 divider13 divider12 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd24 divider12 divider11 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd25 divider11 divider10 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd26 divider10 divider9 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd27 divider9 divider8 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd28 divider8 divider7 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd29 divider7 divider6 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd30 divider6 divider5 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd31 divider5 divider4 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd32 divider4 divider3 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd33 divider3 divider2 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd34 divider2 divider1 vss sky130_fd_pr__res_high_po w=1 l=6.5
xrd35 divider1 vss vss sky130_fd_pr__res_high_po w=1 l=6.5

* pump reference
xmt tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmn1, 10 uA tail
xma control tap tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ lvt pair keeps the tail above 0.2 V with inputs at 0.75 V
xmb sense force tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches xma
xmc sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA load
xmd control sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmc
xcc control vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF dominant pole, keeps the reference loop well damped
xmf force control vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.48 pd=14.32 ps=17.4 $ 25 uA, vsg near 0.95 V
xrref0 force ref1 vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 6 x 5 kohm units of the filter resistor's type, 0.75 V / 30 kohm = 25 uA
xrref1 ref1 ref2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrref2 ref2 ref3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrref3 ref3 ref4 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrref4 ref4 ref5 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrref5 ref5 vss vss sky130_fd_pr__res_high_po w=1 l=14.2
xmo nb_cp control vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=28.64 ps=34.8 $ twice xmf for 50 uA
xn_nb_cp nb_cp nb_cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ line diode, 50 uA

.ends bias
