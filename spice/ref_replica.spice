.subckt ref_replica_flop d clk clear_n q vdd vss params: scale=1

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

.ends ref_replica_flop

.subckt ref_replica_first clk out vdd vss params: scale=1

* sample, a held at 0 while qb is high
xp1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_first, load on qb
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_first, clock load
xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ as tspc_div16_first, load on qb

* precharge
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_first, clock load
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_first
xn3 y2 clk y1 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_first, clock load
xnr y1 vdd vss vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ release device, always on

* output latch
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_first, load on qb
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
xnq qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset device, always off
xpr qb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pulls qb back high in every low half

* next stage clock
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_first
xno out qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ as tspc_div16_first

.ends ref_replica_first

.subckt ref_replica_clear clk out vdd vss params: scale=1

* sample, a held at 0 while qb is high
xpb x0 vss vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ preset device, always on
xp1 x1 qb x0 vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_clear, load on qb
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_clear, clock load
xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ as tspc_div16_clear, load on qb
xna a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset device, always off

* precharge
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_clear, clock load
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_clear
xn3 y2 clk vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_clear, clock load

* output latch
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_clear, load on qb
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
xnq qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset device, always off
* the clear stage has no pull-up of its own on qb, so this one is added
xpr qb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pulls qb back high in every low half

* next stage clock
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_clear
xno out qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ as tspc_div16_clear

.ends ref_replica_clear

.subckt ref_replica ref late vdd vss

* phase_pick's sampling clock
* ref_replica_flop is retime_flop device for device. Cleared while ref is low, it switches on
* every rising edge as phase_pick's copy switches on the arming edge.
xflop vdd ref ref replicated vdd vss ref_replica_flop scale=2
xdatap vdd replicated vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as phase_pick
xdatan vss replicated vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ as phase_pick
xsamplersp vdd replicated vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ samplers' clock gates less the next inverter's
xsamplersn vss replicated vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=8.08 ps=8.08 $ samplers' clock gates less the next inverter's

* selector and converter
* Four inverters stand in for the path from a /2 phase through the selector and the converter to
* clk2, whose delay they follow over corners.
xpstand1 stand1 replicated vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ as the converter's first stage, width centres e0 at tt
xnstand1 stand1 replicated vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82 $ as the converter's first stage, width centres e0 at tt
xpstand2 stand2 stand1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the converter's second stage
xnstand2 stand2 stand1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as the converter's second stage
xpstand3 stand3 stand2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the converter's second stage
xnstand3 stand3 stand2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as the converter's second stage
xpstand4 clock stand3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ as the converter's output driver
xnstand4 clock stand3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the converter's output driver
xclockp vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ the capture flop's clock gates
xclockn vss clock vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ the capture flop's clock gates

* the four /16 stages on their rising output edges
* Every stage passes each reference edge on the same devices that carry the /16's first edge, so
* the delay tracks the feedback path over process, supply and temperature.
xstage1 clock first vdd vss ref_replica_first scale=1.5
xstage2 first second vdd vss ref_replica_clear scale=1
xstage3 second third vdd vss ref_replica_clear scale=1
xstage4 third fourth vdd vss ref_replica_clear scale=1

* output buffer, as the /16's
xpd1 delayed fourth vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as tspc_div16
xnd1 delayed fourth vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as tspc_div16
xpd2 fourthd delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as tspc_div16
xnd2 fourthd delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as tspc_div16
xpi fourthb fourthd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as tspc_div16
xni fourthb fourthd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as tspc_div16
xpo late fourthb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as tspc_div16, detector and dummy /4
xno late fourthb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as tspc_div16, detector and dummy /4

* dummy load for the /4 that fb clocks
xloadp vdd late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock pfets of two tspc_div4 flops
xloadn vss late vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ clock nfets of two tspc_div4 flops

.ends ref_replica
