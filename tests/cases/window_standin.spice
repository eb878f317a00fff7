* ideal stand-in for the detector and lock window, for the window bench's search
* each line's delayed copy rises wide_up or wide_dn after the edge that starts it, and each fast
* copy 10 ps after its own edge, so the race margin is the error plus 10 ps less the window
* over each judged stretch the margin is integrated, 0.1 V a ps, and the flag is set above 10 ps

.param wide_up=40.6p wide_dn=37p stuck=0

.subckt standin ref_source fb_source clear flag
bup_line up_start 0 v=1.8-v(ref_source)
bdn_line dn_start 0 v=1.8-v(fb_source)
tup_late up_start 0 up_late 0 z0=50 td={wide_up}
rup_late up_late 0 50
tdn_edge dn_start 0 dn_edge 0 z0=50 td=10p
rdn_edge dn_edge 0 50
tdn_late dn_start 0 dn_late 0 z0=50 td={wide_dn}
rdn_late dn_late 0 50
tup_edge up_start 0 up_edge 0 z0=50 td=10p
rup_edge up_edge 0 50
bup_margin 0 up_margin i=(v(clear) < 0.9) ? 0.0556*(v(up_late)-v(dn_edge)) : -0.1*v(up_margin)
cup_margin up_margin 0 1p
bdn_margin 0 dn_margin i=(v(clear) < 0.9) ? 0.0556*(v(dn_late)-v(up_edge)) : -0.1*v(dn_margin)
cdn_margin dn_margin 0 1p
bflag flag 0 v=1.8*max(max(u(v(up_margin)-1), u(v(dn_margin)-1)), {stuck})
.ends standin

xwindow ref_source fb_source clear flag standin
