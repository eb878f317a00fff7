Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and the
plan. Each finding below was worked as a concrete case through the plan. The table keeps the failing
case, its severity, the fix that the design carries, and the test or run that covers it. Where the
covering test belongs to a part that is not built yet, the row says so, and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a beta-multiplier pump current, Icp x R moves about 1.4 times at ss_hot and 0.76 times
       at ff_cold. The first filter (20 kohm, 10 pF) then misses the 2 to 5 MHz bandwidth at ss_hot
       and the 2 dB peaking at ff_cold.
     - serious
     - The pump reference in ``bias`` forces vmid across a res_high_po of the filter's type, so
       Icp x R follows one sheet resistance. The filter is 15 kohm, 40 pF and 2.5 pF for 150 uA and
       200 MHz/V.
     - The V/R reference is in ``spice/bias.spice`` and ``spice/cp.spice``. The bandwidth and peaking
       rows come from the loop model fitted at each corner (model bench, CI run of 2026-12-22): 3.19 /
       2.83 / 2.97 MHz and 1.18 / 1.33 / 1.39 dB at tt / ss_hot / ff_cold. With the 0.63 to 1.72
       gain spread applied again on top of ss_hot and ff_cold the rows are missed (``bandwidth_gain_low``, ``bandwidth_gain_high``, ``peaking_gain_high``).
   * - R2
     - Four binary trials resolve 19.5 MHz and end one step from the crossing. A band 50 MHz low at
       vmid leaves vctrl at the pump's limit with no cal_fail, or halves Kvco.
     - serious
     - The chosen code and its neighbour are counted again over 128 cycles and the nearer is kept.
       Each band is at least three steps wide.
     - The tuning bench prints each band's reach from vmid. The logic bench case with a crossing
       inside the count ambiguity (crossing_below, crossing_above) and the cold start at each corner's
       parameters run in the logic bench; the model bench's cold start takes 17.2 to 17.8 us.
   * - R3
     - A window of plain gate delays spreads 2:1 over corners. At ff_cold a 30 ps static error, inside
       the 40 ps row, sets the sticky flag every cycle and lock is never asserted.
     - serious
     - The window delay is current-starved from ``nb_win`` of the bias block, aimed at 25 to 45 ps at
       every corner, and the static error is aimed at 12 ps.
     - The window bench prints max_ps and min_ps at every corner: 38.75 / 37.5 / 38.75 ps and
       37.5 / 35 / 38.75 ps at tt / ss_hot / ff_cold.
   * - R4
     - Retime and four TSPC stages take 0.9 to 1.4 ns at ss_hot from release to the first feedback
       edge, against the 800 ps wake row. One clk2 flop goes metastable about once in 1e5 wakes.
     - serious
     - ``tspc_div16`` is preset for its 15th edge, ``retime`` samples the release on the reference
       and then on two clk2 flops, the first on the falling edge, and ``ref_replica`` copies the
       /16's first-edge path into the detector's reference, so the first-edge error is centred over
       corners. The first clk2 flop has half a clk2 period (200 ps) to settle, against a whole one
       before.
     - The relock bench's first-edge range at 125 C: -189 to +189, -189 to +196 and -201 to +181 ps
       (was -195 to +183, -26 to +359 and -311 to +71). The wake bench runs the transistor loop from
       standby through wake at two restart phases in CI and at four with both /2 states by
       ``make wake_all`` (figures in the README).
   * - R5
     - Write synchronisation, enable, release, settling and 16 clean cycles add to 0.9 to 1.16 us.
       A tail switched off through its noise filter adds 0.5 to 1.6 us more.
     - serious
     - Lock is qualified on 8 clean cycles after a wake (4 let an error that crosses the window on
       its way to the slow pole's excursion raise the flag early), and the tail is switched in
       series so its filter stays charged.
     - The series tail switch is in ``spice/vco_core.spice``. The relock row is timed by the relock
       bench at 125 C: 2.12 / no value / 2.28 us with the oscillator still 0.6 to 0.8% off after wake
       (then; the relock figures now are in F10's row and the README's results table).
   * - R6
     - A coverage of 4.70 to 5.30 GHz at tt allows 3% of process shift, but the MIM corner alone is
       near 11.5%. The top band at ss_hot and the bottom band at ff_cold then miss 5.1 and 4.9 GHz.
     - serious
     - The tt coverage is 4.60 to 5.45 GHz with a step near 47 MHz and bands three steps wide.
     - band_low and band_high from the tuning bench at every corner. The tt band ends are 4.695 and
       5.461 GHz, 205 MHz and 361 MHz beyond the rows, and the least margins are 115 MHz at ff_cold
       for band_low and 303 MHz at ss_hot for band_high.
   * - R7
     - About 350 BSIM4 devices for 250,000 steps take 10 to 20 minutes a corner, and repeated
       characterisation put CI at 3 to 6 core-hours.
     - serious
     - Each command bench measures only what it uses, every sweep is one ngspice session, and the
       loop is timed at tt first.
     - The loop bench prints its own CPU time (loop_cpu_s), and every bench has its minutes set.
       The first tt loop took 1365 to 1562 s in three runs and the first sign-off run 47 minutes
       on 8 cores. With the drawn block's extraction, the tracking path and the loop's runs at
       reltol=1e-4, the loop took 39 to 44 core-minutes a corner and ``.ci/run`` 62 minutes on 8
       cores and 325 core-minutes (CI run of 2026-12-23 on 6c302e0). With the loop bench in two
       runs and the merged extraction, ``.ci/run`` took 26.6 minutes and 170.5 core-minutes, the
       loop bench 39.7 for three corners and the noise bench 6.0 at tt (clean-clone CI run of
       2026-12-23 on 9caa0c9; F4, F11, ``ci:cpu:benches``).
   * - m1
     - The logic samples the /128 tap on clk_ref4 while the tap changes.
     - minor
     - ``ref_div4`` runs on the falling reference edge, 3.2 ns from any tap edge.
     - In the netlist. The logic samples the tap on the falling clk_ref4 edge; the logic bench's
       cold start cases lock at every corner's parameters.
   * - m2
     - The calibration switch leaks the held voltage with up to 0.36 V across it.
     - minor
     - In standby the pump's buffer drives vctrl, so the switch draws nothing from C1.
     - The standby bench of the pump and filter at every corner.
   * - m3
     - Kit flip-flops give a reset pulse of 0.28 to 0.55 ns, and each 1% of pump mismatch then costs
       2.8 to 5.5 ps of static error.
     - minor
     - The budget allows 200 to 550 ps of reset pulse, and up and down currents match within 2%.
     - The pump bench prints the reset pulse beside the static error, with 20 mismatch samples.
       With the detector of own flip-flops (F2) the pulse is 149 to 250 ps and the static error
       -6.77 to +14.63 ps over 60 samples (CI run of 2026-12-22).
   * - m4
     - The varactor wells leak 0.9 to 2.8 nA at 125 C, against 2.2 nA for a 20 mV droop, and the
       pfet model leaves the well diode out.
     - minor
     - C1 alone sits behind the hold switch, the buffer drives vctrl in standby, and
       ``vco_varactor`` models its well junction with a kit diode.
     - The standby bench (0.104 to 0.157 mV after 100 us at 125 C), and the relock bench's droop
       and park offset, which its model uses.
   * - m5
     - Trap integration at 50 steps a cycle runs the tank 0.13% slow, so curves taken at a finer step
       put the lock point 44 mV away.
     - minor
     - The tuning sweep runs at the loop's step and method (trap, 4 ps).
     - The loop bench presets its band and vctrl from its own tuning runs at that step. The model
       takes its parameters from runs at the same step, and agrees within 9.4 to 17.7% (loop bench).

Review of the architecture, second part
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band search counts the /128 tap while retime still holds the /16 in its preset, so every
       trial reads a stopped tap. Sampled on clk_ref4, a stopped tap looks exactly like 5.0 GHz, all
       four decisions go one way and the search ends at code 0 or 15 without cal_fail. An oscillator
       that fails to start is missed the same way.
     - serious
     - The sequencer must release the divider for the search with the pump off (cp_en low, cal
       high), hold it again, and release it once more to align. The tap is sampled on falling
       clk_ref4 edges, and cal_fail is set when it does not toggle. The analog side allows this
       already: retime releases the /16 whatever the pump does.
     - ``rtl/pll_seq.sv`` and ``rtl/band_search.sv`` carry the rule. The logic bench's cases
       oscillator_dead, bands_above_target and bands_below_target end in FAIL with cal_fail (logic
       bench, 12 cases, 0 failures).
   * - S2
     - In standby the pump's buffer must drive vctrl to the held C1 voltage, but a pump with one
       enable either switches the buffer off, or leaves it sensing the vctrl node that it drives,
       where a few millivolts of offset grow without bound. The hold switch then leaks with a
       voltage across it.
     - serious
     - ``cp`` has a c1 sense input selected by park, and its buffer stays on whatever cp_en does.
       The filter's park switch connects the buffer to vctrl. The logic must drive park.
     - The standby bench: bias, pump and filter with the varactor wells, 100 us of standby at
       125 C with the real buffer, printing the C1 droop and the vctrl offset.
   * - S3
     - The band is chosen at one temperature and supply and never searched again. Cooling from 125 C
       to -40 C and dropping the supply from 1.89 V to 1.71 V moves the tank by more than the
       vctrl window can follow, so lock is lost.
     - serious
     - Open. Simulation shows the drift is about 1.9 MHz/K and 0.28 GHz/V at tt, about nine band
       steps between the two extremes, mostly from the cross-coupled pairs' capacitance. A re-size
       can't cover it. The likely fixes are a band step by the logic when vctrl nears a window edge,
       or a temperature-tracking varactor bias.
     - The tuning bench's drift_margin_mv at every corner (band chosen at one extreme, vctrl for
       5.0 GHz found at the other). The row is open in ``signoff/pending``.

