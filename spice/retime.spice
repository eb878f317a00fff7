.subckt retime_flop d clk clear_n q vdd vss params: scale=1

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

.ends retime_flop

.subckt retime ref ref_delayed clk2 release rst_n pfd_en vdd vss

* release low clears every flop at once, so rst_n and pfd_en fall without waiting for a clock

* arm on one reference edge, sample on the next
* phase_pick takes its pick on the arming edge with a replica of xsample, so the picked phase
* is the first clk2 edge after sampled rises on the next edge
xarm release ref release armed vdd vss retime_flop scale=1
xsample armed ref release sampled vdd vss retime_flop scale=2
xclockp vdd sampled vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ phase_pick's sampler clock gates
xclockn vss sampled vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase_pick's sampler clock gates

* capture on the picked phase
xcapture sampled clk2 release enabled vdd vss retime_flop scale=1.5

* the detector opens after the delayed reference edge that follows the release has passed
xopen sampled ref_delayed release opened vdd vss retime_flop scale=1

* outputs
xpinv1 enabledb enabled vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two, fast release
xninv1 enabledb enabled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two, fast release
xpinv2 rst_n enabledb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preset inverter, tap and wire
xninv2 rst_n enabledb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ preset inverter, tap and wire
xpinv3 openedb opened vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of two
xninv3 openedb opened vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout of two
xpinv4 pfd_en openedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector enable
xninv4 pfd_en openedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ detector enable

.ends retime
