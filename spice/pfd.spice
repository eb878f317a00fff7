.subckt pfd ref fb en up upb dn dnb vdd vss

* state flops
xflop_up ref vdd reset_n vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xflop_dn fb vdd reset_n vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* reset path
xboth q_up q_dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xdelay both_n vss vss vdd vdd both_late_n sky130_fd_sc_hd__buf_1
xgate both_late_n en vss vss vdd vdd reset_n sky130_fd_sc_hd__and2_1

* up drivers
xup_inv q_up vss vss vdd vdd up_q_n sky130_fd_sc_hd__inv_1
* the pass gate stands in for an inverter so the true and complement lines change together
xup_pass_n q_up vdd up_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, near one inverter delay
xup_pass_p q_up vss up_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ completes the pass gate
xup_out up_q_n vss vss vdd vdd up sky130_fd_sc_hd__inv_4
xupb_out up_q vss vss vdd vdd upb sky130_fd_sc_hd__inv_4

* down drivers
xdn_inv q_dn vss vss vdd vdd dn_q_n sky130_fd_sc_hd__inv_1
xdn_pass_n q_dn vdd dn_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xup_pass_n
xdn_pass_p q_dn vss dn_q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xup_pass_p
xdn_out dn_q_n vss vss vdd vdd dn sky130_fd_sc_hd__inv_4
xdnb_out dn_q vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4

.ends pfd
