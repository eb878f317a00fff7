* settling level of the loop bench: spice/pll.spice with its oscillator and feedback divider
* replaced by oscillator_fitted, which the bench writes from the corner's tuning runs; the bench
* drives pfd_en and rst_n as retime would after release, and every other block is pll's own
.subckt pll_settle vdd vss ref band0 band1 band2 band3 cp_en hold park cal track_hold pfd_en rst_n clear lock_flag tap_i tap_q clk_ref4

* bias
xbias vdd vss nb_vco nb_cml nb_out nb_cp nb_win vmid bias

* oscillator and feedback divider
xosc vctrl tankp tankn fb vdd vss oscillator_fitted

* varactors and wells as the load of vctrl and vtrack
xtune tankp tankn vctrl vtrack band0 band1 band2 band3 vss vco_tune
xwells vctrl vtrack vss vco_wells

* feedback tap and reference path
xtap fb rst_n tap_i tap_q vdd vss tspc_div4
xrefdiv ref clk_ref4 vdd vss ref_div4
xreplica ref ref_late vdd vss ref_replica

* detector, pump and filter
xpfd ref_late fb pfd_en up upb dn dnb vdd vss pfd
xwindow up dn clear lock_flag nb_win vdd vss lock_window
xcp up upb dn dnb cp_out buf c1 park cp_en nb_cp vdd vss cp
xlf cp_out vctrl c1 buf hold park cal vmid vss vdd lf

* tracking integrator
xtrack vctrl vmid vtrack track_hold cal vdd nb_cml vdd vss track

* wire loads of pll
cwire_fb fb vss 20f
cwire_ref ref vss 40f
cwire_ref_late ref_late vss 20f
cwire_rst_n rst_n vss 8f
cwire_up up vss 10f
cwire_upb upb vss 10f
cwire_dn dn vss 10f
cwire_dnb dnb vss 10f
cwire_vctrl vctrl vss 35f
cwire_vtrack vtrack vss 35f
cwire_nb_vco nb_vco vss 40f
cwire_nb_cml nb_cml vss 40f
cwire_nb_out nb_out vss 40f
cwire_nb_cp nb_cp vss 40f
cwire_nb_win nb_win vss 40f
cwire_vmid vmid vss 40f
.ends pll_settle
