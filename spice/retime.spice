.subckt retime_flop d clk clear_n q vdd vss params: scale=1

* sample
xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series against one nfet
xp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ two in series against one nfet
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ single pull-down

* precharge
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ precharge in half a clock
xn2 b a y2 vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ fast discharge ends the output glitch
xn3 y2 clk vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ fast discharge ends the output glitch

* output latch
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ sets the clock to output delay
xn4 qb clk y3 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series
xn5 y3 b y4 vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ three in series
xnc y4 clear_n vss vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.44*scale} as={0.44*scale} pd={3*scale+0.58} ps={3*scale+0.58} $ opens the pull-down while cleared
xpc qb clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static clear, minimum

* output
xpo q qb vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58} $ fanout near four
xno q qb vss vss sky130_fd_pr__nfet_01v8 w={0.5*scale} l=0.15 ad={0.15*scale} as={0.15*scale} pd={1*scale+0.58} ps={1*scale+0.58} $ fanout near four

.ends retime_flop

.subckt retime ref clk2 release rst_n pfd_en vdd vss

* release low clears every flop at once, so rst_n and pfd_en fall without waiting for a clock
xsample release ref release sampled vdd vss retime_flop scale=1

* The first synchroniser takes the falling clk2 edge. Against the replica in the reference path
* this centres the first feedback edge's error on zero, half a clk2 period either way.
xpclk clk2b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast, since its delay is not in the replica
xnclk clk2b clk2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, since its delay is not in the replica
xsync1 sampled clk2b release synced vdd vss retime_flop scale=1.5
xsync2 synced clk2 release enabled vdd vss retime_flop scale=1.5

* outputs
xpinv1 enabledb enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xninv1 enabledb enabled vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout of two
xpinv2 rst_n enabledb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four preset gates and wire
xninv2 rst_n enabledb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four preset gates and wire
xpinv3 pfd_en enabledb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector enable
xninv3 pfd_en enabledb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ detector enable

.ends retime
