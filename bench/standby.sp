Miyarc standby bench: held filter voltage with the pump buffer driving vctrl

.param start=1.2
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vcp vdd_cp 0 {vdd}
vlf vdd_lf 0 {vdd}

* detector lines idle, pump enabled until standby at 2 us. The wake follows rtl/pll_seq.sv: the
* pump is enabled at 102 us with hold and park still high, and hold and park fall together 16
* reference periods (102.4 ns) later, on the edge where div_release rises.
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 102u 0 102.001u {vdd})
vhold hold 0 pwl(0 0 1.998u 0 1.999u {vdd} 102.1024u {vdd} 102.1034u 0)
vpark park 0 pwl(0 0 2u 0 2.001u {vdd} 102.1024u {vdd} 102.1034u 0)
vcal cal 0 0

* The park step is read 5 ns after the hold edge, while the switches' charge is still moving, so
* the step is held short there by the corners of a source on an unloaded node: every 10 ns over the
* 100 ns before the edge and the 500 ns after it, and every 0.25 ns over the 10 ns from 102.1 us.
* A largest step of 200 ns then reads the step that one of 2 ns everywhere reads, within 0.06 mV
* at tt (3.998 against 4.047 mV, nominal), in a third of its CPU time.
vgrid grid 0 pwl(0 0 102000n 0 102010n 0 102020n 0 102030n 0 102040n 0 102050n 0 102060n 0
+ 102070n 0 102080n 0 102090n 0 102100n 0 102100.25n 0 102100.5n 0 102100.75n 0 102101n 0
+ 102101.25n 0 102101.5n 0 102101.75n 0 102102n 0 102102.25n 0 102102.5n 0 102102.75n 0 102103n 0
+ 102103.25n 0 102103.5n 0 102103.75n 0 102104n 0 102104.25n 0 102104.5n 0 102104.75n 0 102105n 0
+ 102105.25n 0 102105.5n 0 102105.75n 0 102106n 0 102106.25n 0 102106.5n 0 102106.75n 0 102107n 0
+ 102107.25n 0 102107.5n 0 102107.75n 0 102108n 0 102108.25n 0 102108.5n 0 102108.75n 0 102109n 0
+ 102109.25n 0 102109.5n 0 102109.75n 0 102110n 0 102120n 0 102130n 0 102140n 0 102150n 0
+ 102160n 0 102170n 0 102180n 0 102190n 0 102200n 0 102210n 0 102220n 0 102230n 0
+ 102240n 0 102250n 0 102260n 0 102270n 0 102280n 0 102290n 0 102300n 0 102310n 0
+ 102320n 0 102330n 0 102340n 0 102350n 0 102360n 0 102370n 0 102380n 0 102390n 0
+ 102400n 0 102410n 0 102420n 0 102430n 0 102440n 0 102450n 0 102460n 0 102470n 0
+ 102480n 0 102490n 0 102500n 0 102510n 0 102520n 0 102530n 0 102540n 0 102550n 0
+ 102560n 0 102570n 0 102580n 0 102590n 0 102600n 0)

* circuit
xbias vdd_bias 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xcp up upb dn dnb vctrl buf c1 park en nb_cp vdd_cp 0 cp
xlf vctrl vctrl c1 buf hold park cal vmid 0 vdd_lf lf

* varactor wells and their junction on vctrl, tank held at its running common mode
xtune tankp tankn vctrl vmid off off off off 0 vco_tune
xwells vctrl vmid 0 vco_wells
voff_bank off 0 0
vtank tank 0 1.1
rtankp tank tankp 1k
rtankn tank tankn 1k

* the operating point starts the filter at the chosen voltage
.ic v(vctrl)={start} v(c1)={start} v(xlf.zero)={start}

.control
set num_threads=1
let failed = 0
let droops = vector(2)
let offsets = vector(2)
let steps = vector(2)
let lastings = vector(2)
let k = 0

* nothing switches in standby, so the step is left long but near the wake edges
foreach level 0.78 1.2
  alterparam start = $level
  reset
  tran 1n 102.6u 0 200n
  let first = 1e99
  let held = 1e99
  let final = 1e99
  let driven = 1e99
* an initial condition can be lost without a message, so C1 must start where it was set
  meas tran first find v(c1) at=0
  if abs(first - $level) > 5e-3
    echo "C1 started at $&first V, not at its initial $level V"
    let failed = 1
  end
  meas tran held find v(c1) at=1.99u
  meas tran final find v(c1) at=101.99u
  meas tran driven find v(vctrl) at=101.99u
* the step on C2 against C1 as hold closes and park opens, 5 ns after the edge, once most of the
* switches' charge has settled (R and C1 share it with a time constant near 35 ns), and vctrl
* 500 ns on, once they have shared it
  let edge_c1 = 1e99
  let after_c2 = 1e99
  let after_c1 = 1e99
  let shared = 1e99
  meas tran edge_c1 find v(c1) at=102.1u
  meas tran after_c2 find v(vctrl) at=102.1074u
  meas tran after_c1 find v(c1) at=102.1074u
  meas tran shared find v(vctrl) at=102.6u
  if edge_c1 > 1e98
    let failed = 1
  end
  if after_c2 > 1e98
    let failed = 1
  end
  if after_c1 > 1e98
    let failed = 1
  end
  if shared > 1e98
    let failed = 1
  end
  let steps[$&k] = 1e3 * (after_c2 - after_c1)
  let lastings[$&k] = 1e3 * (shared - edge_c1)
  if held > 1e98
    let failed = 1
  end
  if final > 1e98
    let failed = 1
  end
  if driven > 1e98
    let failed = 1
  end
  let droops[$&k] = 1e3 * abs(final - held)
  let offsets[$&k] = 1e3 * (driven - final)
  echo "start $level: held $&held final $&final driven $&driven"
  let k = k + 1
end

let droop_mv = vecmax(droops)
let offset_low = offsets[0]
let offset_high = offsets[1]
let park_offset_mv = offset_high
if abs(offset_low) > abs(offset_high)
  let park_offset_mv = offset_low
end
let park_step_mv = steps[1]
let park_lasting_mv = lastings[1]
if abs(steps[0]) > abs(steps[1])
  let park_step_mv = steps[0]
  let park_lasting_mv = lastings[0]
end
if failed = 0
  echo "droop_mv = $&droop_mv"
  echo "park_offset_mv = $&park_offset_mv"
  echo "park_step_mv = $&park_step_mv"
  echo "park_lasting_mv = $&park_lasting_mv"
  let droop_low = droops[0]
  let droop_high = droops[1]
  echo "droop_low_mv = $&droop_low"
  echo "droop_high_mv = $&droop_high"
else
  echo "a measurement failed, no figures"
end
.endc

.end
