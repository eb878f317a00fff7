.subckt track vctrl vmid vtrack hold preset nb vdd vss

* controls
* the output switches close only while tracking, so a preset never fights the integrator
xrun hold preset vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
xrun_inv run vss vss vdd vdd run_n sky130_fd_sc_hd__inv_1
xpreset_inv preset vss vss vdd vdd preset_n sky130_fd_sc_hd__inv_1

* bias
xref pbias nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 40th of the 50 uA nb diode, 1.3 uA from the beta multiplier
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ wide for a low vdsat in the tails
xtail_a source_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ 1.3 uA, matches xpdiode
xtail_b source_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ matches xtail_a

* degenerated input pair
* a beta multiplier line rather than the pump's keeps the pair's 2/gm from rising at 125 C on top of the resistor
* lvt devices in their own wells, tied to their sources, keep the tails saturated with vctrl at 1.1 V on 1.71 V
xin_a drain_a vctrl source_a source_a sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=54.96 $ weak inversion, its 2/gm near a fifth of the degeneration
xin_b drain_b vmid source_b source_b sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=54.96 $ matches xin_a
xdegen_a source_a degen_a vss sky130_fd_pr__res_high_po w=0.35 l=295 $ two halves near 290 kohm each, the filter resistor's type, so the rate follows the filter zero over corners
xdegen_b degen_a source_b vss sky130_fd_pr__res_high_po w=0.35 l=295 $ matches xdegen_a

* pair loads, fifteen units each
xload_a0 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the output mirrors, separate devices so the ratio is exact
xload_a1 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a2 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a3 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a4 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a5 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a6 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a7 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a8 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a9 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a10 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a11 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a12 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a13 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_a14 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_a0
xload_b0 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the output mirrors, separate devices so the ratio is exact
xload_b1 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b2 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b3 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b4 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b5 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b6 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b7 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b8 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b9 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b10 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b11 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b12 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b13 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0
xload_b14 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xload_b0

* output, a fifteenth of the pair's difference current
* with 60 pF this puts the tracking path's unity gain, through the tracking set's 3.66 times the loop gain, near 0.65 of 1/100 of the filter zero
xpull pull drain_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xturn_b turn drain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xturn_p turn turn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the push side
xpush push turn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xturn_p

* output switches
* long channels keep their leakage at 125 C well under the wells' own in hold
xpush_on push run_n vtrack vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the push side
xpull_on pull run vtrack vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the pull side

* integrating capacitor
xcap0 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ twelve 5 pF plates hold vtrack within 2 mV for 100 us at 125 C against the tracking wells' leakage
xcap1 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap3 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap4 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap5 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap6 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap7 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap8 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap9 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap10 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap11 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset switch
xpreset_n vmid preset vtrack vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ near vmid at ss, -40 C, 1.71 V it alone conducts, wide to settle 60 pF in 10 us there, long to cut its leakage in hold
xpreset_p vmid preset_n vtrack vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xpreset_n, for the top of the window

.ends track