Review of the first loop
------------------------

The second review read the landed first loop and its CI run. Figures in the last column come from
the sign-off run of ``.ci/run`` on a clean clone with an empty HOME (2026-12-22, eight cores), on the schematic,
given as tt / ss_hot / ff_cold, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A band chosen at 125 C and 1.89 V is about nine codes from the band needed at -40 C and
       1.71 V, while vctrl reaches about two codes either side of vmid. A PHY that calibrates once
       and then warms up loses lock with no cal_fail.
     - serious
     - The drift was measured by source in the tuning bench. The cross-coupled pairs were the
       largest share, so the PMOS pair became standard-vt pfet_01v8 at 0.15 um, which gives the
       lvt pair's conductance at 0.7 of its capacitance: the drift fell from 336 / 355 / 276 MHz to
       137 / 144 / 118 MHz (tuning bench, schematic, ``doc/failures.rst``). The rest is taken by the
       tracking path (``spice/track.spice`` and 11 tracking varactors a side in ``vco_tune``), whose
       integrator holds vctrl at vmid.
     - drift_margin, the vtrack margin to its window at the other extreme with vctrl at vmid:
       203 / 149 / 241 mV. ramp_error, the model through a 165 K ramp in 1 ms from each extreme:
       1.84 / 2.96 / 1.61 ps. The loop holds the whole 165 K after one calibration. Tuning bench,
       extracted block, ``signoff sim`` runs of 2026-12-22.
   * - F2
     - The kit flip-flops of the detector differ in clock-to-output by up to 31 ps, so the static
       error spread -44 to +51 ps over 60 samples, and the tt loop settled 4 ps inside its 37.5 ps
       window, where lock is never flagged.
     - serious
     - ``pfd`` is two dynamic flip-flops of its own, with devices sized for matching and matched
       drivers into the pump, and a reset pulse of 150 to 250 ps. The pump's up and down lines
       carry equal wire loads.
     - The pump bench, 20 mismatch samples a corner: static error -5.06 to +9.57 / -3.73 to +14.63 / -6.77 to +4.50 ps (the 12 ps aim is missed at ss_hot, the goal on ``static_phase_error``), reset pulse 190.6 / 249.8 / 149.2 ps
       (row reset_pulse, at most 300 ps). The loop bench's window_sets after a clear: 0 / 0 / 0
       (row window_sets).
   * - F3
     - The open-loop preset put vctrl 38 mV from the loop's own lock point, so the tt error still
       drifted 5 ps per 100 ns after 0.9 us, and part of the settled -33.6 ps was that tail.
     - serious
     - The preset takes the band from the tuning sweep, then one run of the oscillator with its
       loads and the real filter, as long as the loop run, and moves vctrl by the band's local
       slope to 5.0 GHz over the window where the loop is judged. A short run finds the first
       feedback edge's error after release, and the loop run shifts the reference by it, so that
       the loop starts from its 100 ps step alone.
     - The loop bench prints vctrl_final less the preset (preset_error_mv): 0.0 / -2.2 / -3.4 mV; and its
       drift over the last 100 ns: +0.68 / -1.42 / +1.19 ps (row loop_drift, within 3 ps).
   * - F4
     - On a clean clone with an empty HOME the first loop's CI took 85 minutes and 337
       core-minutes and ended SIGNOFF FAIL: the divider, loop and wake benches passed their
       limits, as up to 20 ngspice processes shared 8 cores.
     - serious
     - One ngspice at a time inside every command bench (the wake phases and the preset runs one
       after another), the divider bench cut to one restart run and three short ones, the pump
       bench to three short runs a sample, the KLU solver in the whole-loop decks, and each
       bench's minutes at least three times its measured CPU.
     - ``time bash .ci/run`` on a clean clone (2026-12-23, 9caa0c9): 26.6 min of wall time on
       eight cores and 170.5 core-minutes (user plus system), SIGNOFF OPEN with every failure on
       the pending list, against 62 min and 325 core-minutes on 6c302e0 before the loop bench's
       two runs and the merged extraction; 174.0 core-minutes on de1c045. The loop, window, wake,
       relock and faults shares are over the plan's budgets (``ci:cpu:benches``). The README gives
       each bench's share.
   * - F5
     - After standby the oscillator comes back 1 to 2% off, so the loop meets up to 50 MHz of
       error at release and the wake error grows over ten cycles.
     - serious
     - The tail current runs on through standby into a dummy follower, so the tail device stays in
       saturation with its drain near its running level, the tail gate filter is mostly capacitor
       (18 pF, 3.6 kohm) against the tail's cgd, and a stiff keeper holds the tank's common mode.
       The oscillator wake bench measures the error at release and at 300 ns against the running
       frequency, and the relock bench's model takes its measured error.
     - osc_wake (project row, at most 200 ppm at release): see the README's results table. The
       first pair met it at -20 / -0.7 / -34 ppm; with the standard-vt PMOS pair the keeper's
       levels are set again. At ss_hot the first runs of the drawn block failed the bench's own
       settling check, from the solver's charge error on the held vtrack and tail gate; in gear at
       reltol=1e-4 the bench gave +44.0 / +23.4 / +27.6 ppm at release (``signoff sim`` osc_wake,
       2026-12-22, ss_hot with a 450 ns run; ``doc/failures.rst``). The same charge error still
       made a 20 ppm fall every 100 ns at ff and 125 C, and the decks now run trap at reltol=3e-5,
       which gave 8.56 / 1.51 / 9.40 ppm (``signoff sim`` osc_wake on e192932, 2026-12-24).
   * - F6
     - The ff_cold preset run given ``.ic`` 0.8806 V on vctrl and C1 came out of its operating
       point at 0.364 V, the bench used it, and the loop settled at +172 ps.
     - serious
     - Every run that starts from an ``.ic`` reads its first time point and fails when a node is
       more than 5 mV off (``bench/measure.py``, ``check_start``). The cause is ``ref_div4``, a TSPC
       Johnson ring whose dynamic nodes have no DC path at -40 C: Newton, gmin and source stepping
       fail, and ngspice falls back on a transient operating point that drops the ``.ic``. The
       whole-loop decks carry ``gmin=1e-10``, with which gmin stepping converges. A DC path in
       ``ref_div4`` itself is not built (datasheet, Limitations).
     - lock_corners at ff_cold: -15.21 ps settled, 4.29 ps spread, with vctrl_final 3.4 mV from the preset; the wake row at ff_cold: 343.7 ps; ``tests/test_measure.py``
       for the start check.
   * - F7
     - The pending list read 26 mV peak to peak of vctrl ripple as the reference spur, from a
       plot that samples every 200 ps; most of it is the tank's second harmonic.
     - minor
     - The model bench takes the 156.25 MHz component of vctrl from a detector and pump run at
       lock, times the oscillator's gain.
     - The model bench's spur_dbc: -92.1 / -98.1 / -86.6 dBc (row reference_spur, under -40 dBc).
   * - F8
     - The command benches lived in ``model/``, where the loop model goes.
     - minor
     - The command benches and their measurement and ngspice code are in ``bench/`` beside the
       decks, run as ``python3 -m bench.NAME``; ``model/`` holds the loop model alone.
     - ``signoff/miyarc.toml`` runs every command bench from ``bench/``; ``tests/test_model.py``
       imports ``model/`` alone.
   * - F9
     - A tracking varactor set for the whole 355 MHz drift adds about 0.5 pF a side, so band_high
       fails and gm_ratio falls near 2.5 at ss_hot.
     - serious
     - The set is sized from the drift left after F1's cut: 11 devices a side, 724 / 577 / 746 MHz/V
       against the loop set's 198 / 157 / 204 MHz/V, reaching 1.39 to 1.46 times the remaining
       drift from vmid (sizes from 2 to 12 a side tried, ``doc/failures.rst``). The coil went to
       0.934 nH to keep the bands with the set and the drawn block's wiring in the tank.
     - band_high 5.254 / 5.344 / 5.162 GHz and band_low 4.687 / 4.727 / 4.668 GHz (tuning bench,
       extracted block); startup_margin 3.17 at ss_hot (core bench); track_unity 0.0067 / 0.0066 /
       0.0064 of the filter zero (model bench). ``signoff sim`` runs of 2026-12-22.
   * - F10
     - With the loop's slow pole at 517 ns a first-edge error undershoots and fades slowly, so the
       lock flag can rise, fall and rise again; four restart phases 50 ps apart did not span the
       clk2 period.
     - serious
     - The relock bench runs the model from the wake write over the whole clk2 period and both /2
       states, with the static error and the frequency error at release either way, and fails a
       case whose flag falls after rising. Lock after a wake is qualified on 8 clean cycles, the
       lock window's line has a core of its own with an n-diffusion resistor, and a replica of the
       /16's first-edge path in the detector's reference centres the first-edge error at every
       corner (``ref_replica``, with the first synchroniser of ``retime`` on the falling clk2 edge).
       ``make wake_all`` runs the transistor loop at all four restart phases with both /2 states.
     - relock at 125 C: 0.947 / 0.845 / 1.101 us with no case whose flag falls after rising, from
       the oscillator's measured +48.0 / +24.1 / +52.9 ppm after wake; at the 200 ppm budget the
       model gives 1.075 / 0.947 / 1.178 us, with one case of 64 at tt and at ff_cold whose flag
       falls after rising (relock bench, ``signoff sim`` runs of 2026-12-22, extracted block;
       ff_cold is open, ``relock``). The wake row on transistors: 140.2 ps at tt (wake bench,
       ``signoff sim``, 2026-12-22, extracted block).
   * - F11
     - From a 38 mV preset the tt loop needed about 1.2 us after release, 32 to 37 core-minutes
       against a budget of 16.
     - serious
     - A preset within 5 mV, a 100 ps step, 0.52 us after the step, and the KLU solver.
     - The loop bench's preset_cpu_s and loop_cpu_s on the schematic blocks were 161 + 631 /
       156 + 573 / 173 + 635 s, inside its budget of 16 core-minutes a corner. With the drawn
       block's extraction and the loop's runs at reltol=1e-4 they are 803 + 1577 / 767 + 1562 /
       865 + 1742 s, and 60 / 69 / 70 s for the model (CI run of 2026-12-23 on 6c302e0), over the
       budget. In two runs the bench takes 222 + 255 + 271 + 34 / 206 + 263 + 232 + 48 /
       243 + 297 + 252 + 43 s for preset, ten cycles, settling run and model (CI run of 2026-12-23
       on 9caa0c9; 141 + 158 + 191 + 33 s at tt in a ``signoff sim`` run beside two others), and ``make loop_full`` keeps the whole loop at 23 to 26 core-minutes a
       corner.
   * - F12
     - The plan's CPU table summed to 217 core-minutes against 180, and 270 to 285 at the
       measured step cost.
     - serious
     - Budgets from measured CPU, two restart phases in CI and all four by make, and a model bench
       that measures only what its rows need.
     - As m2: the README's table of core-minutes per bench beside the plan's budgets, from the CI
       run on 9caa0c9.
   * - F13
     - A pump error of +10 ps, a loop error of +25 ps and a 7.4 ps spread peak at 28.7 ps, inside
       every stated rule, yet a 25 ps window would set and lock never qualify.
     - serious
     - The lock window is raced at four times its former current for 35 to 45 ps at every corner,
       with a floor of 35 ps, and the settled error's magnitude plus half its spread plus 5 ps
       stays under it.
     - The window bench's min_ps and max_ps: 37.5 and 38.75 / 41.25 and 41.25 / 38.75 and 37.5 ps (max and min). At 125 C the relock bench reads 33.75 ps at tt and 28.75 ps at ff, under the floor (rows window_floor and window_ceiling, judged at -40, 27 and 125 C). The
       loop bench's window_need_ps: 22.16 / 21.16 / 22.35 ps (row settle_margin, at most 35 ps).
   * - F14
     - The pump bench's charge slope read 242 to 282 uA where the pump is designed for 150 uA, a
       factor of 1.8 in loop gain.
     - serious
     - The slope was an artefact: each offset of that bench was a separate open-loop run, and
       vctrl walked apart between them while the pump's replica loop followed slowly. With the
       replica settled and the output held near lock the pump gives its designed current, and the
       model takes the settled up and down currents from the model bench at its corner.
     - The model bench's pump currents: 146.9 / 116.2 / 183.6 uA up and 147.2 / 116.5 / 184.0 uA down, where the pump bench's slope still reads 246 / 195 / 259 uA. The loop bench's model_error_pct, with the model
       fitted from its own runs: 10.51 / 17.68 / 9.42% (row model_agreement, under 20%).

