Miyarc filter bench: resistance in series with C1 over the vctrl window, loop running

.param level=0.9
.options method=trap

* supplies
vbias vdd_bias 0 {vdd}
vcp vdd_cp 0 {vdd}
vlf vdd_lf 0 {vdd}

* detector lines idle, pump enabled, switches as in the running loop
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vpark park 0 0
vcal cal 0 0

* vctrl held at the level through 1 Mohm, with a unit test current
vlevel set 0 {level}
rhold set vctrl 1meg
iprobe 0 vctrl dc 0 ac 1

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
* filter to varactor wells across the oscillator, 250 um
cwire_vctrl vctrl 0 35f

.control
set num_threads=1
let failed = 0
let points = 19
let resistances = vector(points)
let shares = vector(points)
let offsets = vector(points)
let k = 0

* 0.40 to 1.30 V in 50 mV steps, each at the loop's zero
while k < points
  let here = 0.40 + 0.05 * k
  alterparam level = $&here
  reset
  op
* leakage through the holding resistor moves vctrl, so the level must still be where it was set
  let offsets[k] = v(vctrl) - here
  if abs(offsets[k]) > 10e-3
    echo "vctrl sits at $&v(vctrl) V, not at its level $&here V"
    let failed = 1
  end
  ac lin 1 265k 265k
  let w = 2 * pi * frequency
  let response = v(c1) / v(vctrl)
* the real part of the admittance, less the holding resistor's, is C1's branch alone
  let branch = 1 / v(vctrl) - 1e-6
  let drive = real(j(w) * response)
  if drive <= 0
    echo "no current through C1's branch at $&here V"
    let failed = 1
    let drive = 1
  end
  let c1_total = real(branch) / drive
  let series = (1 / response - 1) / (j(w) * c1_total)
  let resistance = real(series)
  let share = 100 * real((v(xlf.zero) - v(c1)) / (v(vctrl) - v(c1)))
* a branch that is not a resistor and C1 in series shows a reactive remainder
  if abs(imag(series)) > 0.02 * resistance
    echo "C1's branch at $&here V is not a series resistor"
    let failed = 1
  end
  let resistances[k] = resistance
  let shares[k] = share
  let offset = offsets[k]
  echo "level $&here V: offset $&offset V, C1 $&c1_total F, R $&resistance ohm, switch $&share %"
  let k = k + 1
end

let r_min = vecmin(resistances)
let r_max = vecmax(resistances)
if r_min <= 0
  let failed = 1
end
if failed = 0
  let r_min_kohm = 1e-3 * r_min
  let r_max_kohm = 1e-3 * r_max
  let r_spread_pct = 100 * (r_max - r_min) / r_min
  let switch_pct = vecmax(shares)
  let switch_max_ohm = vecmax(resistances * shares / 100)
  echo "r_min_kohm = $&r_min_kohm"
  echo "r_max_kohm = $&r_max_kohm"
  echo "r_spread_pct = $&r_spread_pct"
  echo "switch_pct = $&switch_pct"
  echo "switch_max_ohm = $&switch_max_ohm"
else
  echo "a measurement failed, no figures"
end
.endc

.end
