* two varactor fingers with their drain and source swapped, a switch finger, two MIM units and a resistor
.subckt tune tankp tankn vctrl vss b0
X0 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=4.0 ps=10 w=4 l=0.5
X1 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=0.5
X2 pn b0 pp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=10 l=0.15
X3 pp b0 pn vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=7 as=4 ps=8 w=10 l=0.15
X4 tankp pp sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X5 tankp pp sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X6 tankn pn sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X7 pp vss vss sky130_fd_pr__res_high_po_0p35 l=27
Cw0 tankp vss 1e-15
.ends
