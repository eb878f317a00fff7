.subckt tspc_div16_first clk rst_n rst out vdd vss params: scale=1

* sample
xp1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series against one nfet
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series against one nfet
xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ single pull-down

* precharge, its evaluation opened by the release
* The held stage keeps its sample node at its running level and is released by a gate in the
* discharge stack, so nothing has to charge between the release and the first counted edge.
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ precharge in half a 2.5 GHz cycle
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series
xn3 y2 clk y1 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series
xnr y1 rst_n vss vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series, opens on release

* output latch, held low by the preset
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ rising output edge sets the ripple delay
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series
xnq qb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static preset, minimum

* next stage clock
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ drives the next stage clock
xno out qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ drives the next stage clock

.ends tspc_div16_first

.subckt tspc_div16_clear clk rst out vdd vss params: scale=1

* sample, held low by the preset
xpb x0 rst vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ opens the pull-up while preset
xp1 x1 qb x0 vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series against one nfet
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series against one nfet
xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ single pull-down
xna a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static preset, minimum

* precharge
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ precharge in half a cycle
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ fast discharge ends the output glitch
xn3 y2 clk vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ fast discharge ends the output glitch

* output latch, held low by the preset
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ rising output edge sets the ripple delay
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series
xn5 y3 b vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series
xnq qb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static preset, minimum

* next stage clock
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ drives the next stage clock
xno out qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ drives the next stage clock

.ends tspc_div16_clear

.subckt tspc_div16 clk rst_n out vdd vss

* reset polarity
xrstp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four stage presets
xrstn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four stage presets

* stage outputs held at 1, 1, 1, 1 put the first rising output edge on the 16th clock edge after release
xstage1 clk rst_n rst first vdd vss tspc_div16_first scale=1.5
xstage2 first rst second vdd vss tspc_div16_clear scale=1
xstage3 second rst third vdd vss tspc_div16_clear scale=1
xstage4 third rst fourth vdd vss tspc_div16_clear scale=1

* output buffer
xpd1 delayed fourth vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copied in ref_replica
xnd1 delayed fourth vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ copied in ref_replica
xpd2 fourthd delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copied in ref_replica
xnd2 fourthd delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, copied in ref_replica
xpo out fourthb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector, /4 and wire
xno out fourthb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, /4 and wire
xpi fourthb fourthd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xni fourthb fourthd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ fanout of two

.ends tspc_div16
