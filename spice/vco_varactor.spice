.subckt vco_varactor tankp tankn vctrl vss
xvarp vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ sets kvco, about 140 to 180 MHz/V over the bands
xvarn vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ matches xvarp
* well to substrate junction, which the pfet model leaves out
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=215.2 perim=91.02 $ the shared well, 215 um2
.ends vco_varactor