Review against every allowed condition
--------------------------------------

The third review read the whole built specification against every supply, temperature and wafer
that the specification allows. Rows marked open stand in ``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - vtrack's held 60 pF lost 1.33 / 1.18 / 1.50 mV in 100 us at 125 C through the tracking wells,
       144 to 218 ppm at the tracking gain, on top of the oscillator's own error after wake. The
       relock model held vtrack exact, and the plan allowed 2 mV against a 200 ppm wake budget.
     - serious
     - The capacitor is split, 10 pF on the tracking wells and 50 pF held, joined by a 28 um nfet
       and a 40 um pfet with their bodies on vtrack, and a follower of the held node drives the
       wells in standby once the oscillator has stopped, letting go about 3 ns after the switch
       closes at a wake. An earlier split through 1 kohm moved the tuning bench's bands by about
       0.5% against the whole loop, from the tank's start-up charge on a 5 pF vtrack. The
       oscillator wake decks run trap at reltol=3e-5, since at looser tolerances the solver's
       charge error on the floating vtrack made a 20 ppm fall every 100 ns at ff and 125 C
       (``doc/failures.rst``). The relock model carries vtrack's droop, and the relock bench
       prints the wake error by source.
     - track_droop, at most 0.25 mV: 0.0875 / 0.1295 / 0.124 mV (track bench at 125 C). The relock
       bench's c1_droop_ppm, vtrack_droop_ppm and release_error_ppm (row wake_error, at most
       200 ppm): 45.56 / 49.49 / 54.61 ppm, of which vtrack's droop gives 11.00 / 17.80 /
       14.11 ppm (clean-clone CI run on 0f927d7, schematic with the extracted tuning block).
   * - G2
     - A band folds inside the pump's window at ss_hot: the least slope over 0.40 to 1.30 V was
       -37.9 MHz/V there and -47.2 MHz/V at ff, 125 C, 1.71 V. Past the fold the loop's feedback
       changes sign and vctrl latches at the rail.
     - serious
     - Not built yet: a curve that rises over the whole window, a band search on each band's
       reach either way, and a model on each band's measured curve.
     - Not built yet: a least-slope row of 50 MHz/V at every corner and crossing, and a cold-start
       model case at the edge of a band's reach.
   * - G3
     - Eight mismatch samples at ss, 1.71 V, -40 C gave max_ps of 45 to 52.5 ps, five of them over
       the specification's 50 ps.
     - serious
     - Not built yet: race paths of the project's own matched devices and a delay referred to a
       quantity that holds over process and temperature.
     - lock_window with 20 samples at every corner (open, ``lock_window``; window bench).
   * - G4
     - retime's reference-to-clk2 handoff used dynamic flops, so a wake sample in the aperture left
       an intermediate level and moved the release by a clk2 period or more.
     - serious
     - Every flop in ``retime`` is a static master-slave flop whose latches regenerate, and the
       capture clock is the picked phase, whose edge follows the data by a fixed gap.
     - The pick bench's release_gap: 113.6 / 183.3 / 62.2 ps (at least 20 ps), with no capture on a
       later edge (``signoff sim`` pick on e3b4102, schematic). No resolution time constant has
       been measured, and the retime bench of this finding is not built.
   * - G5
     - The divider and output benches drove 1.0 V of common mode while the tank sits at 0.73 V at
       ss, -40 C, so the divider's range there may be optimistic.
     - serious
     - Not built yet: both benches driven from the core's measured common mode and swing, with CML
       stages that hold their swing over that range.
     - Not built yet: divider_range and output_swing at every corner and crossing.
   * - G6
     - The hold switch in series with C1 measured 1.84 kohm at tt and 2.49 kohm at ss_hot with vctrl
       at 0.9 V, an eighth of R, so the zero and gain moved with the lock point.
     - serious
     - A low-Vt switch (24 um nfet, 120 um pfet) with full-size dummies for its charge on C1, its
       gate driven by two local inverters.
     - The filter bench's rows filter_switch (at most 2% of R) and filter_r_window (R's spread over
       0.40 to 1.30 V, at most 2%): 0.498 / 0.606 / 0.384% and 0.210 / 0.216 / 0.159% (``signoff
       sim`` filter on bf95cab, schematic). The standby bench's droop rose to 0.945 / 0.812 / 1.077
       mV, inside C1's 100 ppm.
   * - G7
     - The filter was fitted with vctrl floating, which leakage takes to 0.05 V at 125 C, so R at
       ss_hot was fitted 13% low and C2 11% high.
     - serious
     - The fit holds vctrl at the lock point through 10 Mohm, subtracts that resistor's admittance,
       and fails if vctrl sits more than 10 mV away.
     - The model bench's R at the lock point: 19.20 kohm at ss_hot against 16.98 kohm before
       (``signoff sim`` model on 8b523c1, the former hold switch), with bandwidth and peaking from
       the same runs.
   * - G8
     - The model's start table carried the settling run's own vctrl push, its gain was taken at the
       preset rather than over the loop's 35 mV swing, and the pump's charge per error over the
       first 90 ns was about 165 uA against the model's 116 uA.
     - serious
     - The oscillator's gain is the tuning curve's chord over each run's own swing, and the pump's
       charge per cycle carries a term in the dummy node's excess over vctrl, fitted from a pump
       run that holds 20 ps for ten cycles either way. The start table keeps vctrl's push, because
       the whole transistor loop sees it too; without it the comparison with the whole loop read
       18.66% at tt.
     - model_agreement, the worse of the settling run and the ten cycles: 2.78 / 2.24 / 4.50%
       (loop bench, clean-clone CI run of 2026-12-24 on 0f927d7), and 3.11 / 3.24 / 3.43% against
       the whole transistor loop (``make loop_full`` on b18e4ff).
   * - G9
     - The gain-spread rows applied 0.63 and 1.72 on top of each corner's own gain, so no filter
       can meet them.
     - serious
     - Not built yet: the rows at 0.63 and 1.72 times tt's measured gain with each corner's own
       filter, and a row that each corner's gain lies inside that spread.
     - Open: ``bandwidth_gain_low``, ``bandwidth_gain_high`` and ``peaking_gain_high``.
   * - G10
     - At ss, -40 C the core's gm ratio is 1.85, at ff, 125 C, 1.71 V the tail has -118 mV of
       headroom, and at ss, -40 C with low passives the divider gives no count.
     - serious
     - Not built yet: a tail current held over temperature or an amplitude loop.
     - The crossings configuration (``crossings/miyarc_crossings.toml`` by hand, open rows in
       ``signoff/pending``, ``doc/crossings.rst``); not yet in CI.
   * - G11
     - The /4 tap loaded the /16's output, so the settled error repeated every four reference
       cycles by about 2.5 ps either way.
     - minor
     - The /4 tap's flops are clocked through two inverters, and fb sees only the first.
     - The loop bench's four_cycle_ps: 0.07 / 0.32 / 0.04 ps, and the settled spread fell from 6.67
       / 8.34 / 7.28 ps to 1.06 / 1.90 / 1.71 ps (``signoff sim`` loop on 8b523c1).
   * - G12
     - The CML /2 carried a 28 kohm start-up resistor beside one load, a systematic offset in
       silicon.
     - minor
     - Not built yet: a symmetric netlist, with the divider bench started by a kick.
     - Not built yet: the divider bench from a kicked start.
   * - G13
     - On the bias block's line the chain gave no fb edge at ss, 1.71 V, -40 C.
     - serious
     - Low-vt converter stages, which switch on the CML swing there.
     - Row divide_cold, divider bench at ss_hot and -40 C.

