Miyarc tracking integrator bench: rate, reach, preset, hold droop and power

.param level=0.5 hold_start=1 hold_end=0 preset_start=1 preset_end=0 change=10u wake=1 enable_held=1
.param delta=0 step=0.05 step_up=10u step_down=30u turn=-1
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vtrack_supply vdd_track 0 {vdd}

* hold and preset through 200 ohm, as from the logic; hold ends again at the wake
vhold hold_drive 0 pwl(0 {hold_start*vdd} {change} {hold_start*vdd} {change+0.1u} {hold_end*vdd} {wake} {hold_end*vdd} {wake+0.1u} {hold_start*vdd})
vpreset preset_drive 0 pwl(0 {preset_start*vdd} {change} {preset_start*vdd} {change+0.1u} {preset_end*vdd})
rhold hold_drive hold 200
* the oscillator stops as hold starts and restarts 100 ns before it ends, as at a wake
venable enable_drive 0 pwl(0 {vdd} {change} {vdd} {change+0.1u} {enable_held*vdd} {wake-0.1u} {enable_held*vdd} {wake} {vdd})
renable enable_drive enable 200
rpreset preset_drive preset 200

* vctrl at delta from vmid, then a step up and a turn down from there
vstep vctrl vmid pwl(0 {delta} {step_up} {delta} {step_up+0.1u} {delta+step} {step_down} {delta+step} {step_down+0.1u} {delta+turn*step})

* circuit
xbias vdd_bias 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xtrack vctrl vmid vtrack hold preset enable nb_cml vdd_track 0 track

* tracking wells and their junction on vtrack, tank held at its running common mode
xtune tankp tankn vctrl vtrack off off off off 0 vco_tune
xwells vctrl vtrack 0 vco_wells
voff_bank off 0 0
vtank tank 0 1.1
rtankp tank tankp 1k
rtankn tank tankn 1k
* integrator to the wells across the oscillator, 250 um
cwire_vtrack vtrack 0 35f

.ic v(vtrack)={level} v(xtrack.held)={level}

.control
set num_threads=1
let failed = 0
let figures = vector(7)
let droops = vector(2)
let held_droops = vector(2)
let offsets = vector(2)
let k = 0

* power while tracking at vmid, and the reach with vctrl 0.3 V either side
alterparam hold_start = 0
alterparam preset_start = 0
alterparam delta = 0
reset
op
let figures[0] = -1e6 * v(vdd_track) * i(vtrack_supply)
alterparam delta = -0.3
reset
op
let figures[1] = v(vtrack)
alterparam delta = 0.3
reset
op
let figures[2] = v(vtrack)

* preset from the far end of the window while held, then 50 mV steps either side of vmid
alterparam hold_start = 1
alterparam preset_start = 1
alterparam level = 1.3
alterparam delta = 0
reset
tran 10n 50u 0 50n
let first = 1e99
let preset_end = 1e99
let middle = 1e99
let up_start = 1e99
let up_end = 1e99
let down_start = 1e99
let down_end = 1e99
meas tran first find v(vtrack) at=0
meas tran preset_end find v(vtrack) at=9.9u
meas tran middle find v(vmid) at=9.9u
meas tran up_start find v(vtrack) at=12u
meas tran up_end find v(vtrack) at=29.9u
meas tran down_start find v(vtrack) at=32u
meas tran down_end find v(vtrack) at=49.9u
* an initial condition can be lost without a message, so vtrack must start where it was set
if abs(first - 1.3) > 5e-3
  echo "vtrack started at $&first V, not at its initial 1.3 V"
  let failed = 1
end
if preset_end > 1e98 | middle > 1e98 | up_start > 1e98 | up_end > 1e98 | down_start > 1e98 | down_end > 1e98
  let failed = 1
end
let rise = (up_end - up_start) / 17.9e-6
let fall = (down_end - down_start) / 17.9e-6
let figures[3] = 1e3 * (preset_end - middle)
let figures[4] = rise
let figures[5] = fall
let figures[6] = 1e3 * (-0.05 - 0.1 * fall / (rise - fall))

* 100 us of hold at two levels, from tracking back to tracking
* vctrl stands 0.3 V above vmid through the hold, so the pair pushes hard on the open output
* switches, and at vmid either side, so vtrack moves only by the integrator's offset there
alterparam hold_start = 0
alterparam hold_end = 1
alterparam enable_held = 0
alterparam preset_start = 0
alterparam change = 1u
alterparam wake = 101u
alterparam delta = 0
alterparam step = 0.3
alterparam step_up = 2u
alterparam step_down = 100u
alterparam turn = 0
foreach start 0.5 1.2
  alterparam level = $start
  reset
  tran 100n 102u 0 500n
  let first = 1e99
  let before = 1e99
  let after = 1e99
  let held = 1e99
  let final = 1e99
  let buffered = 1e99
  meas tran first find v(xtrack.held) at=0
  meas tran before find v(vtrack) at=0.99u
  meas tran held find v(xtrack.held) at=1.5u
  meas tran final find v(xtrack.held) at=100.9u
  meas tran buffered find v(vtrack) at=100.9u
  meas tran after find v(vtrack) at=101.6u
  if abs(first - $start) > 5e-3
    echo "the held node started at $&first V, not at its initial $start V"
    let failed = 1
  end
  if before > 1e98 | after > 1e98 | held > 1e98 | final > 1e98 | buffered > 1e98
    let failed = 1
  end
  let droops[$&k] = 1e3 * abs(after - before)
  let held_droops[$&k] = 1e3 * abs(final - held)
  let offsets[$&k] = 1e3 * (buffered - final)
  echo "hold from $start V: vtrack $&before V before, $&after V after the wake; held node $&held V to $&final V, vtrack $&buffered V in hold"
  let k = k + 1
end

let power_uw = figures[0]
let vtrack_low_v = figures[1]
let vtrack_high_v = figures[2]
let preset_error_mv = figures[3]
let rise = figures[4]
let fall = figures[5]
let offset_mv = figures[6]
let rate_per_s = (rise - fall) / 0.1
let droop_mv = vecmax(droops)
let held_droop_mv = vecmax(held_droops)
let offset_low = offsets[0]
let offset_high = offsets[1]
let buffer_offset_mv = offset_high
if abs(offset_low) > abs(offset_high)
  let buffer_offset_mv = offset_low
end
if failed = 0
  echo "rate_per_s = $&rate_per_s"
  echo "rise_v_per_s = $&rise"
  echo "fall_v_per_s = $&fall"
  echo "offset_mv = $&offset_mv"
  echo "vtrack_low_v = $&vtrack_low_v"
  echo "vtrack_high_v = $&vtrack_high_v"
  echo "preset_error_mv = $&preset_error_mv"
  echo "droop_mv = $&droop_mv"
  echo "held_droop_mv = $&held_droop_mv"
  echo "buffer_offset_mv = $&buffer_offset_mv"
  echo "power_uw = $&power_uw"
else
  echo "a measurement failed, no figures"
end
.endc

.end
