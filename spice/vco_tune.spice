.subckt vco_tune tankp tankn vctrl vtrack b0 b1 b2 b3 vss

* loop varactor set, wells on vctrl
* the model lumps the well resistance into one 25 ohm body network per device, so each
* varactor is a separate device with its own well tap, and stays so in extraction
xvarp0 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 72 um a side sets kvco near 200 MHz/V at vmid
xvarp1 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ a third of the side, q near 17 in accumulation at 4.5 GHz
xvarp2 vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp0
xvarn0 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp0
xvarn1 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp1
xvarn2 vctrl tankn vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xvarp2

* tracking set, wells on vtrack
xtrackp0 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ the loop set's device, so both sets track; 11 a side reach 1.3 times the drift left
xtrackp1 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ one more a side costs about 0.05 of gm_ratio at ss_hot
xtrackp2 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp3 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp4 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp5 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp6 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp7 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp8 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp9 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackp10 vtrack tankp vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackn0 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp0
xtrackn1 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp1
xtrackn2 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp2
xtrackn3 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp3
xtrackn4 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp4
xtrackn5 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp5
xtrackn6 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp6
xtrackn7 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp7
xtrackn8 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp8
xtrackn9 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp9
xtrackn10 vtrack tankn vtrack vtrack sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xtrackp10

* switched bank
* bit 0, 1 unit a side
xc0p0 tankp platep0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit of 40 fF, repeated so the bits track
xc0n0 tankn platen0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xswitch0 platep0 b0 platen0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ q near 40 with its capacitors at tt
xbiasp0 platep0 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground
xbiasn0 platen0 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground

* bit 1, 2 units a side
xc1p0 tankp platep1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc1p1 tankp platep1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc1n0 tankn platen1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc1n1 tankn platen1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xswitch1 platep1 b1 platen1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ scaled with the bit
xbiasp1 platep1 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground
xbiasn1 platen1 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground

* bit 2, 4 units a side
xc2p0 tankp platep2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2p1 tankp platep2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2p2 tankp platep2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2p3 tankp platep2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2n0 tankn platen2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2n1 tankn platen2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2n2 tankn platen2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc2n3 tankn platen2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xswitch2 platep2 b2 platen2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ scaled with the bit
xbiasp2 platep2 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground
xbiasn2 platen2 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground

* bit 3, 8 units a side
xc3p0 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p1 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p2 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p3 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p4 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p5 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p6 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3p7 tankp platep3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n0 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n1 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n2 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n3 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n4 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n5 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n6 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xc3n7 tankn platen3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ unit
xswitch3 platep3 b3 platen3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ scaled with the bit
xbiasp3 platep3 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground
xbiasn3 platen3 vss vss sky130_fd_pr__res_high_po w=0.35 l=54 $ near 51 kohm, holds the open plates at ground
.ends vco_tune
