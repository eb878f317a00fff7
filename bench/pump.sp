Miyarc pump bench: detector, pump and filter at lock

.param offset=0
.param period=6.4n
.param first=2n
.options method=trap
.options reltol=1e-4

* supplies
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vlf vdd_lf 0 {vdd}

* reference and feedback through kit inverters
vref ref_source 0 pulse({vdd} 0 {first} 100p 100p {period/2-100p} {period})
vfb fb_source 0 pulse({vdd} 0 {first+offset} 100p 100p {period/2-100p} {period})
xref_drive ref_source 0 0 vdd_pfd vdd_pfd ref sky130_fd_sc_hd__inv_2
xfb_drive fb_source 0 0 vdd_pfd vdd_pfd fb sky130_fd_sc_hd__inv_2

* controls
* cal holds vctrl at vmid through the operating point and lets go before the first edge
vcal cal 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* en holds the detector in reset through the operating point, so no flop starts set
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
* the pump is on through the operating point, so its source loop has settled before the charge is counted
vpump_en pump_en 0 {vdd}
vhold hold 0 0
vpark park 0 0

* circuit
xbias vdd_bias 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb pump_out buf c1 park pump_en nb_cp vdd_cp 0 cp
* zero-volt source reads the pump charge
vcharge pump_out filter_in 0
xlf filter_in vctrl c1 buf hold park cal vmid 0 vdd_lf lf

* wire loads of the loop's floorplan, and the lock window's input inverters
cwire_up up 0 10f
cwire_upb upb 0 10f
cwire_dn dn 0 10f
cwire_dnb dnb 0 10f
xup_window up 0 0 vdd_pfd vdd_pfd up_window sky130_fd_sc_hd__inv_1
xdn_window dn 0 0 vdd_pfd vdd_pfd dn_window sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let shift = 10e-12
let offsets = vector(3)
let offsets = (offsets - 1) * shift
let charges = vector(3)
let reset_width = 0
let failed = 0
let k = 0

* each offset is held from the first edge, because the filter and the parking buffer carry charge from one cycle into the next
* the fourth cycle is counted, once the enable and calibration release have settled
foreach factor -1 0 1
  let delay = $factor * shift
  alterparam offset = $&delay
  reset
* the step may grow to 40 ps between edges, where nothing switches; against 4 ps it moved the error by under 0.4 ps
  tran 4p 26.0015n 0 40p

* an integral beyond the run's end reads zero
  if time[length(time) - 1] < 26e-9
    let failed = 1
  end

* a failed meas leaves the last value in place, so each one starts from a marker
  let charge = 1e99
  meas tran charge integ i(vcharge) from=19.6n to=26n
  if charge > 1e98
    let failed = 1
  end
  let charges[k] = charge

  if $factor = 0
    let width_up = 1e99
    let width_dn = 1e99
    meas tran width_up trig v(xpfd.q_up) val=0.9 rise=4 targ v(xpfd.q_up) val=0.9 fall=4
    meas tran width_dn trig v(xpfd.q_dn) val=0.9 rise=4 targ v(xpfd.q_dn) val=0.9 fall=4
    if width_up > 1e98
      let failed = 1
    end
    if width_dn > 1e98
      let failed = 1
    end
    let reset_width = (width_up + width_dn) / 2
  end
  let k = k + 1
end

let x_mean = mean(offsets)
let q_mean = mean(charges)
let slope = mean((offsets - x_mean) * (charges - q_mean)) / mean((offsets - x_mean) * (offsets - x_mean))
let error_ps = 1e12 * (x_mean - q_mean / slope)
let reset_ps = 1e12 * reset_width
let current_ua = 1e6 * slope
let charge_zero_fc = 1e15 * charges[1]
if failed = 0
  echo "static_error_ps = $&error_ps"
  echo "reset_ps = $&reset_ps"
  echo "charge_slope_ua = $&current_ua"
  echo "charge_at_zero_fc = $&charge_zero_fc"
else
  echo "a measurement failed, no figures"
end
rusage totcputime
.endc

.end
