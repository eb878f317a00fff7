.subckt lf cp_out vctrl c1 buf hold park cal vmid vss vdd

* pump output strap
rstrap cp_out vctrl sky130_fd_pr__res_generic_m1 w=0.5 l=4 $ short m1 strap, about 1 ohm

* series resistor
xr1 vctrl r12 vss sky130_fd_pr__res_high_po w=1 l=13.25 $ 4.7 kohm unit at tt of the bias pump reference's type, so Icp x R tracks
xr2 r12 r23 vss sky130_fd_pr__res_high_po w=1 l=13.25 $ three units for 14.1 kohm at tt, which centres the bandwidth over the 0.63 to 1.72 gain spread
xr3 r23 zero vss sky130_fd_pr__res_high_po w=1 l=13.25 $ third unit

* control inverters
xhold_inv hold vss vss vdd vdd hold_n sky130_fd_sc_hd__inv_2 $ drives the nfet switch, the pfet dummy and xhold_buf, about 0.5 pF
xhold_buf hold_n vss vss vdd vdd hold_local sky130_fd_sc_hd__inv_2 $ drives the pfet switch and the nfet dummy, so hold itself sees one inverter
xpark_inv park vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1
xcal_inv cal vss vss vdd vdd cal_n sky130_fd_sc_hd__inv_1

* hold switch
xhold_n c1 hold_n zero vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt pair keeps the switch under 1.5% of R over the window, ss at -40 C and low R included
xhold_p c1 hold_local zero vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ shortest lvt pfet the model takes, wide because its junction leaks far less onto C1 than the nfet's

* injection dummies
* most of the switch's channel charge lands on C1 when it opens, so a copy of each device
* with both ends on c1 turns on as it turns off and takes the charge back
xdummy_n c1 hold_local c1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of xhold_n
xdummy_p c1 hold_n c1 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ copy of xhold_p

* capacitors
xc1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ eight 5 pF plates make C1
xc1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1c c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1d c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1e c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1f c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1g c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1h c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ 2.4 pF, the varactor and its wells add 0.53 pF on vctrl and 3 pF in all peaks 2.2 dB at 1.72 times the loop gain

* park switch
xpark_n buf park vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives C2 and the wells only, a few kohm is enough
xpark_p buf park_n vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* calibration switch
xcal_n vmid cal vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small beside the divider's 22 kohm
xcal_p vmid cal_n vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

.ends lf
