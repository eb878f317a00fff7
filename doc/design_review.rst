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
       rows come from the loop model, which is not built yet (pending ``model``).
   * - R2
     - Four binary trials resolve 19.5 MHz and end one step from the crossing. A band 50 MHz low at
       vmid leaves vctrl at the pump's limit with no cal_fail, or halves Kvco.
     - serious
     - The chosen code and its neighbour are counted again over 128 cycles and the nearer is kept.
       Each band is at least three steps wide.
     - The tuning bench prints each band's reach from vmid. The logic bench case with a crossing
       inside the count ambiguity and the model's cold start are not built yet (pending ``logic``,
       ``model``).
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
     - ``tspc_div16`` is preset so that its first edge is advanced by the latency at tt, and
       ``retime`` has two flops on clk2 after the reference flop.
     - Both are in the netlists. The wake bench runs the transistor loop from standby through wake
       at four oscillator restart phases: first-edge errors of -56, +4, -137 and -76 ps at tt, and
       a largest error in ten cycles of 324 / 354 / 1033 ps at tt / ss_hot / ff_cold (ff_cold is
       open). The divider bench prints the latency, 5.6 to 5.9 ns from the releasing clk2 edge.
   * - R5
     - Write synchronisation, enable, release, settling and 16 clean cycles add to 0.9 to 1.16 us.
       A tail switched off through its noise filter adds 0.5 to 1.6 us more.
     - serious
     - Lock is qualified on 4 clean cycles after a wake, and the tail is switched in series so its
       filter stays charged.
     - The series tail switch is in ``spice/vco_core.spice``. The relock row is timed by the relock
       bench, which is not built yet (pending ``relock``).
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
       The tt loop took 1365 to 1562 s for about 240,000 steps in three runs, over its 20 minutes, and the whole sign-off
       run 47 minutes on 8 cores, over its 30. Both are open items.
   * - m1
     - The logic samples the /128 tap on clk_ref4 while the tap changes.
     - minor
     - ``ref_div4`` runs on the falling reference edge, 3.2 ns from any tap edge.
     - In the netlist. The logic bench lock case is not built yet (pending ``logic``).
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
     - The pump bench prints the reset pulse beside the static error, with 20 mismatch samples:
       332 to 512 ps over the three corners. The static error misses 40 ps in 7 of 60 samples and
       is open.
   * - m4
     - The varactor wells leak 0.9 to 2.8 nA at 125 C, against 2.2 nA for a 20 mV droop, and the
       pfet model leaves the well diode out.
     - minor
     - C1 alone sits behind the hold switch, the buffer drives vctrl in standby, and
       ``vco_varactor`` models its well junction with a kit diode.
     - The standby bench. The relock bench's droop is not built yet (pending ``relock``).
   * - m5
     - Trap integration at 50 steps a cycle runs the tank 0.13% slow, so curves taken at a finer step
       put the lock point 44 mV away.
     - minor
     - The tuning sweep runs at the loop's step and method (trap, 4 ps).
     - The loop bench presets its band and vctrl from its own tuning runs at that step. The model
       agreement row is not built yet (pending ``model``).

Second review
-------------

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
     - Not built yet: the rule stands in the pending rows of the logic and its bench
       (``logic``, ``logic_bench``), which need a case with a dead oscillator.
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
