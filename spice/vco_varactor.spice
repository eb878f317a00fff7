.subckt vco_varactor tankp tankn vctrl vss

* three tapped devices a side
* the model lumps the well resistance into one 25 ohm body network per device, so the
* varactor is drawn as separate devices, each with its own well tap, and kept so in extraction
xvarp0 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 72 um a side sets kvco near 200 MHz/V at vmid
xvarp1 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ a third of the side, q near 17 in accumulation at 4.5 GHz
xvarp2 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp0
xvarn0 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp0
xvarn1 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp1
xvarn2 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp2

* well to substrate junction, which the pfet model leaves out
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=218 perim=109 $ the shared well with its taps, 218 um2
.ends vco_varactor
