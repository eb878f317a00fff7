.subckt ref_replica_set clk out vdd vss params: scale=1

* sample, a held at 0 while qb is high
xp1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set, load on qb
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set, clock load
xn1 a qb y1 vss sky130_fd_pr__nfet_01v8 w={0.8*scale} l=0.15 ad={0.23*scale} as={0.23*scale} pd={1.6*scale+0.58} ps={1.6*scale+0.58} $ as tspc_div16_set, load on qb
xnb y1 vdd vss vss sky130_fd_pr__nfet_01v8 w={0.8*scale} l=0.15 ad={0.23*scale} as={0.23*scale} pd={1.6*scale+0.58} ps={1.6*scale+0.58} $ preset device, always on
xpa a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset device, always off

* precharge
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set, clock load
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set
xn3 y2 clk vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set, clock load

* output latch
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ as tspc_div16_set, load on qb
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ the rising output edge's stack
* the preset device's gate takes the clock, so qb is pulled back high in every low half
xpq qb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the static preset

* next stage clock
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ as tspc_div16_set
xno out qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ as tspc_div16_set

.ends ref_replica_set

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

* the four /16 stages on their rising output edges
* Every stage passes each reference edge on the same devices that carry the /16's first edge, so
* the delay tracks the feedback path over process, supply and temperature. The retime's sample
* flop is left out because the extra clock load of the first stage already slows the copy by
* about its delay (divider and retime latency, relock bench).
xstage1 ref first vdd vss ref_replica_set scale=1.5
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
