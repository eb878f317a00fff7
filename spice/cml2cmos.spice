.subckt cml2cmos inp inn out en vdd vss

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum

* ac coupling
xcp inp gatep sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ near 130 fF, ten times the inverter gate
xcn inn gaten sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ near 130 fF, ten times the inverter gate

* self-biased input inverters
* Low-vt devices in both stages: at ss, 1.71 V and -40 C the standard thresholds add up to nearly
* the supply, so a standard inverter at its trip point has a gain under 1 at 2.5 GHz there.
xhead rail enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2 $ shared header, small drop at 0.5 mA
xpp firstn gatep rail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low vt at the kit's shortest lvt length
xnp firstn gatep vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ gain near 3 at 2.5 GHz at every corner
xpn firstp gaten rail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low vt at the kit's shortest lvt length
xnn firstp gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ gain near 3 at 2.5 GHz at every corner
xfbp firstn gatep vss sky130_fd_pr__res_high_po w=0.35 l=40 $ near 40 kohm, corner near 30 MHz
xfbn firstp gaten vss sky130_fd_pr__res_high_po w=0.35 l=40 $ near 40 kohm, corner near 30 MHz

* hold the first stage low while disabled so no inverter sits at its trip point
xoffp firstn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum
xoffn firstp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum

* second stage with a latch across it
xp2p secondp firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first stage, so it trips at the first stage's bias
xn2p secondp firstn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the latch and the output stage
xp2n secondn firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first stage, so it trips at the first stage's bias
xn2n secondn firstp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the latch and the output stage
xlpp secondp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak, squares the edges and the duty cycle
xlnp secondp secondn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, squares the edges and the duty cycle
xlpn secondn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak, squares the edges and the duty cycle
xlnn secondn secondp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, squares the edges and the duty cycle

* output driver
xpo out secondn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ 30 fF of divider and retime clock in 30 ps
xno out secondn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF of divider and retime clock in 30 ps
xpd secondnd secondp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ matches the output driver load
xnd secondnd secondp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the output driver load

.ends cml2cmos