Review of the quadrature release
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A picked phase 0 to 100 ps after the reference edge can land in retime's release data as
       it switches, one clock-to-output delay after that edge, so the /16 starts 400 ps early or
       the flop goes metastable.
     - serious
     - The samplers are clocked by a copy of retime's sample flop at its load, and the decoder
       selects the phase before the next rising one, because the selector and the converter add 145
       to 222 ps between a phase and clk2.
     - release_gap as in G4, and first_edge_low and first_edge_high: -37.7 to +64.0 / -22.4 to
       +55.8 / -47.7 to +28.3 ps (within 65 ps; pick bench, CI runs on 6f6cdc7 and 0f927d7). ``make
       pick_all`` on 8312584, with both /2 states and each sampler bisected into its aperture, gives
       -39.1 to +64.0 / -31.2 to +70.8 / -54.6 to +49.2 ps with no pick more than one phase off; the
       +70.8 ps at ss_hot, between the CI sweep's points, stands open (``pick_all:first_edge``,
       ``doc/pick.rst``).
   * - H2
     - pfd_en from the undelayed reference can open the detector before the replica-delayed
       reference edge arrives, about 6.4 ns of up pulse, 24 mV on C1.
     - serious
     - pfd_en comes from a flop clocked by the delayed reference.
     - The pick bench's widest first pulses, up and down: 248.0 and 216.7 / 292.5 and 255.1 / 174.0
       and 192.6 ps (pick bench, CI runs on 6f6cdc7 and 0f927d7).
   * - H3
     - The 20 mV hold-droop row allowed about 800 ppm, four times the wake budget of 200 ppm for
       three terms.
     - serious
     - hold_droop is C1's droop over 100 us at 125 C times the corner's own Kvco, at most 100 ppm,
       printed by the relock bench.
     - hold_droop: 31.34 / 29.76 / 29.77 ppm, at most 100 ppm (relock bench, CI run on 0f927d7).
   * - H4
     - A pick bench with both /2 states at 16 steps would take about 10 core-minutes a corner, and
       the crossings were missing from the CPU table.
     - serious
     - One /2 state in CI, both states and the aperture points by ``make pick_all``.
     - The pick bench took 8.7 core-minutes at three corners in the CI run on 0f927d7, with its
       points altered in one session at a 7 ps step. CI's shares are in the README.
   * - H5
     - phase_pick's 1.1 mW was missing from the power sum.
     - minor
     - Counted in the power budget.
     - phase_pick draws 0.494 / 0.457 / 0.505 mA in the pick bench; the loop bench's power at tt is 21.09 mW
       against 36 mW (CI run on 0f927d7).
   * - H6
     - The whole transistor loop took 76 core-minutes at tt on one machine, so no cut of the
       extraction fits it into CI.
     - serious
     - The loop bench in two runs in CI, the whole loop by ``make loop_full``.
     - The loop bench at every corner (lock_corners 0.29 / 2.58 / 2.25 ps, drift -0.65 / -0.38 /
       -1.28 ps; CI run on 0f927d7, schematic blocks with the merged extraction), and ``make
       loop_full`` (settled error 2.71 / 9.88 / 2.58 ps, model error 3.11 / 3.24 / 3.43%, 33.5 to
       34.9 core-minutes a corner, on b18e4ff). CI took 171.0 core-minutes on two cores (clean-clone
       run on 0f927d7) and 220.5 on eight (clean-clone run on b1a7f45), against 180
       (``ci:cpu:benches``, ``doc/failures.rst``, CI time).

