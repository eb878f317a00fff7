.subckt tspc_div4_flop d clk clear_n q vdd vss params: scale=1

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

.ends tspc_div4_flop

.subckt tspc_div4 clk rst_n out_i out_q vdd vss

* clock buffer
* the flops' clock load changes with their state, which moved the feedback edge by about 2.5 ps
* in a four-cycle pattern, so fb sees one inverter whose load is the same every cycle. Its gate
* area is that of the flops' clock devices, which ref_replica's dummy load copies.
xpclk_a clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the flops' clock pfets, as the replica's dummy
xnclk_a clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the flops' clock nfets, as the replica's dummy
xpclk_b clk_tap clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two flops' clocks, fanout near four
xnclk_b clk_tap clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two flops' clocks, fanout near four

* johnson ring, every one of its four states is in the count
xin qb_q clk_tap rst_n in_i vdd vss tspc_div4_flop scale=1
xqu in_i clk_tap rst_n in_q vdd vss tspc_div4_flop scale=1

* outputs
xpout_i out_i in_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input and wire
xnout_i out_i in_i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic input and wire
xpout_q out_q in_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input and wire
xnout_q out_q in_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic input and wire
xpqb_q qb_q in_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, minimum
xnqb_q qb_q in_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, minimum

.ends tspc_div4
