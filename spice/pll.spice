.subckt pll vdd vss ref clk_outp clk_outn band0 band1 band2 band3 vco_en cp_en hold park cal track_hold release clear lock_flag tap_i tap_q clk_ref4

* bias
xbias vdd vss nb_vco nb_cml nb_out nb_cp nb_win vmid bias

* oscillator and output
xvco vdd vss tankp tankn vctrl vtrack band0 band1 band2 band3 nb_vco vco_en vco
xout tankp tankn clk_outp clk_outn nb_out vco_en vdd vss outbuf

* feedback divider
xdiv2 tankp tankn div2ip div2in div2qp div2qn nb_cml vco_en vdd vss div2_cml
xpick div2ip div2in div2qp div2qn ref release pickp pickn nb_cml vco_en vdd vss phase_pick
xconvert pickp pickn clk2 vco_en vdd vss cml2cmos
xdiv16 clk2 rst_n fb vdd vss tspc_div16
xtap fb rst_n tap_i tap_q vdd vss tspc_div4
xrefdiv ref clk_ref4 vdd vss ref_div4
xretime ref ref_late clk2 release rst_n pfd_en vdd vss retime
xreplica ref ref_late vdd vss ref_replica

* detector, pump and filter
xpfd ref_late fb pfd_en up upb dn dnb vdd vss pfd
xwindow up dn clear lock_flag nb_win vdd vss lock_window
xcp up upb dn dnb cp_out buf c1 park cp_en nb_cp vdd vss cp
xlf cp_out vctrl c1 buf hold park cal vmid vss vdd lf

* tracking integrator
xtrack vctrl vmid vtrack track_hold cal vco_en nb_cml vdd vss track

* wire loads, estimated from the floorplan
* tank to divider and output buffer, 120 um of m5 each side
cwire_tankp tankp vss 18f
cwire_tankn tankn vss 18f
* divider to phase_pick, 40 um each, and phase_pick to converter, 40 um pair
cwire_div2ip div2ip vss 6f
cwire_div2in div2in vss 6f
cwire_div2qp div2qp vss 6f
cwire_div2qn div2qn vss 6f
cwire_pickp pickp vss 6f
cwire_pickn pickn vss 6f
* clk2 to /16 and retime, 60 um
cwire_clk2 clk2 vss 9f
* fb to detector and tap, 150 um
cwire_fb fb vss 20f
* ref pad to replica, retime, phase_pick and reference divider, 300 um
cwire_ref ref vss 40f
* replica beside the /16 to detector, 150 um as fb
cwire_ref_late ref_late vss 20f
* rst_n to /16 and tap
cwire_rst_n rst_n vss 8f
* detector to pump, 80 um each
cwire_up up vss 10f
cwire_upb upb vss 10f
cwire_dn dn vss 10f
cwire_dnb dnb vss 10f
* filter to varactor wells across the oscillator, 250 um
cwire_vctrl vctrl vss 35f
* integrator to the tracking wells, 250 um
cwire_vtrack vtrack vss 35f
* bias lines, 300 um each
cwire_nb_vco nb_vco vss 40f
cwire_nb_cml nb_cml vss 40f
cwire_nb_out nb_out vss 40f
cwire_nb_cp nb_cp vss 40f
cwire_nb_win nb_win vss 40f
cwire_vmid vmid vss 40f
.ends pll
