.subckt div2_cml_latch d dn ck ckn q qn tail vdd vss

* clock steering
xck track ck tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.42 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ low vt leaves the tail 0.35 V at a 1.0 V tank common mode
xckn hold ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.42 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ low vt leaves the tail 0.35 V at a 1.0 V tank common mode

* sense pair
xdp qn d track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.61 as=2.61 pd=16.7 ps=16.7 $ gain near 2 into 600 ohm
xdn q dn track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.61 as=2.61 pd=16.7 ps=16.7 $ gain near 2 into 600 ohm

* regeneration
xrp qn q hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=11.5 ps=11.5 $ loop gain near 1.5
xrn q qn hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=11.5 ps=11.5 $ loop gain near 1.5

* loads
xrq vdd q vss sky130_fd_pr__res_high_po w=1.41 l=1.4 $ near 600 ohm, 0.6 V swing
xrqn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=1.4 $ near 600 ohm, 0.6 V swing

.ends div2_cml_latch

.subckt div2_cml inp inn outip outin outqp outqn nb en vdd vss

* master tracks while inp is high, and its outputs are the q phases
xmaster outin outip inp inn outqp outqn tailm vdd vss div2_cml_latch

* slave, the i phases, with one load 2% low
* a noiseless simulation otherwise keeps both latches at their balanced point and never divides
xslave outqp outqn inn inp outip outin tails vdd vss div2_cml_latch
xtrim vdd outin vss sky130_fd_pr__res_high_po w=1.41 l=120 $ 28 kohm beside 600 ohm

* tails, 1 mA a latch
xtailm mirm nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=15.95 as=15.95 pd=123.2 ps=123.2 $ 20 x the 50 uA diode
xtails mirs nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=15.95 as=15.95 pd=123.2 ps=123.2 $ 20 x the 50 uA diode
xenm tailm en mirm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3 $ about 25 mV drop at 1 mA
xens tails en mirs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3 $ about 25 mV drop at 1 mA

.ends div2_cml
