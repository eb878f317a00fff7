.subckt track vctrl vmid vtrack hold preset vco_en nb vdd vss

* controls
* the output switches close only while tracking, so a preset never fights the integrator
xrun hold preset vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
xrun_inv run vss vss vdd vdd run_n sky130_fd_sc_hd__inv_1
xpreset_inv preset vss vss vdd vdd preset_n sky130_fd_sc_hd__inv_1
* park connects the buffer to vtrack only in hold with the oscillator stopped, and never while a
* preset drives vtrack and the capacitor together. The tank's swing pumps about 110 fC onto the
* wells, and the wells must float on the whole capacitor while it comes and goes, so it comes back
* at wake exactly as it went at standby. The lagged enable keeps park low until the swing has died
* and the wells have given its charge back to the capacitor
xhold_inv hold vss vss vdd vdd hold_n sky130_fd_sc_hd__inv_1
xlag vco_en lag vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm with xlag_cap, 200 ns, so park waits near 140 ns, ten times the wells' settling on the capacitor
xlag_cap lag vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xpark hold_n preset vco_en lag vss vss vdd vdd park sky130_fd_sc_hd__nor4_1
xpark_inv park vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1
* drive follows park up at once and lets go about 3 ns after it falls, so at a wake the buffer
* still holds vtrack while the capacitor switch closes and gives the switch's channel charge on that
* side. A longer overlap would let the buffer's offset charge the whole capacitor through the switches
xdrive_lag park drive_lag vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm with xdrive_cap, 4 ns
xdrive_cap drive_lag vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xdrive park drive_lag vss vss vdd vdd drive_n sky130_fd_sc_hd__nor2_1
xdrive_inv drive_n vss vss vdd vdd drive sky130_fd_sc_hd__inv_1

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
* long channels keep their leakage at 125 C to a few pA on the held node
xpush_on push run_n held vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the push side
xpull_on pull run held vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with the pull side

* integrating capacitor
xcap0 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ ten 5 pF plates hold the integrator's state, and with the two on vtrack make the 60 pF that sets the rate
xcap1 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap3 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap4 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap5 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap6 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap7 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap8 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap9 held vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wells' own capacitor
* it takes the tank's second harmonic on the tracking wells, whether the wells sit on the buffer or
* the capacitor. With 5 pF the tank ran about 650 ppm faster than on 60 pF, and at 125 C the ripple
* pumped vtrack down by 1.5 mV/us while running, so the oscillator had not settled at the end of
* the relock bench's wake run
xcap_wells0 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 10 pF, 300 ppm fast and 0.2 mV/us at 125 C
xcap_wells1 vtrack vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* capacitor to wells
* the wells and the held capacitor act as one within about a nanosecond while the tank runs. The
* tank's start couples about 250 fC onto the wells, and through 1 kohm it sat on 5 pF for tens of
* nanoseconds, where the tuning bench read the tank 0.5% fast
* both bodies sit on vtrack, so in park the held side of each junction stands at the buffer's
* offset alone and leaks nothing onto the held capacitor
xconnect_n held park_n vtrack vtrack sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.07 pd=30.32 ps=37.9 $ in a p-well of its own over deep n-well; 40 um left 0.2 mV of channel charge after a park at ss_hot
xconnect_p held park vtrack vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ in an n-well of its own; 1.4 times the nfet left the least charge after a park at every corner, and it takes the top of the window
xconnect_well vss vtrack sky130_fd_pr__model__parasitic__diode_pd2nw area=30 perim=22 $ xconnect_p's n-well
* the p-well's junction to its deep n-well, about 2 pA at 125 C into vtrack, is left out: a diode from
* vtrack to vdd moves the tracking operating point to 0.03 V in ngspice 45

* hold buffer
* a two-stage follower of the held node, always on so that it has settled before hold, drives the
* wells in hold. Its first stage's drains stay where the mirror sets them at any level, so the
* offset stays under a millivolt from 0.5 to 1.3 V, which a one-stage follower missed by 8 mV
xbuf_tail buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xref, 1.3 uA
xbuf_a buf_mirror buf buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ lvt pair in weak inversion works from vtrack near 0.4 V, its area for matching
xbuf_b buf_first held buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ matches xbuf_a
xbuf_load_a buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long lvt mirror for matching with headroom at 1.71 V
xbuf_load_b buf_first buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbuf_load_a
xbuf_out buf buf_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ eight times the loads' current density ratio for 5.2 uA, so its gate rests where the mirror's does
xbuf_sink0 buf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four copies of xref, 5.2 uA, a second pole near 1 MHz with the wells' 10 pF
xbuf_sink1 buf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbuf_sink0
xbuf_sink2 buf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbuf_sink0
xbuf_sink3 buf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbuf_sink0
xbuf_zero buf_first buf_null vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, above 1/gm of xbuf_out so the Miller zero moves into the left half plane
xbuf_comp buf_null buf sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, under 3% overshoot into 7 pF at every corner and temperature, near 7% into the wells' 10 pF and 2 pF of wells at ff, 125 C
xbuf_cap buf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF on the follower's own node while it is not connected
xpark_on_n buf drive vtrack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the wells' and the preset switch's leakage
xpark_on_p buf drive_n vtrack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* preset switch
xpreset_n vmid preset vtrack vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ near vmid at ss, -40 C, 1.71 V it alone conducts, wide to settle 60 pF in 10 us there; on vtrack, so its junctions' 65 pA at 125 C fall on the buffer in hold
xpreset_p vmid preset_n vtrack vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xpreset_n, for the top of the window

.ends track
