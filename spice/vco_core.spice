.subckt vco_core vdd vss tankp tankn nb en

* tail bias filter
xrfilter nb nb_filtered vss sky130_fd_pr__res_high_po w=1 l=10.8 $ near 3.6 kohm, corner near 0.5 MHz with the 90 pF, which keeps the bias line's noise out of the tail above the loop's bandwidth
* the wake step and the tank's ripple on the tail drain reach the gate through cgd, so the filter is mostly capacitor
xcfilter0 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, fifty make 90 pF against about 0.1 pF of cgd
xcfilter1 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter2 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter3 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter4 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter5 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter6 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter7 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter8 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter9 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter10 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter11 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter12 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter13 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter14 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter15 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter16 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter17 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter18 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter19 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter20 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter21 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter22 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter23 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter24 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter25 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter26 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter27 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter28 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter29 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter30 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter31 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter32 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter33 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter34 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter35 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter36 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter37 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter38 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter39 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter40 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter41 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter42 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter43 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter44 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter45 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter46 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter47 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter48 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcfilter49 nb_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

* tail
xtail sink nb_filtered vss vss sky130_fd_pr__nfet_01v8 w=375 l=1 nf=75 ad=55.1 as=55.1 pd=402 ps=402 $ 75 x the 50 uA diode, about 3.5 mA at its 0.3 V of vds, vdsat near 0.23 V
xenable tail en sink vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ series switch, under 30 mV at the full tail current

* standby dummy branch
* standby steers the tail current into a follower, so the tail drain and gate stay where they run (3.5 mA in standby)
xdump dump en_n sink vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ matches xenable, so the tail drain sees the same drop
xfollow vdd follow_gate dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96 $ narrow, so its vgs rises with temperature as the running tail node falls

* cross-coupled pairs
xn1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ low vt, near weak inversion for gm, about 28 mS each at tt
xn2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ matches xn1
xp1 tankp tankn top vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ standard vt at 0.15 um for gm over capacitance, the lvt pair's gm at 0.7 of its capacitance
xp2 tankn tankp top vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ matches xp1
* the pmos pair would pull the idle tank to the rail, so it has its own series switch
xhead top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=50 ad=58 as=60.32 pd=414.5 ps=431.1 $ series switch, under 30 mV at the full tail current

* enable inverter
xinvp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the head switch gate in a few ns
xinvn en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down of the inverter

* standby keeper
xkeepp keep_top en vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ connects the divider in standby only, about 10 mV of drop
xrkeeptop keep_top follow_gate vss sky130_fd_pr__res_high_po w=1 l=10.7 $ divider near 100 uA, stiff against the tank's leakage at 125 C
xrkeeptap follow_gate keep vss sky130_fd_pr__res_high_po w=1 l=9.9 $ follower gate about 0.33 V above keep, which puts the standby tail drain within 30 mV of its running level at every corner
xrkeepbot keep keep_bottom vss sky130_fd_pr__res_high_po w=1 l=35.5 $ keep near the running common mode at tt
xkeepn keep_bottom en_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ connects the divider in standby only, about 10 mV of drop
xrkeepp keep tankp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ near 19 kohm, light load on the running tank
xrkeepn keep tankn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ near 19 kohm, light load on the running tank
.ends vco_core
