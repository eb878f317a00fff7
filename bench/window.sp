Miyarc lock window bench: detector and window with set phase errors

.param offset=0
.param period=6.4n
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vwindow vdd_window 0 {vdd}
vcp vdd_cp 0 {vdd}

* reference and feedback through kit inverters
vref ref_source 0 pulse({vdd} 0 5n 100p 100p {period/2-100p} {period})
vfb fb_source 0 pulse({vdd} 0 {5n+offset} 100p 100p {period/2-100p} {period})
xref_drive ref_source 0 0 vdd_pfd vdd_pfd ref sky130_fd_sc_hd__inv_2
xfb_drive fb_source 0 0 vdd_pfd vdd_pfd fb sky130_fd_sc_hd__inv_2

* controls
* clear is held through the first edge so only settled cycles are judged
vclear clear 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vcal cal 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ven en 0 {vdd}
vlow low 0 0

* circuit with the pump as the detector's load
xbias vdd_bias 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd
xwindow up dn clear flag nb_win vdd_window 0 lock_window
xcp up upb dn dnb vctrl buf c1 low en nb_cp vdd_cp 0 cp
xlf vctrl vctrl c1 buf low low cal vmid 0 vdd_cp lf

.control
set num_threads=1
let accepted = vector(2)
let rejected = vector(2)
let side = 0
let failed = 0

* the window is sought between 20 and 60 ps, to 1.25 ps
foreach sign 1 -1
  let lo = 20e-12
  let hi = 60e-12
  repeat 5
    let mid = $sign * (lo + hi) / 2
    alterparam offset = $&mid
    reset
    tran 4p 26n
    let flag_end = 1e99
    meas tran flag_end find v(flag) at=25.9n
    if flag_end > 1e98
      let failed = 1
    end
    if flag_end > 0.9
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
  end
  let accepted[side] = lo
  let rejected[side] = hi
  let side = side + 1
end

let max_ps = 1e12 * vecmax(accepted)
let min_ps = 1e12 * vecmin(rejected)
let lead_ps = 1e12 * rejected[0]
let lag_ps = 1e12 * rejected[1]
if failed = 0
  echo "max_ps = $&max_ps"
  echo "min_ps = $&min_ps"
  echo "ref_lead_set_ps = $&lead_ps"
  echo "fb_lead_set_ps = $&lag_ps"
else
  echo "a measurement failed, no figures"
end
.endc

.end
