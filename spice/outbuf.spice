.subckt outbuf inp inn outp outn nb en vdd vss

* input pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.22 as=5.22 pd=38.5 ps=38.5 $ full switch of 4 mA with 0.5 V of tank swing
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.22 as=5.22 pd=38.5 ps=38.5 $ full switch of 4 mA with 0.5 V of tank swing

* tail, 4 mA
xtail mirror nb vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=80 ad=63.8 as=63.8 pd=492.8 ps=492.8 $ 80 x the 50 uA diode
xen tail en mirror vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.9 ps=78.9 $ about 30 mV drop at 4 mA

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ near 150 ohm, pole near 6 GHz with 130 fF
xrn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ near 150 ohm, pole near 6 GHz with 130 fF

.ends outbuf
