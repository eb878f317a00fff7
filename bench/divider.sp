* miyarc feedback divider from the tank to the /128 tap
* bench.divider runs the oscillator first and sets common and swing to the tank's own.
* cycle_only = 1 runs the whole Johnson cycle at 5.0 GHz alone.
.param fin=5e9 delay=0 common=1.0 swing=0.5 enable=1 cycle_only=0
.csparam cycle_only={cycle_only}

vdd vdd 0 {vdd}
ven en 0 {vdd*enable}

* block supplies
vmeter_half vdd supply_half 0
vmeter_pick vdd supply_pick 0
vmeter_convert vdd supply_convert 0
vmeter_div16 vdd supply_div16 0
vmeter_div4 vdd supply_div4 0
vmeter_retime vdd supply_retime 0
vmeter_replica vdd supply_replica 0
vmeter_ref4 vdd supply_ref4 0

* bias, the CML stages on its nb_cml line as in pll
xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias

* tank drive
vtankp sourcep 0 sin({common} {swing} {fin} {delay} 0 0)
vtankn sourcen 0 sin({common} {swing} {fin} {delay} 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100

* chain
xhalf tankp tankn halfp halfn halfqp halfqn nb_cml en supply_half 0 div2_cml
xpick halfp halfn halfqp halfqn ref release pickp pickn nb_cml en supply_pick 0 phase_pick
xconvert pickp pickn clk2 en supply_convert 0 cml2cmos
xdiv16 clk2 rst_n fb supply_div16 0 tspc_div16
xdiv4 fb rst_n tap_i tap_q supply_div4 0 tspc_div4

* reference, first rising edge at 0.8 ns
vref refsource 0 pulse(0 {vdd} 0.75n 100p 100p 3.1n 6.4n)
rref refsource refpad 50
xrefbuffer refpad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xref4 ref clk_ref4 supply_ref4 0 ref_div4

* release from the logic
vrelease releasesource 0 pwl(0 0 0.1n 0 0.2n {vdd})
xreleasebuffer releasesource 0 0 vdd vdd release sky130_fd_sc_hd__buf_1
xretime ref late clk2 release rst_n pfd_en supply_retime 0 retime
xreplica ref late supply_replica 0 ref_replica

* detector and logic loads
xdetectref late vdd pfd_en 0 0 vdd vdd upflag sky130_fd_sc_hd__dfrtp_1
xdetectfb fb vdd pfd_en 0 0 vdd vdd downflag sky130_fd_sc_hd__dfrtp_1
xsync_i clk_ref4 tap_i 0 0 vdd vdd sync_i sky130_fd_sc_hd__dfxtp_1
xsync_q clk_ref4 tap_q 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1

* wire estimates
cwire_tank_p tankp 0 18f
cwire_tank_n tankn 0 18f
cwire_nb_cml nb_cml 0 40f
cwire_half_p halfp 0 5f
cwire_half_n halfn 0 5f
cwire_half_qp halfqp 0 5f
cwire_half_qn halfqn 0 5f
cwire_pick_p pickp 0 5f
cwire_pick_n pickn 0 5f
cwire_clk2 clk2 0 10f
cwire_fb fb 0 20f
cwire_ref ref 0 20f
cwire_late late 0 20f
cwire_rst rst_n 0 5f
cwire_tap_i tap_i 0 10f
cwire_tap_q tap_q 0 10f
cwire_ref4 clk_ref4 0 10f

.options method=trap

* phase_pick's latches start on one phase, as a previous pick leaves them
.ic v(xpick.isign)={vdd} v(xpick.isignb)=0 v(xpick.qsign)=0 v(xpick.qsignb)={vdd}

.control
set num_threads=1
set failed = 0

* edges are counted before any measure, so that no measure can fail

* the release's phase against the tank and the first edge's error are the pick bench's

* block currents at 5 GHz
* Nothing is timed here, so the step is 10 ps (within 0.2% of a 4 ps run, retime within 2 nA).
* Every window spans whole reference periods, because each reference edge moves about 3 fC
* through the retime and ref_div4 supplies. The CML blocks are read over the last period only,
* since nb_cml settles for about 20 ns after the tails start switching. The release is armed on
* the first reference edge and taken on the second.
tran 1p 38.202n 0 10p
let above = v(fb) gt 0.9
let size = length(above)
let last = size - 1
let prior = size - 2
let fb_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
meas tran half_supply avg i(vmeter_half) from=31.6n to=38.0n
meas tran pick_supply avg i(vmeter_pick) from=31.6n to=38.0n
meas tran convert_supply avg i(vmeter_convert) from=31.6n to=38.0n
meas tran div16_supply avg i(vmeter_div16) from=12.4n to=38.0n
meas tran div4_supply avg i(vmeter_div4) from=12.4n to=38.0n
meas tran retime_supply avg i(vmeter_retime) from=12.4n to=38.0n
meas tran replica_supply avg i(vmeter_replica) from=12.4n to=38.0n
meas tran ref4_supply avg i(vmeter_ref4) from=12.4n to=38.0n
let value = half_supply * 1e3
set stash_half = "$&value"
let value = pick_supply * 1e3
set stash_pick = "$&value"
let value = convert_supply * 1e3
set stash_convert = "$&value"
let value = div16_supply * 1e6
set stash_div16 = "$&value"
let value = div4_supply * 1e6
set stash_div4 = "$&value"
let value = retime_supply * 1e6
set stash_retime = "$&value"
let value = replica_supply * 1e6
set stash_replica = "$&value"
let value = ref4_supply * 1e6
set stash_ref4 = "$&value"

* whole johnson cycle at 5 GHz, one tap transition after each of four fb edges, whose first times
* the search's trials
set stash_cycle = 0
set stash_fb = 0
if fb_edges gt 3.5
  meas tran fb1 when v(fb)=0.9 rise=1
  meas tran fb2 when v(fb)=0.9 rise=2
  meas tran fb3 when v(fb)=0.9 rise=3
  meas tran fb4 when v(fb)=0.9 rise=4
  let later = time[1,$&last]
  let above = v(tap_i) gt 0.9
  let toggle_i = abs(above[1,$&last] - above[0,$&prior]) gt 0.5
  let above = v(tap_q) gt 0.9
  let toggle_q = abs(above[1,$&last] - above[0,$&prior]) gt 0.5
  let bounds = vector(5)
  let bounds[0] = fb1
  let bounds[1] = fb2
  let bounds[2] = fb3
  let bounds[3] = fb4
  let bounds[4] = 1
  let counts_i = vector(4)
  let counts_q = vector(4)
  let k = 0
  while k lt 4
    let span = (later gt bounds[k]) * (later lt bounds[k + 1])
    let counts_i[k] = mean(toggle_i * span) * last
    let counts_q[k] = mean(toggle_q * span) * last
    let k = k + 1
  end
  let single = vecmax(abs(counts_i + counts_q - 1)) lt 0.5
  let turns = (abs(counts_i[0] - counts_q[1]) lt 0.5) * (abs(counts_i[2] - counts_i[0]) lt 0.5)
  let turns = turns * (abs(counts_q[3] - counts_q[1]) lt 0.5)
  let miss = abs((fb4 - fb1) * 5e9 - 96)
  let cycle = single * turns * (miss lt 0.5)
  set stash_cycle = "$&cycle"
  set stash_fb = "$&fb1"
end
if $stash_cycle eq 0
  echo "no whole johnson cycle at 5 GHz"
  set failed = 1
end

setplot const
let fb0 = $stash_fb
destroy all

* highest frequency divided by 32 and 128 on a 0.1 GHz grid from 5.0 to 8.0 GHz, 45% over the
* divider_range row's 5.5 GHz: the top is tried first, and only a chain that fails there is bisected,
* which takes five trials of 30 to 40 s each off a corner whose chain divides at 8.0 GHz. Such a
* chain prints 8.0 GHz, the top of the search, as the figure's lower bound.
* A trial runs two fb periods past the first edge after release. Each fb edge must be followed by
* exactly one tap transition, on the two taps in turn.
set searched = 0
if cycle_only lt 0.5
  set searched = 1
  let low = -1
  let high = 31
  let middle = 30
  while (high - low gt 1) * ($failed eq 0)
    let trial = 5e9 + middle * 0.1e9
    alterparam fin = $&trial
    reset

    * Near fmax at the slow corner the clk2 flops of retime take extra cycles, and release comes
    * up to a nanosecond late. The run is paused where the taps should be done, and goes on while
    * its fb edges are still on time.
    let check = fb0 - 32 / 5e9 + 96 / trial + 0.6n
    let tstop = check + 4n

    * The fb edges of a passing trial come 32 tank periods apart, within half a period, and the
    * third comes before tstop. The run is stopped as soon as the next edge is too late for that.
    let hopeless = tstop - 63.5 / trial
    stop when time > $&hopeless
    tran 1p $&tstop 0 4p
    set stash_early = 1
    set stash_going = 0
    while $stash_early
      delete all
      set stash_early = 0
      let size = length(time)
      let last = size - 1
      let prior = size - 2
      let now = time[last]
      let above = v(fb) gt 0.9
      let rising = (above[1,$&last] - above[0,$&prior]) gt 0.5
      let fb_edges = mean(rising) * last
      let deadline = hopeless
      if fb_edges gt 0.5
        let deadline = vecmax(time[1,$&last] * rising) + 32.5 / trial
      end
      if (fb_edges gt 2.5) + (now lt deadline)
        if now lt check
          let pause = check
          if (fb_edges lt 2.5) * (deadline lt check)
            let pause = deadline
          end
          set stash_early = 1
          stop when time > $&pause
          resume
        else
          set stash_going = 1
        end
      end
    end

    while $stash_going
      delete all
      set stash_going = 0
      let size = length(time)
      let last = size - 1
      let prior = size - 2
      let now = time[last]
      let above = v(fb) gt 0.9
      let rising = (above[1,$&last] - above[0,$&prior]) gt 0.5
      let fb_edges = mean(rising) * last
      let newest = vecmax(time[1,$&last] * rising)
      let late = (fb_edges lt 0.5) + (now gt newest + 32 / trial + 1n)
      if (late eq 0) * (now lt tstop - 1p)
        if fb_edges gt 2.5
          meas tran fb3 when v(fb)=0.9 rise=3
          let check = fb3 + 0.6n
        else
          let check = now + 1n
        end
        if now lt check
          set stash_going = 1
          stop when time > $&check
          resume
        end
      end
    end

    let size = length(time)
    let last = size - 1
    let prior = size - 2
    let above = v(fb) gt 0.9
    let fb_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
    set stash_good = 0
    if fb_edges gt 2.5
      meas tran fb1 when v(fb)=0.9 rise=1
      meas tran fb2 when v(fb)=0.9 rise=2
      meas tran fb3 when v(fb)=0.9 rise=3
      let miss = abs((fb2 - fb1) * trial - 32) + abs((fb3 - fb2) * trial - 32)
      let later = time[1,$&last]
      let above = v(tap_i) gt 0.9
      let toggle_i = abs(above[1,$&last] - above[0,$&prior]) gt 0.5
      let above = v(tap_q) gt 0.9
      let toggle_q = abs(above[1,$&last] - above[0,$&prior]) gt 0.5
      let span = (later gt fb1) * (later lt fb2)
      let count_i1 = mean(toggle_i * span) * last
      let count_q1 = mean(toggle_q * span) * last
      let span = (later gt fb2) * (later lt fb3)
      let count_i2 = mean(toggle_i * span) * last
      let count_q2 = mean(toggle_q * span) * last
      let span = later gt fb3
      let count_i3 = mean(toggle_i * span) * last
      let count_q3 = mean(toggle_q * span) * last
      let single = (abs(count_i1 + count_q1 - 1) lt 0.5) * (abs(count_i2 + count_q2 - 1) lt 0.5)
      let single = single * (abs(count_i3 + count_q3 - 1) lt 0.5)
      let turns = (abs(count_i1 - count_q2) lt 0.5) * (abs(count_i3 - count_i1) lt 0.5)
      let good = (miss lt 0.5) * single * turns
      set stash_good = "$&good"
    end
    let ghz = trial / 1e9
    echo "trial at $&ghz GHz: $stash_good"

    setplot const
    if $stash_good
      let low = middle
    else
      let high = middle
    end
    let middle = floor((low + high) / 2)
    destroy all
  end
  if low lt -0.5
    echo "the divider fails at 5 GHz"
    set failed = 1
  end
  let fmax = 5e9 + low * 0.1e9
end

set reference_run = 0
set reference_failed = 0
if cycle_only lt 0.5
  set reference_run = 1
  * reference divider with the chain quiet
  * The tank drive and en are both off here, since with en high and no drive div2_cml runs free
  * near 5 GHz.
  * ref_div4 has no reset and can make a stray edge as it leaves its operating point, so clk_ref4
  * is judged from its third rise on. The run lasts 130 ns, so that two whole periods follow the
  * third rise from any of the ring's four starting states. Only edges are counted, so the step is
  * capped at 100 ps, which moves the rises by about 10 ps against a 20 ps cap.
  alterparam swing = 0
  alterparam enable = 0
  reset
  tran 1p 130n 0 100p
  let half = mean(v(vdd)) / 2
  let size = length(time)
  let last = size - 1
  let prior = size - 2
  let later = time[1,$&last]
  let above = v(clk_ref4) gt half
  let ref4_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  let above = v(ref) gt half
  let ref_rising = (above[1,$&last] - above[0,$&prior]) gt 0.5
  set reference_failed = 0
  if ref4_edges gt 4.5
    meas tran ref4_1 when v(clk_ref4)=$&half rise=1
    meas tran ref4_2 when v(clk_ref4)=$&half rise=2
    let value = (ref4_2 - ref4_1) / 6.4n
    set stash_first_ratio = "$&value"
    let judged = floor(ref4_edges + 0.5) - 3
    let counts = vector(judged)
    let k = 0
    while k lt judged
      let rise = k + 3
      meas tran ref4_start when v(clk_ref4)=$&half rise=$&rise
      let rise = k + 4
      meas tran ref4_end when v(clk_ref4)=$&half rise=$&rise
      let span = (later gt ref4_start) * (later lt ref4_end)
      let counts[k] = floor(mean(ref_rising * span) * last + 0.5)
      let k = k + 1
    end
    let value = vecmin(counts)
    set stash_count_min = "$&value"
    let value = vecmax(counts)
    set stash_count_max = "$&value"
  else
    echo "clk_ref4 makes fewer than two whole periods after its third rise"
    set reference_failed = 1
  end
  setplot const
  destroy all
end

* figures
echo "divides_5ghz = $stash_cycle"
if ($failed eq 0) * $searched
  let fmax_ghz = fmax / 1e9
  echo "fmax_ghz = $&fmax_ghz"
end
if $failed eq 0
  echo "half_ma = $stash_half"
  echo "pick_ma = $stash_pick"
  echo "convert_ma = $stash_convert"
  echo "div16_ua = $stash_div16"
  echo "div4_ua = $stash_div4"
  echo "retime_ua = $stash_retime"
  echo "replica_ua = $stash_replica"
  echo "ref4_ua = $stash_ref4"
else
  echo "a measurement of the chain failed, no chain figures"
end
if $reference_run * ($reference_failed eq 0)
  echo "ref_div_count_min = $stash_count_min"
  echo "ref_div_count_max = $stash_count_max"
  echo "ref_div_first_ratio = $stash_first_ratio"
else
  if $reference_run
    echo "a measurement of ref_div4 failed, no reference divider figures"
  end
end
.endc

.end
