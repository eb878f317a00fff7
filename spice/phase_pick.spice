.subckt pick_flop d clk clear_n q vdd vss params: scale=1

* clock phases
xpck1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ one clock load for the caller
xnck1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ one clock load for the caller
xpck2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ drives four pass gates
xnck2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ drives four pass gates

* master, open while clk is low
xpm d clki m vdd sky130_fd_pr__pfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ pass gate, light data load
xnm d clkb m vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ pass gate, light data load
xpma mb m vdd vdd sky130_fd_pr__pfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ nand with the clear
xpmb mb clear_n vdd vdd sky130_fd_pr__pfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ nand with the clear
xnma mb m ma vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series, the falling mb sets the delay
xnmb ma clear_n vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series, the falling mb sets the delay
xpmf mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, minimum
xnmf mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, minimum
xpmk mf clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ closes the loop while clk is high
xnmk mf clki m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ closes the loop while clk is high

* slave, open while clk is high
xps mb clkb s vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ pass gate, sets the clock to output delay
xns mb clki s vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ pass gate, sets the clock to output delay
xpcl clear clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static clear, minimum
xncl clear clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static clear, minimum
xpsa sa s vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 ad={0.58*scale} as={0.58*scale} pd={4*scale+0.58} ps={4*scale+0.58} $ nor with the clear, two in series for the rising q
xpsb q clear sa vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 ad={0.58*scale} as={0.58*scale} pd={4*scale+0.58} ps={4*scale+0.58} $ nor with the clear, two in series for the rising q
xnsa q s vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ nor with the clear
xnsb q clear vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ nor with the clear
xpsf sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, minimum
xnsf sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, minimum
xpsk sf clki s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ closes the loop while clk is low
xnsk sf clkb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ closes the loop while clk is low

.ends pick_flop

.subckt pick_sampler inp inn clk q qb vdd vss

* sense amplifier
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast decision, off while precharged
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate load on every phase line
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate load on every phase line
xnl outn outp left vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
xnr outp outn right vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerative pair
xpl outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the decision while clk is high
xpr outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the decision while clk is high

* precharge
xpreoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset in a reference half period
xpreoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset in a reference half period
xpreleft left clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the history of the last decision
xpreright right clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the history of the last decision

* output latch, holds through the precharge
xpqa q outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch, equal load on both outputs
xpqb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch
xnqa q outn nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch
xnqb nq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch
xpqba qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch, equal load on both outputs
xpqbb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch
xnqba qb outp nqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch
xnqbb nqb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch

.ends pick_sampler

.subckt pick_nor a b y vdd vss

xpa ya a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, static select line
xpb y b ya vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, static select line
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum pull-down
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum pull-down

.ends pick_nor

.subckt phase_pick outip outin outqp outqn ref pick outp outn nb en vdd vss

* sampling clock
* pick_flop is retime_flop device for device, at the scale of retime's sample flop and with its
* load, so the samplers are clocked when the release data would switch on the arming edge.
xreplica pick ref pick clock vdd vss pick_flop scale=2
xdatap vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as the capture and open flops' data inputs
xdatan vss clock vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ as the capture and open flops' data inputs

* samplers
* Each pair is sampled differentially, so two samplers decide all four phases. The two bits are
* a Gray code of the quadrant, and a sample in its aperture picks one of two neighbours.
xsample_i outip outin clock isign isignb vdd vss pick_sampler
xsample_q outqp outqn clock qsign qsignb vdd vss pick_sampler

* decoder
* The selector and the converter put each phase's edge on clk2 about 180 ps after the samplers
* see it. The phase before the next rising one is therefore selected: its edge reaches the
* capture flop a quarter clk2 period earlier, 100 to 200 ps after its data at tt, well clear of
* the flop's aperture and of the next edge.
xselect_ip isignb qsignb select_ip vdd vss pick_nor
xselect_qn isignb qsign select_qn vdd vss pick_nor
xselect_in isign qsign select_in vdd vss pick_nor
xselect_qp isign qsignb select_qp vdd vss pick_nor

* selector
xtail mirror nb vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.98 as=7.98 pd=61.6 ps=61.6 $ 10 x the 50 uA diode
xenable tail en mirror vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ about 25 mV drop at 0.5 mA, off in standby
xswitch_ip source_ip select_ip tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ about 40 mV at 0.5 mA
xswitch_qn source_qn select_qn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ about 40 mV at 0.5 mA
xswitch_in source_in select_in tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ about 40 mV at 0.5 mA
xswitch_qp source_qp select_qp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ about 40 mV at 0.5 mA
xpair_ip_a outn outip source_ip vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_ip_b outp outin source_ip vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_qn_a outn outqn source_qn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_qn_b outp outqp source_qn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_in_a outn outin source_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_in_b outp outip source_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_qp_a outn outqp source_qp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xpair_qp_b outp outqn source_qp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full switching at 0.6 V of drive
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ near 1.2 kohm, 0.6 V swing at 0.5 mA
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ near 1.2 kohm, 0.6 V swing at 0.5 mA

.ends phase_pick
