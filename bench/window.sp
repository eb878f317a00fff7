Miyarc lock window bench: least rejected and widest accepted detector error on each side

.param period=6.4n
.param first=2n
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vwindow vdd_window 0 {vdd}
vcp vdd_cp 0 {vdd}

* reference and feedback through kit inverters
* each feedback edge is rewritten while the run is paused, from the decisions of the cycles before it
vref ref_source 0 pulse({vdd} 0 {first} 100p 100p {period/2-100p} {period})
vfb fb_source 0 pwl(0 {vdd} 1u {vdd})
xref_drive ref_source 0 0 vdd_pfd vdd_pfd ref sky130_fd_sc_hd__inv_2
xfb_drive fb_source 0 0 vdd_pfd vdd_pfd fb sky130_fd_sc_hd__inv_2

* controls
* clear falls 0.5 ns before each reference edge and rises 2 ns after it, so every cycle is judged alone
vclear clear 0 pulse({vdd} 0 {first-0.6n} 100p 100p 2.5n {period})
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
let pauses = 20
let vdd = @vpfd[dc]

* error of index i is start + i * slip, from 30 ps (index 2) to 52.5 ps (index 20)
* decision[i + 22 * side]: 0 not run, 1 accepted, 2 flag set; side 0 is the reference leading
* at a 20 ps step the decision is not monotonic near the edge, so an edge is the lowest index that
* set the flag with both indices below it accepted, which is where an upward scan from 30 ps stops
let decision = 0 * vector(44)
let lowest = vector(2)
let highest = vector(2)
let tries = 0 * vector(2)
let likely_low = vector(2)
let likely_high = vector(2)
let likely_low[0] = 2
let likely_low[1] = 2
let likely_high[0] = 21
let likely_high[1] = 21
let side = 0
let index = 10
let failed = 0

* one pause a cycle, after the decision and before clear rises
* a pause at an exact time can be missed by a rounding of the time step, so each waits for the
* first step past its time and is deleted once met
let cycle = 0
while cycle < pauses
  let pause = first + cycle * period + 1.6e-9
  stop when time > $&pause
  let cycle = cycle + 1
end

* first feedback edge, error on the reference's side
let edge = first + start + index * slip
let fall = edge + 100e-12
let rise = edge + period / 2
let risen = rise + 100e-12
set corners = ( 0 $&vdd $&edge $&vdd $&fall 0 $&rise 0 $&risen $&vdd )
alter @vfb[pwl] = [ $corners ]
* with a 10 ps or 40 ps maximum step, trap once stopped with timestep too small at ff_cold, so 20 ps is used
tran 4p 130.0015n 0 20p

let cycle = 0
let done = 0
while done = 0
  let reference = first + cycle * period
  let ended = time[length(time) - 1] - reference - 1.6e-9
  if ended < 0 | ended > 25e-12
    let failed = 1
    break
  end
  let met = cycle + 1
  delete $&met

* the flag must still be clear just before the edge, and is read at the pause
  let flag_before = 1e99
  let probe = reference - 0.2e-9
  meas tran flag_before find v(flag) at=$&probe
  if flag_before > 0.9
    let failed = 1
    break
  end
  let flagged = v(flag)[length(time) - 1] gt 0.9

* margin: how far the delayed copy of the wide line led the fast copy of the other
  let from = reference - 0.2e-9
  let to = reference + 1.2e-9
  let race_slow = 1e99
  let race_fast = 1e99
  if side = 0
    meas tran race_slow when v(xwindow.up_late)=0.9 rise=1 from=$&from to=$&to
    meas tran race_fast when v(xwindow.dn_edge)=0.9 rise=1 from=$&from to=$&to
  else
    meas tran race_slow when v(xwindow.dn_late)=0.9 rise=1 from=$&from to=$&to
    meas tran race_fast when v(xwindow.up_edge)=0.9 rise=1 from=$&from to=$&to
  end
  let tries[side] = tries[side] + 1
  let offset = 22 * side
  let decision[index + offset] = 1 + flagged
  let error_ps = 1e12 * (start + index * slip)
  let margin_ps = 1e12 * (race_fast - race_slow)
  echo "cycle $&cycle side $&side error $&error_ps ps margin $&margin_ps ps flag $&flagged"

* lowest index that set the flag, 21 if none, and the highest accepted below it, 1 if none
  let set_at = 21
  let i = 2
  while i < 21
    if decision[i + offset] = 2
      let set_at = i
      break
    end
    let i = i + 1
  end
  let clear_at = 1
  let i = set_at - 1
  while i > 1
    if decision[i + offset] = 1
      let clear_at = i
      break
    end
    let i = i - 1
  end

* the first margin on a side narrows where its edge is likely to be: the margin rises by 1 to 1.7 ps
* for each ps of error and the flag sets at a margin of 4 to 16 ps, with mismatch
  if tries[side] = 1 & race_slow < 1 & race_fast < 1
    let shortfall = 4e-12 - race_fast + race_slow
    let excess = 16e-12 - race_fast + race_slow
    let nearest = ceil((index * slip + min(shortfall, shortfall / 1.7)) / slip)
    let farthest = ceil((index * slip + max(excess, excess / 1.7)) / slip)
    let likely_low[side] = nearest
    let likely_high[side] = farthest
  end

* next index: the middle of the edges still possible, kept to the likely ones while any are left,
* and last the second index below the edge
  let next = 0
  if set_at - clear_at > 1
    let fewest = max(clear_at + 1, likely_low[side])
    let most = min(set_at, likely_high[side])
    if fewest > most
      let fewest = clear_at + 1
      let most = set_at
    end
    let next = min(max(floor((fewest + most - 1) / 2), clear_at + 1), set_at - 1)
  else
    if set_at > 3
      if decision[set_at - 2 + offset] = 0
        let next = set_at - 2
      end
    end
  end

* a side is done when nothing is left to run
* the other side starts two indices below the first side's edge
  let index = next
  if next = 0
    let lowest[side] = set_at - 1
    let highest[side] = set_at
    if side = 1
      let done = 1
    else
      let side = 1
      let index = min(max(set_at - 2, 2), 20)
    end
  end
  if done = 0
    let cycle = cycle + 1
    if cycle = pauses
      let failed = 1
      break
    end
    let edge = first + cycle * period + (1 - 2 * side) * (start + index * slip)
    let fall = edge + 100e-12
    let rise = edge + period / 2
    let risen = rise + 100e-12
    set corners = ( $corners $&edge $&vdd $&fall 0 $&rise 0 $&risen $&vdd )
    alter @vfb[pwl] = [ $corners ]
    resume
  end
end

* a flag already set at 30 ps gives 30 ps as the least error rejected, which fails window_floor
* a flag that never sets up to 52.5 ps gives 52.5 ps as the widest error accepted, which fails the rows
let accepted = start + lowest * slip
let rejected = start + highest * slip

let max_ps = 1e12 * vecmax(accepted)
let min_ps = 1e12 * vecmin(rejected)
let lead_ps = 1e12 * rejected[0]
let lag_ps = 1e12 * rejected[1]
let judged = cycle + 1
if failed = 0
  echo "max_ps = $&max_ps"
  echo "min_ps = $&min_ps"
  echo "ref_lead_set_ps = $&lead_ps"
  echo "fb_lead_set_ps = $&lag_ps"
  echo "cycles = $&judged"
else
  echo "a measurement failed, no figures"
end
rusage totcputime
.endc

.end