Review of the quadrature release as landed
------------------------------------------

The fifth review read the landed quadrature release, its benches and its open items, and tried the
project as a new user would. The findings on the first-edge drive, the model's fits, the lock
window, the tracking park and the oscillator's noise (J1, J4, J7, J11 and J12) have no fix in the
design yet and are not in this table; J6 is in it with both rows judged over samples and both
still open, and J8 with its margin printed, not yet designed for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J2
     - The divider deck took ref_div_ratio from the first two rises of clk_ref4 after t = 0, where
       ref_div4's ring, which has no reset, makes a stray rise while it settles. At ss, 1.71 V,
       -40 C it read 1.0054 and the divider was listed as dividing by one, while a real miscount
       after those rises would pass.
     - serious
     - The deck runs ref_div4 for 130 ns with the chain's drive and enable off and counts the
       reference's rises in every clk_ref4 period from the third rise on.
     - Rows ref_div_count and ref_div_count_max, exactly 4: both 4 at tt, ss_hot and ff_cold (clean-clone CI run on 3c2b4a1, 2026-12-24, schematic). At the four crossings the count
       is 4 in every judged period, and the first interval is 2.009 reference periods at ss_cold and
       ss_cold_rc_low and 4.001 at ff_hot and ff_hot_rc_high (``signoff sim`` divider with
       ``crossings/miyarc_crossings.toml``, 2026-12-24, schematic, ``doc/crossings.rst``).
       ``tests/test_divider_deck.py`` runs the deck's count on a stray first rise and on an extra
       rise.
   * - J3
     - ``rtl/pll_seq.sv`` keeps hold and park high through WAKE and drops them with div_release,
       while the relock model and the wake bench dropped them at the oscillator's enable; the
       model also cleared the flag for one period of each cycle where the logic clears two, and
       locked 2.5 reference periods before the logic would. The park buffer's offset was in no
       term of the wake error.
     - serious
     - The relock model runs the logic's sequence from constants that name its states
       (``model.relock.sequence()``), and the wake bench drops hold, park and track_hold at its
       release. The standby bench ends its standby on that sequence and prints the step on C2 as
       hold closes (park_step, 20 mismatch samples); the relock model puts each corner's largest
       step on C2 at the hold edge, either way, and its lasting share C2 / (C1 + C2) enters
       wake_error as the park term.
     - ``tests/test_wake_sequence.py`` runs ``tb/wake_tb.sv`` in Icarus and holds the model's
       control edges, clear pulse and lock rise to the logic's;
       ``tests/test_pll_bench.py`` holds the wake deck's controls to the same sequence. Relock on
       it is 0.6144 us at tt, ss_hot and ff_cold with no flag falling after rising, and
       wake_error 71.53 / 72.20 / 81.75 ppm with the park step read at a held short step
       (clean-clone CI run of 2026-12-25 on f21fe18, schematic with the extracted tuning block).
   * - J5
     - On a fresh clone ``make loop`` stopped at the missing merged extraction within 3 s, ``make
       gds`` removed the layout before it found that the kit was missing, ``.ci/install`` took an
       empty PDK_ROOT, and ``make CORNER=nokit loop_full`` started a full run at every corner.
     - serious
     - Every bench target depends on the merged extraction, remade when missing or older than its
       sources. ``.ci/kit`` checks the kit before anything is removed or installed. The Makefile
       reads the corners from the locked limits and stops on any other CORNER before a target
       starts. ``make filter`` runs the filter bench. The loop bench logs each ngspice run as it
       starts and ends, and ``make loop`` prints where.
     - ``tests/test_make.py`` (every target under an unconfigured corner, the extraction before
       every bench and its remake after each source, the kit refused by ``make gds`` with the
       layout kept and by ``.ci/install``). ``make loop`` on a fresh clone of 018f935 with an empty
       HOME drew and extracted the block and ran the loop bench at tt in 15 min 8 s on one core,
       with a log line as each ngspice run started and ended.
   * - J6
     - park_offset and track_droop were judged at nominal only, and a few millivolts of random
       offset would fail them.
     - minor
     - park_offset is judged over 20 mismatch samples. It misses at ff_cold (+5.65 to +12.59 mV
       against 10 mV, mostly the follower's systematic offset at a low input) and stands on
       signoff/pending with one recorded attempt (``doc/failures.rst``, Park buffer's offset over
       mismatch). track_droop over 20 samples reaches 0.772 / 1.045 / 1.010 mV against 0.25 mV and
       stands on signoff/pending with no attempt yet; the relock bench's vtrack term is still the
       nominal droop.
     - park_offset's, park_step's and track_droop's rows with ``samples = 20`` and every sign-off
       corner named: without the corners ``signoff run`` samples a row at tt alone, where
       park_offset passed, so CI had not judged ff_cold. The clean-clone CI run of 2026-12-25 on
       f21fe18 judged them at every corner with the figures above.
   * - J8
     - The release rises 120 / 154 / 201 ps after the clk2 edge that captures it, while clk2
       stays high 182 to 201 ps, so at ss_hot the /16's held stage, which evaluates while clk2 is
       high, is released around clk2's fall; the pick bench printed no such margin.
     - minor
     - The pick bench prints, over its points, how long before clk2's fall after the capture
       edge the release rises (release_before_fall_min_ps and _max_ps, negative after the fall)
       and clk2's shortest high time (``bench/pick.py``, release_margin). Read again from the pick
       bench's run folders of the CI run on f21fe18: +33.3 to +44.1 / -19.1 to -0.6 / +74.1 to
       +80.9 ps, high at least 187.5 / 181.8 / 194.4 ps. The release sits in the fall's aperture
       at ss_hot and on either side of it over corners; no row judges it yet, and moving it
       clear of the fall at every corner is a design step still open.
     - ``tests/test_pick.py`` (the margin before and after a fall, and refused inputs); the pick
       bench in CI prints it at every corner.
   * - J9
     - A number cut at the end of a results file or of ngspice's output was read as another
       number (``3.0e-0`` as 3.0, a Q of 3141.5 from a cut susceptance), and the model stepped
       without end at a reference of 1 Hz.
     - minor
     - Every results file and ngspice output must end in a newline, the tune and fit parsers
       refuse a line that does not read in full, an ngspice error names the line that ngspice
       printed, and the model refuses a reference far from the bands, a latency of a period or
       more, a wake error that is not finite and, before a run that must lock, bands that can't
       reach N f_ref.
     - ``tests/test_refusals.py``, with the project's own files cut in their last number and the
       made-up corner nokit.
   * - J10
     - The README's release-check paragraph listed rows as failing that its table showed met,
       three of five plots came from before the quadrature release and the parked wells, and the
       results stood below the port and register tables.
     - minor
     - The README opens with the design, its block diagram and the results, then ports and
       registers. The release-check paragraph gives the last check's commit and says which of its
       failing rows have been met since. Every plot carries a footer with the run, commit and day
       that made it (``bench/plots.py``), and the README and datasheet name them.
     - ``tests/test_readme.py`` (heading order, and a run and commit named for every plot in the
       README and the datasheet). The tuning, phase noise and settling plots were made again by
       ``make tuning``, ``make noise`` and ``make loop`` on a fresh clone of 018f935 and the layout
       plot by ``make layout-png`` on c404b45. The whole-loop plots are still those of ``make
       loop_full`` on b18e4ff.
