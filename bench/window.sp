Miyarc lock window bench: detector and window under a growing phase error

.param sign=1
.param period=6.4n
.param first=2n
.param start=27.5p
.param slip=1.25p
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vwindow vdd_window 0 {vdd}
vcp vdd_cp 0 {vdd}

* reference and feedback through kit inverters
* the feedback period differs by slip, so the error grows by 1.25 ps each cycle from start
vref ref_source 0 pulse({vdd} 0 {first} 100p 100p {period/2-100p} {period})
vfb fb_source 0 pulse({vdd} 0 {first+sign*start} 100p 100p {period/2-100p} {period+sign*slip})
xref_drive ref_source 0 0 vdd_pfd vdd_pfd ref sky130_fd_sc_hd__inv_2
xfb_drive fb_source 0 0 vdd_pfd vdd_pfd fb sky130_fd_sc_hd__inv_2

* controls
* clear is held through the first two edges, so the first cycle judged carries 30 ps
vclear clear 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vcal cal 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vlow low 0 0

* circuit with the pump as the detector's load
xbias vdd_bias 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd
xwindow up dn clear flag nb_win vdd_window 0 lock_window
xcp up upb dn dnb vctrl buf c1 low en nb_cp vdd_cp 0 cp
xlf vctrl vctrl c1 buf low low cal vmid 0 vdd_cp lf

* wire loads of the loop's floorplan
cwire_up up 0 10f
cwire_upb upb 0 10f
cwire_dn dn 0 10f
cwire_dnb dnb 0 10f
cwire_nb_win nb_win 0 40f

.control
set num_threads=1
let period = 6.4e-9
let first = 2e-9
let start = 27.5e-12
let slip = 1.25e-12
let last = 20
let accepted = vector(2)
let rejected = vector(2)
let side = 0
let failed = 0

* the run stops in the cycle in which the sticky flag rises, which gives the first error rejected, and the cycle before it the last accepted
* the feedback source is altered for each side, so the netlist is read once
let vdd = @vpfd[dc]
let fb_width = period / 2 - 100e-12
foreach sign 1 -1
  let fb_delay = first + $sign * start
  let fb_period = period + $sign * slip
  alter @vfb[pulse] = [ $&vdd 0 $&fb_delay 100p 100p $&fb_width $&fb_period ]
  stop when v(flag) > 0.9
* with a 10 ps or 40 ps maximum step, trap once stopped with timestep too small at ff_cold, so 20 ps is used
  tran 4p 136.4015n 0 20p
  delete all
  let flag_early = 1e99
  meas tran flag_early find v(flag) at=12n
  if flag_early > 0.9
    let failed = 1
  end
  let ended = time[length(time) - 1]
  let flag_last = v(flag)[length(time) - 1]
  if flag_last > 0.9
    let cycle = floor((ended - first) / period)
  else
* never set up to the last cycle, so the widest error reached is reported as accepted and fails the row
    let cycle = last + 1
    if ended < first + (last + 1) * period
      let failed = 1
    end
  end
  if cycle < 2
    let failed = 1
  end
  let accepted[side] = start + (cycle - 1) * slip
  let rejected[side] = start + cycle * slip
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
rusage totcputime
.endc

.end
