Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

Oscillator
----------

Differential initial condition across the coil
   An ``.ic`` of 1.4 V and 0.6 V on the tank nodes put 0.8 V across the coil's few ohms at the
   operating point, about 0.25 A. One tuning point then crawled for over ten minutes. The benches now
   start the tank with a 2 mA, 20 ps current pulse into tankp and set no ``.ic`` on it.

Core limited by voltage with plain devices
   With nfet_01v8 and pfet_01v8 pairs at 0.15 um, the PMOS side carried only 0.5 mA per side at the
   balanced common mode. The tail was pushed to 55 mV and the swing decayed at start-up. Both pairs
   are now low-Vt, with the PMOS at 0.35 um sized so that the tail sets the current.

Core capacitance takes the tank
   A start-up margin of three needs wide pairs, which add about 0.6 pF per side against a budget of
   about 1.7 pF per side at 1.0 nH for 5.45 GHz. The coil is 1.2 nH and the bank has no fixed MIM.

Idle tank pulled to the rail
   With only the tail switched off, the PMOS cross pair drove the idle tank towards vdd and no small
   keeper could hold it. A PMOS head switch on the inverted enable was added, and the keeper divider
   is switched on in standby alone.

Bank switch loss at ss_hot
   The on-resistance of hot, slow low-Vt switches made the bank about 1 mS of tank loss. The switches
   were widened from 12 um to 20 um a unit, which costs about 95 MHz at the top of the range.

Varactor loss from the model's body network
   The pfet model sends accumulation charge through one fixed body network of about 25 ohm a device,
   whatever its width. One wide varactor device a side had a Q near 4.7, took a fifth of the tank's
   conductance and pulled the start-up margin at ss_hot to 2.93. It also flattened the C-V curve, so
   the bands folded at the top of the window at ss_hot. The varactor is now three separately tapped
   devices a side (Q near 17, margin 3.51 at ss_hot), and the drawn block must keep them apart.

Coverage lost at the temperature crossings
   The tank moves about -370 ppm/K, so with a 1.2 nH coil the top band at ff, 125 C reached only
   5.03 GHz while every sign-off corner passed. The coil is now 1.15 nH, which centres the bands
   between the ff, 125 C and ss, -40 C cases.

No band holds 5.0 GHz across temperature and supply
   The cross-coupled pairs are more than half of the tank capacitance, and their capacitance moves
   with temperature and bias. A band chosen at 125 C and 1.89 V is about nine codes from the band
   chosen at -40 C and 1.71 V, so vctrl can't follow the drift inside 0.40 to 1.30 V. The drift is
   now cut at its cause and the rest taken by a tracking set (see Oscillator drift).

Tank common mode settles slowly after wake
   After standby the tail device goes from triode to saturation, and its channel charge pulls the
   filtered tail gate down. The gate recovers through the 20 kohm filter resistor, so the tank
   common mode and frequency drift for over 100 ns: 4.85 GHz just after wake against 4.90 GHz 90 ns
   later at tt, with vctrl held. With a 2 kohm filter in a scratch run the frequency still rose from
   4.86 to 4.97 GHz over the same 90 ns, so the filter is not the only slow path. The wake bench shows
   the drift as a phase error that grows for eight cycles after release. The standby dummy branch
   under Oscillator wake below removes it.

Preset run at ff_cold leaves its initial condition
   One of the two open-loop preset runs at ff_cold came out of its operating point with vctrl at
   0.36 V, not at its 0.88 V initial condition, while the other run held its start. The preset there
   is then wrong, and the ff_cold loop and wake runs fail (sign-off run by ``.ci/run``). At ff_cold
   Newton, both gmin-stepping methods and source stepping fail, and ngspice falls back on a
   transient operating point that drops every ``.ic``. The cause is ``ref_div4``, a TSPC Johnson
   ring with no reset, whose dynamic nodes have no DC path in either clock phase at -40 C: with
   it removed, gmin stepping converges and the ``.ic`` holds. The whole-loop decks carry
   ``gmin=1e-10``, and every run that starts from an ``.ic`` checks its first time point and fails
   when a condition did not hold.

Dividers and retiming
---------------------

Static CML divider that never divides
   With matched devices and no noise, both latches of the /2 sat at their balanced point and gave
   no output. One slave load is now 2% low (28 kohm across 600 ohm), which breaks the symmetry.

CML latch gain below one
   A regular-Vt clock pair with small sense and regeneration pairs gave a loop gain under one and a
   swing of 0.13 V, and the tank's 1.0 V common mode starved the tail mirror. The clock pair is now
   nfet_01v8_lvt at 0.42 um, with wider pairs and 600 ohm loads.

Detector enable inverted in retime
   One inverter too many made pfd_en high while the divider was held. The detector then saw
   reference edges with no feedback edges before release, and the pump ran vctrl up to 1.6 V in the
   first whole-loop run. The extra inverter is gone.

Stop time on the step grid
   A transient whose stop time was an exact multiple of the 4 ps maximum step could end with
   "timestep too small" at its last point. Every deck now stops 1.5 ps off that grid. The other
   way round, a wake run whose enable edge began 2 ps off the grid (a restart phase 50 ps late)
   stopped there with "timestep too small" on a body node of the pump's buffer, at every corner;
   the restart phases now fall on the grid (48, 100 and 152 ps). The pick bench's first stop,
   11.4 ns, lay on the 5 GHz tank's grid and ended every run at ss_hot and ff_cold the same way,
   so it stops 1.5 ps later.

Divider supply window
   The divider bench averaged each block's supply current over 8 to 12 ns, five eighths of a
   reference period. The window held one rising reference edge and neither falling edge, so retime
   read -0.66 uA (the gate charge of its reference flop flowing back), ref_div4 3.4 uA instead of
   9.9 uA and the /16 130.3 uA instead of 128.3 uA. The currents are now averaged over whole
   reference periods, and the CML /2 is read after its bias line settles (about 20 ns).

Reference divider's power-up edge
   The divider deck took ref_div_ratio from the first two rises of clk_ref4 after t = 0. ref_div4
   has no reset, so the operating point leaves its Johnson ring mid-rail and the ring makes a
   stray rise while it settles. At ss, 1.71 V, -40 C the deck read 1.0054 and the divider was
   listed as dividing by one, while a real miscount after those two rises would have passed. The
   deck now runs ref_div4 for 130 ns with the chain's drive and enable off and counts the
   reference's rising edges in every clk_ref4 period from the third rise, which the
   ref_div_count rows hold to 4. The chain must be off there, because div2_cml with en high and
   no drive runs free near 5 GHz.

Divider bench run time
   Eight 12 ns restart runs and about 13 frequency runs of up to 69 ns took 900 s at tt. The count
   from the releasing clk2 edge to the first feedback edge is the same at every restart phase
   (5707.2 ps within 0.1 ps over eight phases), so one full run and three short ones now give every
   phase, and the top frequency comes from a bisection of six runs. Three attempts at the 0.7
   core-minute budget:

   1. A fixed stop time for each trial: 115 to 136 s, but fmax read 6.8 GHz at ss_hot against 6.9,
      because release came 0.47 ns later at 6.9 GHz and the last tap edge fell after the stop.
   2. A 10 ps maximum step: three feedback edges instead of four at 8.7 GHz at tt.
   3. Trials that pause when their edges are due and go on while they are on time: 107 to 125 s a
      corner with every figure unchanged. This is kept, and the budget is still missed.

Converter without gain when slow and cold
   The divider bench biased the chain from an ideal 50 uA source into a 5 by 1 um diode and drove
   the /2 at 1.0 V and 0.5 V a side, so the bias block's spread never reached the chain. On the
   bias block's nb_cml line, as ``pll`` connects it, and at the oscillator's own drive (0.859 V,
   1.88 V differential peak to peak at its lowest band), the chain gave no fb or tap edge at ss,
   1.71 V, -40 C with high resistors and capacitors. The beta multiplier's line falls to about 33
   uA there (48 uA at tt), phase_pick's output swing to about 0.8 V differential, and cml2cmos made
   no clk2 edge. The converter was the weak stage: its standard-vt thresholds add up to nearly the
   1.71 V supply when cold, and an AC run of the converter alone gave its first stage a gain of
   -1.4 dB at 2.5 GHz there (+10.9 dB at tt). On an ideal line it needed about 1.1 V of swing,
   failing at 45 uA and dividing at 50 uA, and with low resistors and capacitors it failed even at
   70 uA. A line that holds I times R, mirrored from the pump reference, would give about 0.97 V
   there (scaled from that line's current in an operating point of the bias block, not run in the
   chain), still under that. Three attempts on the converter, each run in the chain at ss, 1.71 V,
   -40 C on the bias block's line and driven at 0.907 V and 0.55 V a side:

   1. nfet_01v8_lvt in the first stage alone: no clk2 edge.
   2. nfet_01v8_lvt in both stages: divides, but on a 30 uA ideal line (0.74 V of swing) clk2
      reaches only 1.0 V.
   3. nfet_01v8_lvt and pfet_01v8_lvt (l = 0.35 um) in both stages: first-stage gain +9.4 dB at
      2.5 GHz when slow and cold, and clk2 full swing on a 25 uA ideal line (0.59 V of swing) and
      at 5.5 GHz. This is kept. The converter draws about 0.09 mA more at tt, and its delay moved
      by -6 / +2 / -5 ps at tt / ss_hot / ff_cold.

   The divider bench now biases the chain from the bias block and drives it at the oscillator's
   common mode and swing, and the row divide_cold holds the chain to 32 and 128 at 5.0 GHz at ss,
   1.71 V, -40 C with high resistors and capacitors.

First-edge error spread over corners
   The /16 was preset for its 13th clk2 edge, which made up for the retime and divider latency at
   tt alone. At 125 C the latency was -207, -39 and -314 ps at tt, ss_hot and ff_cold, so the
   first-edge error ran -195 to +183, -26 to +359 and -311 to +71 ps, and at the 200 ppm budget
   relock took 0.896, 0.973 and 1.126 us (relock bench at each corner, schematic blocks and the
   model). Nearly all of that spread is in the /16's four ripple stages and its output buffer. A
   copy of them (``ref_replica``) now delays the detector's reference, the first synchroniser in
   retime takes the falling clk2 edge, which supplies the half clk2 period that centres the error,
   and the /16 is preset for its 15th edge. Three attempts:

   1. A copy of the retime's sample flop and the four stages, each on the devices that carry the
      /16's rising output edge, then the /16's output buffer and a dummy of the /4's clock load.
      The latency at 125 C read -305, -335 and -290 ps at tt, ss_hot and ff_cold (the relock
      bench's latency deck, run alone on the schematic). The spread fell from 275 to 45 ps, but the
      copy ran about 100 ps long, because the sample flop's copy drives the first stage's clock,
      about three times the load of the synchroniser input that it stands for.
   2. The same copy without the sample flop: -221, -227 and -221 ps (same deck).
   3. A clk2b inverter of twice the width, since its delay is not in the copy: -201 and -202 ps at
      tt and ss_hot (same deck). In the relock bench the latency is -201.3, -201.9 and -204.7 ps,
      the first-edge error runs -189 to +189, -189 to +196 and -201 to +181 ps, and relock at the
      200 ppm budget takes 0.922, 0.845 and 0.998 us with no failed case. This is kept. tt moves
      by one qualification step (25.6 ns) because its range now reaches +189 ps. ff_cold is still
      held by its 31.25 ps window at 125 C, and with 35 ps the model gives 0.947 us at the same
      latency. With 15 ps of static error either way the model gives 0.998, 0.896 and 1.075 us,
      again with no failed case (relock bench parameters of the same runs, 64 phases).

   The copy draws 34 uA and the clk2b inverter 44 uA at tt (divider bench). In the divider bench at
   each corner's own temperature the /16's first edge now comes -196 to +154, -189 to +161 and
   -169 to +181 ps from the detector's reference at tt, ss_hot and ff_cold over its eight restart
   phases 50 ps apart, against -245 to +105 ps at tt before, with fmax unchanged at tt (8.7 GHz).

Four-cycle pattern on the feedback edge
   The /4 tap's two TSPC flops were clocked by fb itself, and their clock load changes with the
   state they hold, so the settled detector error repeated every four reference cycles by about
   2.5 ps either way (probed ss_hot loop run of the design review, third table). The tap now clocks
   its flops through two inverters, and fb sees only the first, whose gate area is that of the
   flops' clock devices, which the dummy load in ``ref_replica`` copies. The loop bench prints the
   pattern as four_cycle_ps, half the peak-to-peak of the settling run's last 32 errors folded over
   four cycles: 0.07 / 0.32 / 0.04 ps at tt / ss_hot / ff_cold, and the settled spread fell from
   6.67 / 8.34 / 7.28 ps to 1.06 / 1.90 / 1.71 ps (``signoff sim`` loop, 8b523c1, merged
   extraction).
Pick of the next rising phase
   phase_pick first selected the phase whose edge followed its sampling instant, and its samplers
   ran about 100 ps behind the release data through two inverters. The selector and the converter
   add 185 ps at tt and 222 ps at ss_hot between a /2 phase and clk2, so the release was captured
   324 to 384 ps after its data at tt, and at ss_hot the picked phase's previous edge already came
   after the data. There the capture moved by a whole clk2 period (pick bench at tt with 16 points
   and ss_hot with 4, schematic, tree before e3b4102). The sampler clock now comes from a copy of
   retime's sample flop at the same scale and load, with no inverter after it, and the decoder
   selects the phase before the next rising one. The gap is now 114 to 224 ps at tt (pick bench, 16
   points, schematic, e3b4102).

First counted clk2 edge lost
   Preset for its 16th edge, the /16 first used a clear stage as its first stage, whose sample node
   must charge through three pull-ups between the release and the next clk2 edge. At tt and at
   ss_hot it missed that edge and the first feedback edge came one clk2 period late (e0 of 446 ps
   at tt). The first stage is now ``tspc_div16_first``, which keeps its sample node at its running
   level and is released by a gate in its discharge stack, and ``ref_replica_first`` copies it.

Select lines half on from the operating point
   Left to the operating point, the samplers' output latches sit balanced, every select line is
   near 0.55 V and the selector's common mode is near vdd. When the latches resolve, the
   converter's coupling capacitors take nanoseconds to follow, and at ss_hot clk2 stopped for
   1.5 ns. In silicon a previous pick leaves the latches set, so every deck with phase_pick now
   sets them with an ``.ic`` on one phase.

Reference replica without the pick's path
   With only the /16's stages in ``ref_replica``, the first-edge error's centre moved from 133 ps
   at tt to 22 ps at ff_cold (pick bench, 4 points, tree before e3b4102), because the release also
   waits for the sampler clock and for the selector and converter. The replica now starts with a
   copy of the sample flop at the samplers' load and four inverters sized as the converter's
   stages. The centres now lie at +6.7, +8.9 and -16.6 ps at tt, ss_hot and ff_cold (pick bench,
   16 points, schematic, e3b4102).

Divider bench after the two-edge release
   With the release armed on one reference edge and taken on the next, the divider bench's 31.8 ns
   current run held three feedback edges instead of the four that its Johnson check needs, and the
   bench printed no fmax. The run is one reference period longer, its windows start after the /16
   runs, and its restart-phase runs, whose wrap no longer follows the tank's phase, are left to
   the pick bench.

Detector, pump and bias
-----------------------

Pump mirror with many fingers
   An nf=3 mirror device gave about 5% more current than three nf=1 devices, which showed as a 5%
   up and down mismatch. Every mirror copy is now a separate nf=1 device matching its diode.

Replica loop that settled off
   With the pump's replica loop referenced to the buffer output, the operating point settled with
   the source off and the buffer at 0 V. The loop is now referenced to the sensed output.

Gap between the steering switch edges
   The pass-gate complements switched about 40 ps before the inverter outputs, so both steering
   switches were off together. The current-source nodes collapsed and gave 84 ps of static error.
   The drivers are now skewed so that the switches overlap.

Slow pump wake
   Gating the mirror gates on enable left the 0.5 pF source gate to recharge through a 10 uA diode,
   so the currents were wrong for over 35 ns. The enable now opens series switches, and the source
   gate has a 2 pF bypass.

Bench started with the up flop set
   The operating point could start with the detector's up flop set, which left the pump on and
   railed the buffer. Four of twenty mismatch samples read 500 to 600 ps. The bench holds the
   detector disabled through the operating point and enables it at 0.6 ns.

Dummy node offset
   A buffer with a 40 uA tail had enough output resistance that idle mismatch put the dummy node
   30 to 50 mV off the output. The buffer tail is now 100 uA.

Lock window of gate delays
   An XOR of the up and down lines swallowed error pulses shorter than 60 to 80 ps before the timed
   discharge could act, so the flag never set below 80 ps at tt. The window now races each line
   against a copy delayed by a 50 uA current-steered discharge from nb_win, and two NAND arbiters
   decide which edge came first. It accepts 37.5 to 38.75 ps at the three corners.

Starved delay node too large
   With an L = 1 um mirror and a MIM on the node, the delay node was about 34 fF and the delay over
   300 ps. The current is now steered rather than switched, and the two paths are identical but for
   one small gate capacitor.

Window off centre
   The pump loaded dn with more gate than up, so dn left 8.5 ps late and the window read 47 ps one
   way and 40 ps the other. Dummy gate loads now balance the lines.

Replica amplifier range
   The replica loop's nmos input pair turned off below about 0.5 V, so the up current collapsed at a
   vctrl of 0.4 V. Summing an nmos and a pmos pair into one diode gave a 30 mV offset that moved with
   the input. Both sides of each pair now feed the diode node, and the loads are low-Vt so the pair
   stays saturated above 1 V.

Park buffer offset
   A buffer with a plain pfet mirror parked vctrl 64 mV below C1 at 1.2 V. Its mirror is now
   low-Vt with L = 2 um, for 3 to 8 mV.

Pump headroom and current
   A 6 um up switch dropped 127 mV at 1.3 V on 1.71 V, and the enable switch under the sink
   degenerated the mirror by 10%, for 135 uA. The source is now 120 um with 12 um switches, and
   both enable switches sit on the drain side, for 147 uA at tt.

Ringing source loop
   The larger source and a smaller diode current put the source-gate pole near 5 MHz, and the pump
   current rang with a 40 ns period. The diode now carries 20 uA, the bypass is gone and the replica
   capacitor is 8 pF.

Static phase error with mismatch
   Three recorded attempts, none inside 40 ps at every corner with 20 mismatch samples:

   1. Skewed switch drivers in the detector: -24.2 to +32.0 ps at tt. The other corners were not
      run with mismatch, and the skewed lines made the lock window read every cycle.
   2. Drivers moved into the pump: -0.4, +33.0 and -16.0 ps at tt, ss_hot and ff_cold without
      mismatch. No mismatch run.
   3. Replica range, 147 uA and balanced line loads: -40.7 to +18.7 ps at tt, -40.4 to +51.2 ps at
      ss_hot and -44.2 to -1.6 ps at ff_cold, with 20 samples each.

   The error follows the difference between the up and down pulse widths about one to one, and
   that difference comes from the clock-to-output mismatch of the kit flip-flops' minimum-size
   devices (31 ps in the worst sample). A larger flop of the kit has the same internal devices, so
   the detector now has flip-flops of its own (next entry).

Detector of own flip-flops
   Five attempts with dynamic flip-flops of the project's own, data tied high, each inside the
   40 ps row at every corner with 20 mismatch samples (pump bench):

   1. Devices at L = 0.25 um gave a 312 ps reset pulse at tt, over the 300 ps limit. At L = 0.15 um:
      -8.9 to +12.8 ps at tt, -9.3 to +18.1 ps at ss_hot, -9.8 to +7.0 ps at ff_cold.
   2. Pump line loads matched and a 35 ps reset delay: -4.6 to +9.5, -4.1 to +17.0 and -5.3 to
      +4.1 ps.
   3. Pump sinks of three times the area: -6.9 to +16.5 ps at ss_hot.
   4. Flip-flop and driver widths doubled: +13.6 to +14.7 ps at ss_hot, but the lock window spread to
      36.25 to 45 ps, so this was dropped.
   5. No reset delay (kept): -5.06 to +9.57, -3.73 to +14.63 and -6.77 to +4.50 ps, with reset
      pulses of 190, 250 and 149 ps. Over 60 samples at ss_hot the sigma is 6.5 ps.

   The 12 ps aim is missed at ss_hot. Shifting each device's gate by its kit mismatch at ss_hot puts
   the largest shares of the spread in the pump's replica sink (2.8 ps sigma) and replica source
   (2.5 ps), ahead of the detector (2.3 ps). A longer source pair is the next step, and it needs the
   source loop made stable again.

Pump bench with the offset changed inside one run
   A first faster pump bench changed the feedback offset from cycle to cycle in one run and read
   31.7 ps where the old bench read 2.6 ps, because each cycle's charge remembers earlier cycles
   through C2 and the parking buffer's lag. Each offset is now held from the first edge, and the
   fourth cycle's charge is counted.

Wire loads on the pump lines
   10 fF of wire on each line moved the static error by 8.5 ps with the kit-flop detector, and the
   lock window's inverters on up and dn alone by 2.7 ps. The pump bench now carries the wire loads
   and the window's inputs, and dummy inverters on upb and dnb balance them.

Window that never set at ff_cold
   With the shorter reset pulse of the new detector, the window's race took longer than the 149 ps
   pulse at ff_cold and the flag never set up to 52.5 ps. Each race path now draws 200 uA (four
   copies of the bias line) with a matching gate capacitor, which costs about 1.1 mW at tt.

Lopsided window
   The two error directions set 3.75 to 5 ps apart, because the pump's skewed drivers put different
   Miller loads on up and dn. Each line now drives one fast-fall and one fast-rise copy of the
   switch drivers, so the four lines see the same charge.

Time step too small in the window bench
   At ff_cold a 10 ps or a 40 ps maximum step stopped on the pump's en_n node. The window bench runs
   at 20 ps.

Lock window narrower when hot
   The window bench meets 35 to 45 ps at each corner's own temperature, but not at the other end of
   the range: 53.75 ps at ss_hot and -40 C, 48.75 ps at tt and -40 C, 33.75 ps at tt and 125 C and
   30 ps at ff_cold and 125 C (window bench with ``--at temp``, 2026-12-22). The delay difference
   between the two race paths times the nb_win line current stays within 4% of 1620 ps uA at ss, tt
   and ff from -40 C to 125 C (scratch decks of bias and lock_window alone), so the window follows
   the line current. That current came from the beta-multiplier core, which rises by 51% from
   -40 C to 125 C and is 46% higher at ff than at ss.

Window line from a core of its own
   The nb_win line now mirrors a second beta-multiplier core whose resistor is n-diffusion
   (res_generic_nd). It rises by 26% over the temperature range against 8% for res_high_po, and
   differs by 12% between ss and ff against 30%, so the line current rises by 19% from -40 C to
   125 C and is 15% higher at ff than at ss. The window bench (2026-12-22) then gives the figures
   below, least rejected error first and widest accepted error second.

   ==========  ===================  ===================
   Corner      -40 C (ps)           125 C (ps)
   ==========  ===================  ===================
   tt          41.25, 41.25         36.25, 35
   ss_hot      50, 48.75            42.5, 41.25
   ff_cold     37.5, 38.75          33.75, 32.5
   ==========  ===================  ===================

   tt now holds at both ends and tt at 27 C is unchanged (38.75 and 37.5 ps), but ss_hot at -40 C
   and ff_cold at 125 C stay outside. Longer resistor units trade one end for the other: 30, 33.75,
   32.5 and 37.5 ps at ff_cold and 125 C for units of 17, 19, 20.5 and 23 um, with the bench moving
   by up to 1.5 ps against the trend between neighbouring sizes. A core in stronger inversion
   (l=2 um) cut the temperature rise of the current to 9% at tt but left 60% between ss and ff
   (scratch decks). Both ends need the line current at ff and 125 C within about 1.3 times that at
   ss and -40 C, and this core gives 1.41, while any current referred to a resistor spreads at
   least as far as the resistor does over corners. A pfet gate capacitor tied to vdd in place of
   the nfet one, which turns on only once the node has fallen by the pfet's threshold, was tried to
   widen the window where that threshold is low. With 4 um it cut the fall of the race paths'
   delay difference from -40 C to 125 C at tt from 24% to 14%, but with 6 um it widened the spread
   between ss and ff at -40 C to 42% (scratch decks), so it was not kept. A window referred to the
   reference period is the next step.

   The added devices move the kit's mismatch draws of every device after the bias in the pump
   bench, so its 20 samples are new draws: -9.90 to +9.22, -11.17 to +13.61 and -9.16 to +4.66 ps
   of static error at tt, ss_hot and ff_cold, against -5.06 to +9.57, -3.73 to +14.63 and -6.77 to
   +4.50 ps before. The nominal runs are unchanged (0.67 ps and a 190.6 ps reset pulse at tt).

Window bench run time
   The window bench ramped the detector error by 1.25 ps a cycle from 27.5 ps, in one transient a
   side that stopped when the sticky flag rose, after two cycles under clear. Its 69 runs in CI
   (20 samples and three temperatures at each corner) took 26.6 core-minutes against a plan of 9.
   Nearly every step of the run sits at the 20 ps cap, about 345 steps and 0.66 s of CPU for each
   6.4 ns cycle at tt, and neither KLU nor device bypass made a step cheaper (scratch copies of the
   bench's deck, 2026-12-23). The cost is therefore the count of simulated cycles: about 130 ns a
   run, of which 30 ns went to the clear hold and the first cycles of each side. Twelve cycles at
   one error, judged from the first reference edge with clear pulsed between cycles, read the same
   decision in every cycle and a race margin within 0.03 ps of the settled one at tt, so no
   settling stretch is needed.

   The bench now runs one transient that pauses 1.6 ns after each reference edge, reads the flag
   and writes the next feedback edge before it resumes, with clear pulsed between cycles so that
   each cycle is judged alone. The first cycle of a side also gives the race margin, which places
   the edge to within about ten 1.25 ps steps, and a bisection over those steps finds it. Two
   failures on the way:

   1. At tt and -40 C a plain bisection read 45 ps as the widest error accepted, where the scan had
      read 41.25 ps. At the 20 ps step the flag set at 41.25, 43.75 and 46.25 ps but not at 45 ps,
      because the race is resolved on a step grid that shifts with the error's breakpoints. An edge
      now counts only when both errors below it are accepted, which is where an upward scan stops.
   2. A pause set with ``stop when time = T`` was passed without stopping when the step that landed
      on T carried a rounding error (the bench's ideal stand-in in ``tests/test_window.py``). Each
      pause now waits for the first step past its time and is deleted once met.

   A run now simulates about 54 ns in 6 to 12 judged cycles. The nominal runs at -40, 27 and 125 C
   of every corner give the same min_ps and max_ps as the scan, and every figure of four mismatch
   samples at each corner is unchanged (``signoff sim`` window on eb33819 against the same on
   1fa1357, schematic). Only tt at -40 C moves its two sides by one step each, 41.25 and 42.5 ps
   for the reference and the feedback leading against 42.5 and 41.25 ps. Run beside each other on
   five tt runs, the scan took 17.4 s and the search 8.5 s of CPU a run. All 69 runs took 11.1
   core-minutes (232.7, 206.9 and 224.2 s at tt, ss_hot and ff_cold, eb33819, on a machine with a
   load near 6), against a projection of 20.8 for the scan from the paired runs, so the share is
   still over its plan of 9.

Loop model
----------

Pump gain read from the pump bench
   The pump bench's charge slope read 270 uA at tt against a pump designed for 150 uA. Each
   offset of that bench is a separate open-loop run, so vctrl walks apart by about 11 mV between
   the -20 ps and +20 ps runs after four cycles. The pump's source sits near triode and its 8 pF
   replica loop follows slowly, so the regression picks up an up and down imbalance that moves
   with the offset. With the replica loop settled and the output held at 0.85 V the currents are
   147.1 uA up and 147.5 uA down, and the first cycle's charge slope is 155.7 uA. The model takes the
   settled currents (model bench, tt).

Peaking at the top of the gain spread
   The varactor and its wells add 0.53 pF on vctrl, so C2 was near 3.0 pF in all, and the model
   gave 2.25 dB of peaking at 1.72 times the nominal loop gain. The filter's three resistor units
   are now 13.25 um long (14.9 kohm at tt) and C2 is 2.4 pF, for 1.94 dB there (model bench, tt).

Time step too small in the window scan
   The model bench's detector run stopped with "timestep too small" at 33.8 ns, on the pump
   buffer's low-Vt body node, when the window scan followed only four settling cycles. The scan
   now follows ten.

Scratch decks without the start-up file
   Scratch ngspice runs made outside signoff missed its start-up file (``set ngbehavior=hsa``) and
   read the tank about 0.6% low. Figures from such runs were discarded.

Oscillator settling after start left out of the model
   The first comparison of the model with the tt transistor loop gave 41%. The transistor error
   moved by about 10 ps before the step, while the model's did not, because the tank still settles
   after it starts: -927 ppm 15 ns after start, -457 ppm at 115 ns, -185 ppm at 215 ns and -22 ppm
   at 415 ns (the loop bench's own settle run of the oscillator at tt). The model now carries that
   error as a table fitted from the run, for 11.9%.

Static error fitted where the oscillator still drifts
   About 15 ppm per 100 ns of drift remains over the last 100 ns of the loop run, which adds about
   -8 ps to the model's error, so a pump mismatch set from the transistors' settled mean left the
   model settling at -32 ps against -23 ps. The mismatch is now fitted in three passes, for 8.4% at
   tt with the bench's own fit.

Filter fitted with vctrl floating
   The filter's impedance run drove its ac probe into vctrl with no dc path, and at 125 C the
   wells' leakage took vctrl to 0.05 V, where the hold switch is far from its resistance at lock.
   At ss_hot R was fitted at 16.98 kohm against 19.21 kohm at the loop's 0.898 V, and C2 11% high
   (design review, third table). The fit now holds vctrl at the lock point through 10 Mohm, whose
   admittance is taken out before the fit, and fails when vctrl sits more than 10 mV off. The loop
   bench's fit at its preset gives R of 15.02 / 19.20 / 12.17 kohm at tt / ss_hot / ff_cold
   (``signoff sim`` loop, 8b523c1).

Start table without vctrl's push
   The oscillator's start table comes from the preset's settle run, whose vctrl is pushed away
   from C1 when the tank starts and relaxes through R. At ss_hot 195 of the 240 ppm at 55 ns was
   that push (design review, third table), so the table was changed to take away Kvco times
   vctrl's mean in each 10 ns window against its settled mean, since the model moves vctrl itself.
   The whole transistor loop sees the same push, which the model does not, and the comparison with
   it got worse: 18.66% at tt and 9.15% at ss_hot against 3.88% and 4.11% with the push left in
   the table (``signoff sim`` loop_full on 8b523c1, and the same runs' records compared again with
   the table changed back). Against the ten cycles the model read 3.02 / 1.13 / 2.09% without the
   push and 2.26 / 0.89 / 2.96% with it at tt / ss_hot / ff_cold (loop bench on 8b523c1 and
   4484246). The table keeps the push.

Oscillator gain at the preset against the loop's swing
   The model took Kvco as the tuning curve's slope at the preset, 159.4 MHz/V at ss_hot, while the
   settling run swings vctrl over 28.2 mV after the step, where the curve's chord gives
   163.8 MHz/V (loop bench at ss_hot, 8b523c1). The model now takes the chord over the lowest and
   highest of each run's vctrl means per reference period after the step. At tt the two differ by
   under 0.1%.

Pump charge that follows vctrl's motion
   With 20 ps held for 16 cycles at ss_hot, the detector, pump and filter delivered 113 uA per unit
   error in the first cycle, 191 uA in the fifth and 134 uA in the sixteenth, while the dummy node
   buf rose 9.5 mV above vctrl and the replica node lagged vctrl by up to 1.5 mV (scratch copy of
   the held-error deck with signoff's start-up file, ss_hot, on 1fa1357). The pump's source follows
   vctrl through its 8 pF replica loop, so while vctrl moves the source and sink currents differ,
   and the difference moves buf through its buffer and lands on vctrl in each cycle's pulses. Each
   cycle's charge fits 127.9 uA per unit error plus 153 fF times buf's excess over its resting
   offset, within 0.09 fC rms, and the excess fits a difference equation of its two last values and
   vctrl's three last steps. The model's dc currents left that charge out, and with the filter
   fit above it still differed from the settling run by 19.41% at ss_hot and 12.87% at tt
   (``signoff sim`` loop on the tree of ce15c99 with the filter fit changed). A change of
   the pump was not tried, since its replica loop also sets the static error, park offset and
   noise that other benches sign off. The loop bench now fits the current, the charge and the difference equation from its own
   held-error run at the preset (20 ps for ten cycles either way), and the model adds that charge
   at every reference cycle. The model's error is 2.88 / 2.64 / 3.05% against the settling run
   and 2.26 / 0.89 / 2.96% against the ten cycles at tt / ss_hot / ff_cold (``signoff sim``
   loop, 4484246, merged extraction).

Relock with the flag falling after it rises
   With the oscillator inside its 200 ppm budget at release, 3 to 5 of the relock bench's 64 cases
   still see the lock flag fall after it has risen (5 / 3 / 5 at tt / ss_hot / ff_cold, relock
   bench at 125 C in the CI run of 2026-12-22). Of 36 filters scanned with the model (C1 of
   8 to 10 plates, resistor units 12.5 to 14.75 um, C2 of 2.0 to 2.8 pF), each left 1 to 4 such
   cases. The margin is the window (36 ps) less the static error (12 ps), against about 12 ps of
   excursion from 200 ppm plus the ringing after the first-edge error. Open.

Relock flag that falls after an early qualification
   The cases that fail at 200 ppm are those whose first-edge error is small (40 to 95 ps at tt) and
   of the opposite sign to the drift that the frequency error and the static error cause. The error
   crosses the window early, stays inside it for the four clean cycles, and is then carried out by
   the frequency error's excursion, the undershoot and the static error together, up to 42 ps at
   tt. Two figures of the two-pole estimate are low. C2 (3.1 pF at 125 C with the varactor wells)
   makes the fast pole a complex pair (-10.6 +/- 11.4j Mrad/s at tt), so a first-edge error
   undershoots by 18 to 21% of itself near 260 ns rather than 8%, and 200 ppm held from release
   peaks at 16 to 17 ps near 157 ns rather than 12 ps (linear analysis of each corner's relock
   parameters at 125 C). A wider window does not cure it: with 35, 40 and 45 ps, 5, 4 and 3 cases
   fell at tt, 2, 2 and 2 at ss_hot and 3, 3 and 1 at ff_cold (model with the relock bench's
   parameters from the CI run of 2026-12-22, 200 ppm, 16 phases).

   Lock after a wake is now qualified on 8 clean cycles instead of 4. With 64 first-edge phases no
   case fell after rising at any corner for any window from 30 to 45 ps, while 6 and 7 cycles still
   left 1 to 4 cases at some windows between 35 and 45 ps (model, same parameters). The four extra
   cycles cost 102 ns. At 200 ppm the relock bench then has no failed case at any corner, with
   0.947, 0.973 and 1.178 us at tt, ss_hot and ff_cold on the old window line (relock bench,
   2026-12-22). With the window line's own core the relock bench's windows at 125 C are 36.25,
   41.25 and 31.25 ps, and it gives 0.896, 0.973 and 1.126 us, again with no failed case.
   ff_cold misses 1 us because its window at 125 C is narrow and the latency's spread puts its
   first-edge error at -311 to +71 ps. With the latency set to tt's -207 ps the model gives
   1.024 us at ff_cold with its 31.25 ps window and 0.947 us with a 35 ps one (model, 64 phases),
   so ff_cold needs both a wider window when hot and a latency replica in the reference path.
   The margin stays small. With 15 ps of static error either way instead of 12, one ss_hot case
   still falls after rising and the worst times grow to 1.00, 1.13 and 1.23 us (model, relock
   bench parameters with the window line's own core, 64 phases).

Relock model on the former release
   With phase_pick in place, the relock model still released the divider on the next clk2 edge
   over two oscillator cycles of restart phase, which spans about 200 ps either way. The relock
   bench now runs the pick bench's sweep at its own corner and 125 C, and the model starts one
   case from each of its 16 first-edge errors, with the static error at the least and greatest of
   the pump bench's samples and the frequency error either way. The model also waits one
   reference period more before the release, since retime arms on one edge and samples on the
   next.

Relock model and wake bench on a sequence the logic doesn't run
   ``model/relock.py`` and the wake bench dropped hold and park with the oscillator's enable,
   16 reference periods before the release, so the park buffer's offset had shared itself with C1
   before the release; ``rtl/pll_seq.sv`` keeps both high through WAKE and drops them on the edge
   where div_release rises. The model also cleared the lock flag for one reference period of each
   clk_ref4 cycle where the logic clears it for two, and counted its qualifying cycles from the
   release where ``rtl/lock_detect.sv`` counts each cycle's flag three clk_ref4 edges after the
   cycle starts, so a clean wake locked 2.5 reference periods (16 ns) earlier in the model than in
   the logic. ``tb/wake_tb.sv`` now runs the logic's wake in Icarus and
   ``tests/test_wake_sequence.py`` holds every control edge, the clear pulse and the lock rise of
   ``model.relock.sequence()`` and ``model.relock.wake`` to it (vco_en and cp_en at 12 reference
   periods from the clk_ref4 edge before the write, hold, park, track_hold and div_release at 28,
   lock at 68). The wake bench's hold, park and track_hold fall at its release.

Park step at the logic's hold edge
   On the logic's sequence the pump is enabled with park still high, and its enable throws the
   parking buffer's output about 35 mV up; the buffer brings vctrl back within about 100 ns, just
   inside the 102.4 ns before hold falls (scratch copy of the standby deck with vctrl, C1, the
   buffer's input and output written out, tt at 125 C, sample 18, schematic). The step that the
   filter then shares is the buffer's offset with that tail and the switches' charge. The standby
   bench now ends its standby on the logic's sequence and prints vctrl less C1 5 ns after hold
   closes as park_step_mv: over 20 mismatch samples at 125 C it spans -6.32 to +10.22 mV at tt,
   -9.44 to +8.50 mV at ss_hot and +5.35 to +16.30 mV at ff_cold, and its lasting share after
   500 ns is at most 0.69, 0.72 and 1.15 mV (``signoff sim`` standby, 2026-12-24, schematic). The
   relock model puts the largest step of each corner on C2 at the hold edge, either way, and its
   lasting share C2 / (C1 + C2) times Kvco enters wake_error as the park term: 33.7 ppm at
   ff_cold. With the logic's sequence and that step, relock is 0.6144 us at tt, ss_hot and ff_cold
   with no case whose flag falls after rising (``signoff sim`` relock at each corner on the
   working tree after fb38071, 2026-12-24, schematic with the extracted tuning block).
   The step still depends on the transient's largest time step: at tt its 20 samples span -6.32
   to +10.22 mV with the deck's 20 ns, -7.04 to +10.13 mV with 50 or 200 ns and -5.14 to
   +11.57 mV with 5 ns (``signoff sim`` standby at tt with each step, 2026-12-24, on 35e01bd),
   while droop_mv and park_offset_mv move by under 0.01 mV. Five nanoseconds after the edge the
   switches' charge is still ringing out through the filter, so the reading follows whatever step
   the transient takes there.

   Fix: the deck now holds the step near the edge with the corners of a source on an unloaded
   node, every 10 ns over the 100 ns before the edge and the 500 ns after it and every 0.25 ns
   over the 10 ns from 102.1 us, and runs the rest of its 100 us at a largest step of 200 ns. The
   nominal tt step then reads 3.998 mV against 4.047 mV with a 2 ns step everywhere, 4.025 mV with
   the fine corners 0.5 ns apart and 5.45 mV with the old 20 ns step (``signoff sim`` standby at
   tt, ``--samples 0``, scratch copies, 2026-12-24), and a run takes 6.6 s of CPU against 15.2 s.
   Over 20 mismatch samples at 125 C the step spans -5.29 to +11.55 mV at tt, -8.64 to +9.70 mV
   at ss_hot and -3.00 to +13.13 mV at ff_cold, with park_offset_mv unchanged (``signoff sim``
   standby, 2026-12-24, schematic). The relock bench takes 11.55 / 9.70 / 13.13 mV, and gives
   relock 0.6144 us at every corner with no case whose flag falls after rising and wake_error
   71.53 / 72.20 / 81.75 ppm (``signoff sim`` relock, 2026-12-24).

Sampled project rows judged at tt alone in CI
   CI failed on 2aee87d with "nothing fails under the pending row miyarc:spec:park_offset":
   ``signoff run`` samples a row at the typical corner unless the row names its corners, so
   park_offset, park_step and track_droop, written with ``samples = 20`` alone, were judged at tt
   only, where park_offset holds (-4.20 to +9.74 mV), while ``signoff sim --corner ff_cold`` had
   run the samples at ff_cold (+12.59 mV). Fix: the three rows name tt, ss_hot and ff_cold, as
   lock_window and static_phase_error do; the clean-clone CI run on f21fe18 judged them at every
   corner and park_offset fails at ff_cold under its pending row.

Ten-cycle run one cycle short after the two-edge release
   The loop bench's run of the whole transistor loop stopped 11.5 reference periods after the
   release, so with the release armed on one edge and taken on the next it held 9 compared cycles,
   not 10, and the bench stopped (``signoff sim`` loop at tt on 123f1de). The run is one period
   longer.

Loop bring-up
-------------

Behavioural divider upsets the time step
   The first behavioural feedback divider was an XSPICE ``square`` oscillator. With kit devices in
   the same matrix the transient stopped with "timestep too small" near a divider edge at 57 ns.
   Scaling its control node from hertz (1.6e8 V) to gigahertz moved the stop to 124 ns but did not
   cure it. The divider is now a ``d_osc`` through a ``dac_bridge``, which runs the whole microsecond.

Loop and wake benches
---------------------

The /2 forced by a current pull
   To run the wake with the /2 in its other state, a 1 mA pull across div2p and div2n for the
   first nanosecond after wake was meant to start it on the other tank edge against its 2% trim.
   At tt the first feedback edge of the pulled run moved by 400 ps, a whole clk2 period, against
   the plain run (wake bench, ``all``, tt), so the /2 had started in the same state. The pull was
   not studied further; it may end before the tank is large enough to clock the latches.

The /2 state from a later start-up kick
   The next try kicked the tank one tank period (200 ps) later, which would leave the tank's phase
   against the reference as it was and move clk2 by half its period. The first feedback edge moved
   by 38, 34 and 41 ps at tt, ss_hot and ff_cold (wake bench, ``all``), not by 200 ps: the tank's
   phase follows its enable edge more than the kick, so the kicks 50 ps apart had not spanned the
   clk2 period either. Each restart phase now delays the whole wake, enable and kick together,
   against the reference, by a quarter of a tank period, and by one more tank period for the /2's
   other state, while the divider release stays on its reference edge. The bench checks that
   each such run moved its first edge by one tank period, modulo the clk2 period.

Whole loop over its CPU budget
   The first loop bench ran 0.9 us after a 200 ps step from a preset 38 mV off, 1365 to 1562 s of
   CPU at tt, and in the first CI each run shared the cores with up to 20 ngspice processes. The
   bench now presets within a few millivolts, takes a 100 ps step and runs 0.52 us after it, every
   run of a command bench waits for the one before, and the whole-loop decks use the KLU solver:
   a 20 ns run of the tt loop took 21.7 s of CPU with KLU and 27.0 s without (scratch runs of the
   loop deck at tt). The loop bench then took 161 s for its preset, 566 s for the loop and 32 s
   for the model at tt, 12.7 core-minutes against the budget of 16 (loop bench, tt,
   with up to nine ngspice processes on eight cores).


CI over its CPU budget with the drawn block
   With the extracted block, the tracking integrator and the reference replica in every bench,
   the benches at tt took 1527 s (loop: preset 510, loop 961, model 56), 916 s (wake, two phases),
   523 s (tuning), 295 s (model) and 454 s (oscillator wake at ff_cold) of CPU (``signoff sim``
   runs of 2026-12-22), against 16, 8, 5, 4 and a few core-minutes of budget. Three cuts were
   made: the oscillator wake bench finds its band from the four probe codes and the codes
   between them rather than all sixteen, the wake bench presets from the tuning curve without
   the loop's 0.6 us settling run (its wake row read 86.3 ps at tt with the settling run and 141.7 ps without it in the CI run), and a
   shorter oscillator wake run (440 ns) was tried and dropped, because the held vtrack and the
   tail gate are still settling there. The cost is the extracted block's 170 transistors; fewer,
   longer varactor fingers would halve it only with gates contacted at both ends and at some cost
   in start-up margin at ss_hot, which is 3.17 now. The whole of .ci/run took 265
   core-minutes (CI run of 2026-12-22), over the 180 of the budget (open until the loop bench's two runs).

   A second round cut the detector and pump lock run of the model and relock benches to a 10 ps
   step (363 to 173 s of CPU for the model bench at tt; reset 190.2 to 191.0 ps, window
   unchanged, ripple 0.034 to 0.036 mV), the oscillator wake runs to 460 ns in gear, the wake
   bench's standby to 14.4 ns, 40 ns less one 25.6 ns period of the reference /4 (its row 140.2 ps at tt against 141.7), and put KLU
   in the tuning sweeps (a tenth off, the same frequencies to 1e-9, in scratch copies of the sweep
   deck run without signoff's start-up file; the CI run of 2026-12-23 gave the tuning bench's earlier
   band figures). The loop decks at
   reltol=1e-4 add about a sixth to the loop run (``signoff sim`` runs, 2026-12-22). The
   clean-clone CI run of 2026-12-23, with the logic's flow bench and the faults check added,
   took 268 core-minutes, of which the loop bench took 105.7, so the budget is still missed
   (open until the loop bench's two runs).

KLU in the tuning bench's driven pieces
   KLU went into both decks of the tuning bench with the second round, after a check on the
   sweep deck alone. In the next clean-clone CI run the driven pieces deck, which drives each
   piece of the tank from sine sources, failed its transient operating point ("timestep too
   small") at every corner, and the tuning bench's five rows gave no value. That deck is back on
   the default solver, and the tuning bench then gave its earlier figures at every corner
   (``signoff sim`` tuning, 2026-12-22). That CI run's 248 core-minutes were measured with two
   other jobs on the machine and without the tuning bench's drift runs.

No direct operating point in the fit decks
   With noopiter, which skips the direct attempt at the operating point, the oscillator sweep
   decks of the tuning and model benches gave the same waveforms to the bit at tt, ss_hot and
   ff_cold, and each run takes about 100 fewer Newton iterations at ff_cold. In the lock and
   latency decks of the fits and in the tuning bench's driven pieces deck it moved the operating
   point in the ninth digit and the ff_cold latency by 0.1 fs (``signoff sim`` model and tuning,
   2026-12-24), so only the sweep decks carry it.

Loop at ss_hot not settled in the CI run
   In the CI run of 2026-12-22 the ss_hot loop ended with its preset 7.6 mV from its settled
   vctrl, a drift of +4.35 ps over the last 100 ns (loop_drift, at most 3 ps) and a model error of
   41.7% (model_agreement, at most 20%), both met before the drawn block and the tracking path
   went in. tt and ff_cold met both (preset 0.7 and 2.2 mV off). The likely cause is vtrack, held
   on 60 pF during the loop run with no dc path: the oscillator wake bench showed ngspice's
   charge error moving it 0.45 mV per 100 ns at ss_hot at the default tolerance, which the loop
   must follow through vctrl. Holding vtrack through the preset switch was not tried, because the
   preset and the filter's preset share the cal line, so vctrl would be held as well.

   With the loop bench's settling, release and loop runs at reltol=1e-4 (``signoff sim`` loop at
   ss_hot, extracted block, 2026-12-22) the preset ended 0.8 mV from the settled vctrl, the drift
   was -2.78 ps and the model error 34.2%; the loop run took 1173 s of CPU against 1015 s. The
   decks keep that tolerance. The model trails the transistor loop by up to 30 ps from 100 to
   200 ns after the step, and its fitted parameters were probed against that run
   (``bench.agreement`` on the run folder): the oscillator gain 1.5 times gives 14%, the pump
   current 1.3 times 17%, C2 0.6 times with the current 1.15 times 16%, and no start error 41.9%.
   Neither was found in the circuit. Runs of 250 ns at 30 mV either side of the preset, with the
   settling deck, gave 150.8 MHz/V against the model's 156; a detector, pump and filter run with
   20 ps errors of either sign gave about 98 uA of charge per error, against the 116 uA dc fit,
   and scattered by a factor of two from cycle to cycle (scratch copies of the bench's decks with
   its start-up file, ss_hot). That charge per cycle moves with vctrl's motion, and the model now
   carries it (entry "Pump charge that follows vctrl's motion"), which meets model_agreement.
   The first of those scratch runs left out signoff's start-up file, and with it the kit's
   ``hsa`` mode, which moved the tank 2400 ppm; they were run again with it.

Loop bench in two runs
   The whole transistor loop took 33 to 37 core-minutes a corner on the drawn block's extraction,
   so CI's loop bench became two runs: a settling run with the oscillator and dividers fitted at
   the corner (``spice/behavioural/pll_settle.spice``) and every other block on transistors, and
   ten reference cycles of the whole transistor loop started in lock with a 100 ps step. Two
   failures on the way:

   - The first fit took the oscillator's frequency over the whole 0.40 to 1.30 V sweep of the
     preset band. At ss_hot band 9 peaks near 1.2 V and falls above it, and that fold broke the
     fit, which assumed a curve rising over the whole sweep. The fit now keeps only the rising stretch of the curve around the preset, and refuses a band
     that does not reach 0.1 V either side of it.
   - With the settling run ending 0.52 us after the step, ff_cold's drift over the last 100 ns was
     -3.22 ps against loop_drift's 3 ps. The model gives -2.8 ps there as well: a type-II tail
     with a time constant near 170 ns, which the whole transistor loop had hidden under its
     start. The settling run now ends 0.62 us after the step.

   With both fixes (``signoff sim`` loop at each corner, c265aa4, 2026-12-23, merged extraction)
   the settled error is 2.09 / 3.38 / 2.25 ps, the drift -1.91 / -1.70 / -2.58 ps, the ten-cycle
   run divides by 32 every cycle and pulls the step's error back by 20.9 / 15.5 / 22.7 ps by its
   last edge, and the bench took 562 / 500 / 522 s of CPU at tt / ss_hot / ff_cold.

CI's CPU budget (180 core-minutes) before the two-run loop bench
   .ci/run took 265.5 core-minutes in the clean-clone CI run of 2026-12-23 on ca67e93, of which
   the loop bench took 106.7, the wake bench 43.8 and the relock bench 31.1 by their run folders.
   With the noise bench and the window at three temperatures it took 325 core-minutes in the CI
   run on 6c302e0 (loop 125.7, wake 51.5, relock 37.2), and the release check of the same design
   an hour earlier 282, so the machine's own speed moved the figure by about 15%.
   Two rounds of cuts are recorded under "CI over its CPU budget with the drawn block". The whole
   loop takes 33 to 37 core-minutes a corner, of which about 600 s is the preset's settling run
   and 1280 to 1470 s the loop run, nearly every step at the 4 ps cap. Both the step and the
   reltol of 1e-4 are shared with the model's fitted runs, and the settling run sets the preset
   to within a millivolt, which loop_drift at ss_hot (-2.78 ps against 3 ps in that run) needs, so neither
   was cut. The architecture's two-run form (a settling run with a behavioural oscillator and
   dividers fitted at the corner, then ten reference cycles on transistors) would take about two
   thirds of the loop bench away, but its settling run would be fitted from the same block runs as
   the model, so model_agreement and the lock rows would no longer judge the transistor
   oscillator in the loop. It was not adopted while model_agreement is open at ss_hot.

   A third attempt shortened the preset's settling run from 580 to 320 ns, since the 90 pF tail
   filter settles the tank sooner. The preset moved by 0.1 mV at tt and 0.4 mV at ss_hot, and
   the preset took 511 and 494 s of CPU against 803 and 767 s in the CI run on 6c302e0. The loop
   gave 3.86 and 8.59 ps settled, drift +0.20 and -1.78 ps and model errors of 19.98% and 37.65%
   (``signoff sim`` loop at tt and ss_hot on a scratch clone, 2026-12-23, run beside one other
   loop). It would save about 14 core-minutes of the 145 that are over, and it puts tt's
   model_agreement 0.02% inside its row, so it was not adopted.

   The architecture then made the two-run form the plan's CI loop bench, with the whole
   transistor loop kept as ``make loop_full`` and its figures beside the two-run figures, and
   the drawn block's parallel fingers merged for simulation; the ten-cycle run keeps the
   transistor oscillator in the loop under model_agreement, though over ten cycles only. With the
   merged extraction ``make loop_full`` took 23 to 26 core-minutes a corner (2026-12-23, c265aa4).
   With the loop bench in two runs,
   the merged extraction, the wake bench at one restart phase and the window fault aimed at its
   nine nominal runs, ``.ci/run`` took 170.5 core-minutes and 26.6 minutes of wall time (clean-clone
   CI run of 2026-12-23 on 9caa0c9), and 174.0 core-minutes in the run before it on de1c045,
   whose window fault still reran 60 sampled runs. The same benches ran 15 to 30% slower in the
   later run, so the 9.5 core-minutes of margin is smaller than the machine's own spread. The
   loop, window, wake, relock and faults shares stay over the plan's budgets
   (``ci:cpu:benches``); the window bench's 20 samples, at 23 s of CPU a run, are the largest
   overrun against their plan.

Drawn bank and varactors
------------------------

Metal1 notches at the bias resistors' feet
   In the first layout each resistor's lower contact was joined to its guard ring by a 0.4 um strap
   beside a 0.8 um via landing, which left notches under 0.14 um: 16 m1.2 errors from the kit's
   KLayout deck and 48 met1.2 errors from Magic (``signoff run signoff/tune.toml --only drc,lvs,pex``
   on that layout). The strap is now as wide as the landing.

Gate stacks between the buses
   The render of the first layout showed the two inner varactors dropping their gate stacks into
   the gap between the tankp and tankn buses, where no metal4 was. The buses now run to 0.5 um from
   the centre line.

Well diodes that LVS can't see
   The schematic models each varactor set's well with a
   sky130_fd_pr__model__parasitic__diode_pd2nw, and Magic's sky130A extraction has no device for
   that junction, so the sign-off LVS finds both diodes missing whatever is drawn
   (``signoff run signoff/tune.toml``). ``make lvs-wells`` stands in. It matches the layout against
   the schematic less its well diodes, which passes, and reads the drawn wells from Magic's .ext
   file: 37.4 um2 and 24.5 um of perimeter for each varactor, so 224.6 um2 on vctrl and 149.7 um2
   on vtrack, against the schematic's 218 and 146 um2. The well junctions now sit in a schematic
   cell of their own, ``vco_wells``, beside ``vco_tune`` in ``spice/vco.spice``, with the drawn
   area and perimeter, so the sign-off LVS compares drawn devices only and matches. The tune
   configuration's ``wells`` bench extracts the layout with Magic and fails when a well diode of
   ``vco_wells`` differs from its drawn well by over 1% (``signoff run signoff/tune.toml``,
   SIGNOFF PASS, 2026-12-22).

Tracking wells left free at 10 GHz
   The tuning sweep first tied vtrack to vmid, the bias block's divider, which is no ground at the
   tank's second harmonic. With 22 tracking varactors the tank then ran about 3% fast: the top
   band at tt read 5.26 GHz with the wells on vmid and 5.096 GHz with the wells on the tracking
   integrator's capacitor, under the 5.1 GHz row (tuning bench at tt, extracted block,
   2026-12-22). Every oscillator bench now holds vtrack through the tracking integrator itself,
   preset to vmid, and the coil went from 0.994 to 0.934 nH (Q of 10 kept by its series
   resistor). The bands are then 4.687 to 5.254, 4.727 to 5.344 and 4.668 to 5.162 GHz at tt,
   ss_hot and ff_cold (tuning bench, extracted block, 2026-12-22).

Extracted block three and a half times slower to simulate
   Magic extracts every finger of a varactor and of a bank switch as a device of its own, so the
   extracted vco_tune holds about 170 transistors against 28 in its schematic, each with the
   kit's body resistor network. One tuning transient took 3.8 s with the extracted block and
   1.7 s with the schematic (scratch run of one sweep point at tt), and the tuning bench went from
   147 s to 503 s of CPU at tt. Fewer, wider varactor fingers would run faster, but each finger's
   gate is contacted at one end, and a longer finger's poly resistance would cost Q that the
   kit's model does not show (datasheet, Limitations), so the fingers were kept.

Top band lowered by the extracted block
   With the extracted vco_tune, the tuning bench's top band fell from 5.2913, 5.2569 and
   5.2555 GHz on the schematic to 5.1163, 5.0851 and 5.0784 GHz at tt, ss_hot and ff_cold, under
   the 5.1 GHz row at the last two (``signoff sim signoff/miyarc.toml tuning`` at each corner, with
   and without ``--schematic``, on the present layout). Magic's wiring capacitance adds about
   50 fF across the tank at code 0. On the first layout the tune bench's deck at tt gave 366.4 fF
   with the extracted wiring capacitors and 316.5 fF without them, against 313.2 fF on the
   schematic. The largest parts are 2.3 fF a MIM unit between the tank and the unit's bottom
   plate, outside the MIM device, and about 3.3 fF between each varactor's gate and its well. Of
   the first, 2.0 fF is the kit's own: Magic's extraction of one generator unit (w = l = 4.3 um)
   alone, drawn and extracted in a scratch cell, gives 1.99 fF between its plates beside the MIM
   device, which the MIM model's own area and perimeter terms may already hold. Of the second,
   2.8 fF is the coupling that Magic finds between one generator varactor's gate fingers and its
   source, drain and well stripes, extracted in the same way. Shorter plate wiring in the two
   later floorplans raised the top band at tt only from 5.1095 to 5.1109 and then 5.1163 GHz, so
   the band plan must take up the extracted capacitance.

Missing-via fault refused by its own build
   Once ``make layout`` ran ``signoff extract`` and the finger merge after drawing the block, the
   fault ``plate_via_missing``, whose build was ``make layout``, stopped at the extraction, which
   refuses a layout that does not match its schematic, and the faults check of the tune
   configuration reported a failed build, which is no catch (clean-clone CI run of 2026-12-23 on
   bfad112). ``make gds`` now draws the block alone and is the fault's build, so LVS judges the
   faulty GDS; ``make layout`` draws, extracts and merges. ``signoff run signoff/tune.toml --only
   faults`` then caught it again (2026-12-23).

Oscillator wake
---------------

Tail drain left at ground in standby
   With the enable switch open, the tail device sat at zero drain voltage and its gate charge was
   that of a device in triode. At wake the drain rose to about 0.49 V, and the filtered tail gate,
   0.862 V in standby, stood at 0.920 V 10 ns later and crept back through the 20 kohm filter.
   The frequency was 4.816 GHz 10 ns after wake and 4.903 GHz at 290 ns, still rising (scratch
   deck of the oscillator with its loads, band 7 at vctrl 0.85 V, tt, 2026-12-22, schematic). The
   tail current now flows in standby too, steered by ``xdump`` into a follower, so the tail device
   stays in saturation.

Dummy follower gated from the keeper
   The first follower had its gate on the keeper node. It held the standby tail drain at 0.36 V
   against 0.494 V running at tt, and at 0.463 V against 0.638 V at ff_cold. The 135 mV step at
   wake reached the tail gate through cgd as a 3.4 mV kick, which decayed over about 110 ns. The
   error was near -640 ppm 100 ns after wake, against the frequency reached at 490 ns (same scratch
   deck, tt).

Follower gate on a tap above the keeper
   A tap 135 mV above the keeper node set the standby tail drain at 0.464 V against 0.494 V running
   at tt, and within 1 mV at ss_hot. The error 100 ns after wake was then near -120 ppm at tt and
   +70 ppm at ss_hot (same scratch deck). At ss_hot the rest comes from the tail gate's own running
   offset, about 0.6 mV above the bias line, which the tank's ripple builds up through cgd and the
   20 kohm filter.

Filter of 9 pF and 7.2 kohm
   The filter kept its corner near 2 MHz with five times the capacitance, which cuts the cgd share
   of both the wake step and the ripple. The oscillator wake bench gave -45.9, +62.6 and -114.7 ppm
   at release and -7.1, +17.2 and -12.7 ppm at 300 ns, at tt, ss_hot and ff_cold (2026-12-22,
   schematic). At ff_cold the standby tail drain sits 56 mV under its running level, because the
   keeper's divider holds the tank at 1.162 V while it runs at 1.232 V.

Filter of 18 pF and 3.6 kohm
   Ten 1.8 pF units and 3.6 kohm, corner still near 2 MHz, gave -25.8, +42.8 and -76.4 ppm at
   release and -4.9, +12.9 and -11.4 ppm at 300 ns at tt, ss_hot and ff_cold (oscillator wake
   bench, 2026-12-22, schematic). The design carries this filter. The relock bench at tt and 125 C
   then measured +102 ppm at release, so the hot corners had the least margin.

Standby tail drain against temperature
   Operating points in standby, against the running tail drain taken from the scratch deck at each
   condition, showed the follower set the standby drain 30 mV low at tt, 62 mV high at tt and
   125 C, level at ss_hot and 56 mV low at ff_cold. The running drain falls by 82 mV from 27 C to
   125 C at tt, while the keeper and the wide follower barely moved. A keeper chain with a diode
   at its foot, for a falling tap, still left the drain 75 mV high at tt and 125 C, and was not
   kept. The keeper is now a stiff divider near 100 uA, and the follower is a quarter of its width,
   so that its vgs rises with temperature. The standby drain then sits 19 mV low at tt, 9 mV high
   at tt and 125 C, 30 mV low at ss_hot and 17 mV low at ff_cold. The oscillator wake bench gives
   -20.1, -0.7 and -33.7 ppm at release and -1.8, -0.7 and -5.3 ppm at 300 ns at tt, ss_hot and
   ff_cold (2026-12-22, schematic). Standby draws 3.93 mA from the supply at tt, of which about
   3.5 mA is the tail current in the dummy branch and 0.1 mA the keeper.

Follower at ff and 125 C
   The relock bench measures the wake at 125 C at every corner, and at ff it gave +109.8 ppm at
   release, against +52.7 ppm at tt and -0.7 ppm at ss (relock bench, 2026-12-22, schematic).
   There the standby tail drain sits 57 mV above its running level of 0.437 V, which falls by
   195 mV from -40 C to 125 C at ff. A follower of half the width again tracked temperature
   within 31 mV over tt, tt at 125 C, ss_hot, ff_cold and ff at 125 C, but its gate then had to sit
   within a few tens of millivolts of the supply. The tap that brought it up to the running level
   followed the supply, and left the drain 30 mV low at ss_hot and 61 mV high at ff_cold
   (operating points in standby). It was not kept.

Held vtrack against the solver's tolerance
   With the standard-vt PMOS pair and vtrack held on the integrator's 60 pF, the oscillator wake
   bench missed its own settling check at tt and ss_hot, where the frequency fell 21.5 and 60.6 ppm
   over the last 100 ns. Its measure, taken without that check, gave +130.5 and +319.0 ppm at
   release and +67.8 and +185.5 ppm at 300 ns, while ff_cold passed with +38.1, +10.2 and -2.7 ppm
   (oscillator wake bench, 2026-12-22, schematic). The standby levels were not the cause. At ss_hot
   the standby tail drain sits 3 mV above its running level and the tail gate stays on the bias
   line. The keeper holds the tank 66 mV above its running common mode of 0.982 V, which gives a
   step at wake and no drift.

   A probe run at ss_hot saw vtrack fall 0.45 mV per 100 ns and the filtered tail gate rise about
   1 mV over 360 ns. From 80 to 180 ns after wake the frequency fell about 70 ppm per 100 ns. It
   fell 12 ppm with vtrack tied to a source and 37 ppm with the tail gate tied instead. No leak
   accounts for the fall of vtrack, which needs 0.27 uA. An operating point gives 0.74 nA from the
   tracking wells and 72 pA from the integrator. A bare tracking set, driven by a 5 GHz sine with
   its wells on a floating 60 pF, fell 0.18 mV per 100 ns at the default tolerance, 0.05 mV with
   gear and 0.02 mV with reltol=1e-5. The floating node integrates the solver's current error
   against about 9 mA peak to peak of second-harmonic current, and the tail gate's 18 pF does the
   same on top of its real offset from the tank's ripple. These probe decks ran without the
   bench's ngspice init and drew about 5% more standby current, and the sine test gave the same
   rates with it.

   The bench's own decks with reltol=1e-4 added gave +38.6, +125.3 and +29.9 ppm at release,
   +13.7, +70.1 and +10.2 ppm at 300 ns and -4.1, -22.8 and -2.4 ppm over the last 100 ns at tt,
   ss_hot and ff_cold (scratch copies, 2026-12-22, schematic). At ss_hot vtrack still fell
   0.16 mV per 100 ns while the tail gate had settled, so the tolerance there is not yet tight
   enough. The standby path is unchanged, because no change there removes a solver error.
   gm_ratio at ss_hot stays 3.17 (core bench).

   At ss_hot with trap, reltol=1e-5 and 620 ns the bench gave -2.3 ppm at release and -0.9 ppm
   over the last 100 ns in 1020 s of CPU; with trap, 1e-5, KLU and 450 ns -4.0 and -1.7 ppm in
   656 s; with gear, 1e-4, KLU and 450 ns +23.4 and -7.5 ppm in 361 s (``signoff sim`` osc_wake,
   extracted block, 2026-12-22). So the 125 ppm at ss_hot was the solver's. The decks now run
   gear at 1e-4 for 460 ns: gear's own phase lag is common to the run, whose error is taken against
   its own end, and the running frequency it prints is about 0.3% under trap's. tt and ff_cold
   then gave +44.0 and +27.6 ppm at release, and the relock bench at ss_hot 0.845 us with no case
   whose flag falls after rising (``signoff sim`` runs, 2026-12-22).

Held vtrack at ff and 125 C
   In gear at reltol=1e-4 the oscillator wake run at ff, 1.89 V and 125 C, which the relock bench
   makes at ff_cold, fell about 20 ppm every 100 ns from 60 to 440 ns after wake and missed its own
   settling check at -20.9 ppm over the last 100 ns (``signoff sim`` osc_wake at ff_cold and
   125 C on bac33b7, 2026-12-24). Means over whole tank periods in 8 ns windows showed vtrack and
   the held node falling 0.147 mV per 100 ns, which needs 88 nA from their 60 pF. The tail gate rose
   0.09 mV per 100 ns, the bank's open plates 0.03 mV, and vmid and the bias lines moved under
   0.1 uV. With vtrack tied to a source the fall was 4.7 ppm per 100 ns, and tying it 1 mV higher
   raised the tank by 565 kHz, so vtrack carried 16.6 ppm of the 20.5 ppm per 100 ns.

   No leak supplies 88 nA, and the fall belongs to the solver, as at ss_hot before. Zero-volt
   sources in every branch at vtrack and the held node cut it to 0.053 mV per 100 ns without
   changing the circuit. With a tighter tolerance the same deck gave the figures below (scratch
   copies of the bench's deck under the run's start-up file, 2026-12-24).

   ==========  ==================  =================  =============  ===========
   Solver      vtrack (mV/100 ns)  Last 100 ns (ppm)  Release (ppm)  Time points
   ==========  ==================  =================  =============  ===========
   gear, 1e-4  -0.147              -20.9              +68.1          154725
   gear, 3e-5  -0.032              -7.0               +28.0          234028
   trap, 3e-5  -0.013              -6.4               +11.1          167929
   trap, 1e-5  -0.012              -3.7               +12.0          245433
   gear, 1e-5  -0.002              +1.1               +3.8           359195
   ==========  ==================  =================  =============  ===========

   The release error is taken against the end of the run, so the solver's ramp had added about
   60 ppm to it. The oscillator wake decks now run trap at reltol=3e-5 with KLU, 330 s of CPU
   against 280 s for gear at 1e-4 in that deck.

   With that setting the relock bench at 125 C gave 0.5696 / 0.5696 / 0.7232 us, a release error of
   55.93 / 49.06 / 54.93 ppm and C1's share 31.34 / 29.76 / 29.77 ppm at tt / ss_hot / ff_cold,
   and its wake run moved -6.9 / -1.7 / -6.4 ppm over the last 100 ns. At ff_cold 2 of its 64
   cases still see the lock flag fall after rising (static -9 ps, +200 ppm, first edges +15.7 and
   +16.6 ps). The track bench gave 0.0875 / 0.1295 / 0.124 mV of droop and the oscillator wake
   bench 8.56 / 1.51 / 9.40 ppm at release, against +6.86 and -2.94 ppm at tt and ss_hot with trap
   at 1e-5. The wake bench's first error at ff_cold was -27.7 ps and shrank every cycle to -1.0 ps
   (``signoff sim`` relock, track, osc_wake and wake on e192932, 2026-12-24, schematic with the
   extracted tuning block).

   At that tolerance the truncation test rejected about one step in five at the 4 ps cap. With
   trtol=60 every step sits on the cap, for 40% fewer iterations, and the same decks at tt and at
   ff_cold and 125 C gave +7.84 and +10.73 ppm at release and -1.96 and -0.79 ppm over the last
   100 ns (scratch copies of the decks of those runs, 2026-12-24), so the decks run with it.


Oscillator drift
----------------

The tuning bench splits the drift of the band nearest 5.0 GHz between 125 C, 1.89 V and -40 C,
1.71 V by source. Each piece of the tank (core, varactor sets, bank, loads, coil) is driven alone
with the differential sine and common mode that the oscillator showed at each extreme, and its
equivalent capacitance is read from the fundamental of its current. The pieces then move one at a
time from the hot state to the cold state against the coil, and the resonance moves by each
share. Figures below are schematic figures from that bench (tuning, 2026-12-22), with vctrl and
vtrack at 0.85 V.

Core capacitance of the first tank
   The first tank drifted 336 MHz at tt (band 4): core +376 MHz, common mode through the varactors
   +60, swing +8, the varactors' own temperature -152, bank +9, loads +14, remainder +23. The core
   read 563 fF hot and 438 fF cold, because its lvt pairs sit near weak inversion and their
   capacitance follows the inversion level over the cycle. At ss_hot the drift was 355 MHz (core
   +382) and at ff_cold 276 MHz (core +317).

Core alone, driven at each extreme
   Scratch decks drove the core alone at each extreme's operating point to rank pair sizes at tt
   models. The lvt pairs at 160 and 200 um gave 15.96 mS of negative conductance at 125 C and
   1.71 V against 468 fF. Narrowing both to 80 and 100 um gave 10.81 mS against 243 fF, a PMOS of
   standard vt at 0.15 um and 200 um gave 15.96 mS against 335 fF, and standard vt on both sides
   gave 11.8 mS against 272 fF. The core's change between the extremes fell from 113 fF to 43 fF
   with the standard-vt PMOS.

Narrower lvt pairs
   NMOS 120 um and PMOS 150 um, both lvt, with a 1.33 nH coil. Drift 244 MHz at tt with the core
   at +289 MHz, gm_ratio 3.26 at ss_hot (core bench). Dropped, because the core's share fell by a
   quarter only and the start-up margin fell with it.

Standard-vt PMOS pair
   pfet_01v8 at 200 um and 0.15 um with the lvt NMOS kept, and a 1.38 nH coil. Drift 175 MHz at tt
   (band 2): core +128 MHz, common mode +81, swing +4, varactors' own -110, bank +9, loads +19,
   remainder +44. gm_ratio rose to 3.78 at ss_hot, and the tail headroom at ff_cold fell from 349
   to 81 mV (core bench). Kept. The tank's common mode now moves from 1.11 V hot to 0.89 V cold,
   against 1.17 and 1.05 V before, so the common-mode share grew; it is the next source to cut.

Tracking set, 2 devices a side
   The first cut reached 62 MHz down and 39 MHz up from vmid against 1.3 times 175 MHz, and
   drift_margin read -1098 mV at tt with the standard-vt core.

Tracking set, 4 devices a side
   With a 1.22 nH coil: reach 115 and 73 MHz, drift 153 MHz, drift_margin -462 mV and
   held_kelvin 131 K at tt, gm_ratio 3.58 at ss_hot. Dropped for lack of reach.

Tracking set, 6 devices a side
   With a 1.14 nH coil: reach 169 and 108 MHz, drift 146 MHz, drift_margin -95 mV and held_kelvin
   165 K at tt, gm_ratio 3.44 at ss_hot. Dropped for lack of reach.

Tracking set, 8 devices a side
   With a 1.08 nH coil: reach 219 and 142 MHz, drift 140 MHz, drift_margin +58 mV at tt, gm_ratio
   3.31 at ss_hot. The reach upwards was 1.01 times the drift. Dropped.

Tracking set, 10 devices a side
   With a 1.012 nH coil: drift_margin +196, +200 and +190 mV at tt, ss_hot and ff_cold, gm_ratio
   3.18 at ss_hot, band_high 5.22 GHz at ff_cold. The reach upwards was 1.28, 1.38 and 1.24 times
   the drift at the three corners. Dropped for the reach at tt and ff_cold.

Tracking set, 12 devices a side
   With a 0.9645 nH coil the start-up margin fell to 3.07 at ss_hot (core bench), too close to
   3 to keep. Not run further.

Wider standard-vt PMOS pair
   With 11 tracking devices a side, the PMOS pair at 260 um (0.949 nH) and at 300 um (0.92 nH)
   raised the tank's common mode at ss_hot and with it the loop varactor's reach above vmid, from
   20 to 24 MHz at 200 um to 27 to 32 and 31 to 36 MHz. The drift at ss_hot rose to 161 and 178
   MHz against 144 at 200 um, and gm_ratio at ss_hot read 3.19 and 3.21 (core bench). The runs of
   the 300 um pair at tt and ff_cold had vtrack on vmid in their drift runs as well (see the next
   entry), so they are not comparable and are not quoted. Dropped for the drift, and the reach
   above vmid at ss_hot is left open.

Tracking wells on the vmid divider
   With 11 tracking devices a side and vtrack tied straight to the bias block's vmid, as the top
   level holds it until the tracking integrator exists, band 7 ran at 5.109 GHz against 4.959 GHz
   with vtrack on a source of its own (scratch decks of the tuning deck, tt). The divider leaves
   the wells free to follow the tank's common mode at 10 GHz. A capacitor of 2, 5 or 20 pF from
   vtrack to ground gave 5.029, 4.997 and 4.971 GHz. The tuning bench now drives vtrack from its
   own source for the drift runs, which is how the integrator's capacitor will hold it, and leaves
   it on vmid for the band sweep that the loop benches share with the top level.

Tracking set, 11 devices a side
   With a 0.994 nH coil (3.123 ohm for Q = 10 at 5 GHz): drift 137, 144 and 118 MHz at tt,
   ss_hot and ff_cold, a reach of 286 and 190, 294 and 210, and 282 and 168 MHz down and up from
   vmid, so the upward reach is 1.39, 1.46 and 1.42 times the drift. drift_margin reads +189, +196
   and +252 mV, and held_kelvin the whole 165 K, at gm_ratio 3.13 at ss_hot (tuning and core
   benches). Kept. The varactors' own temperature and the common mode through them now outweigh
   the core (at tt: core +132 MHz, common mode +246, swing +24, varactors' own -304, bank +5,
   loads +14, remainder +19).

Tracking integrator
-------------------

Scratch figures without the kit's compatibility mode
   The first rate figures came from scratch decks run without ngspice's ``hsa`` compatibility mode,
   which the sign-off runs select. The same deck then read 11,276 /s in scratch and 13,376 /s under
   ``signoff sim`` (track bench, tt, 2026-12-22). Every figure below and in the block's comments
   comes from ``signoff sim`` or from scratch runs with the same mode.

Output offset from fingered mirrors
   The first output mirrors took a twentieth of the pair current from one device against a 20-finger
   diode (``nf=20``). The model gives the fingered device a few percent more current per finger, so
   vctrl rested 50 mV above vmid at ff_cold, and the rising step of the rate run read a falling
   slope (track bench, ff_cold, 2026-12-22). The mirrors now use a tenth, ten separate unit diodes
   against one unit, and the pair runs at 1.3 uA so that the input-referred offset, which goes as
   the tail current times the degeneration, stays between 1 and 6 mV at every corner.

Rate spread over corners
   The rate is Gm/C with Gm set by res_high_po, so it moves with the resistor and the MIM corners
   together, 1.34 times and 1.26 times from ss_hot to ff_cold. With the pair's tail from the pump's
   vmid/R line and the tail at 10 uA, the rate spread 1.80 times (8,394 /s at ss_hot to 15,132 /s at
   ff_cold, track bench, 2026-12-22). A quarter of the degeneration in res_xhigh_po did not help:
   its model has no temperature coefficient in ngspice and its corner spread is larger, so the
   spread stayed at 1.79 (scratch runs with the sign-off mode, 2026-12-22). With the tail from a
   beta-multiplier line, whose current rises with temperature, the pair's 2/gm no longer adds to the
   resistor's positive temperature coefficient, and the spread is 1.74: 8,493 /s at ss_hot, 11,211
   /s at tt and 14,743 /s at ff_cold (track bench, 2026-12-22), inside 0.5 to 0.9 of 1.67e4 /s with
   under 2% to spare at each end.

Loop preset off by the tracking capacitor
   With the integrator in the loop, the tt loop settled at +34.98 ps with vctrl 41.8 mV above its
   preset, a drift of -8.45 ps over the last 100 ns, 50 window sets and a model error of 80.5% (loop
   bench, tt, 2026-12-22). The preset's settling run tied the tracking wells to vmid, whose divider
   leaves them free at 10 GHz, while in the loop they sit on the integrator's 25 pF, which shorts
   the tank's second harmonic there. The tank ran 1750 ppm slower on the capacitor: 4.99040 GHz
   against 4.99917 GHz at 0.9016 V in band 5 (preset settling runs of the loop bench, tt,
   2026-12-22). The settling run now holds vtrack at vmid through the integrator itself, as the loop
   does, and the loop settled at -14.19 ps with vctrl 0.1 mV from its preset, a drift of 0.58 ps, no
   window sets and a model error of 13.18% (loop bench, tt, 2026-12-22).

Preset too slow at ss, -40 C
   At the crossing of ss transistors with -40 C, 1.71 V and high resistors and capacitors, the
   preset switch of a 2 um nfet and a 4 um pfet at 1 um length left vtrack 6.97 mV from vmid after
   10 us from 1.3 V (track bench deck in scratch runs with the sign-off mode, 2026-12-22). The
   switch is now 8 um and 16 um, which leaves 0.01 mV there. Its leakage in hold raises the droop at
   125 C from 0.51 to 0.75 mV at ff_cold, under the 2 mV row.

Rate against the 11-a-side tracking set
   The integrator was first sized for a tracking gain up to the loop gain. The tracking set of 11
   devices a side has 3.66 times the loop gain (724 / 577 / 746 MHz/V against 198 / 157 / 204
   MHz/V at tt / ss_hot / ff_cold, tuning bench), so the rate of 10,542 / 8,097 / 13,667 /s put the
   tracking path's unity gain at 2.31 / 2.28 / 2.18 times 1/100 of the filter zero (track bench,
   2026-12-22, with the zero from the model bench's R and C1 at each corner). The same runs found
   the 22 tracking wells drooping the 25 pF by 3.01 / 2.69 / 3.40 mV in 100 us at 125 C, over the
   2 mV row. The capacitor is now twelve 5 pF plates, which the droop needs anyway, and the output
   takes a fifteenth of the pair's difference current instead of a tenth for the rest of the cut.
   Taking all of it in MIM would have needed 90 pF, and a larger degeneration would have raised the
   input-referred noise. The rate is 3,071 / 2,338 / 4,020 /s, 0.674 / 0.658 / 0.642 of the bound,
   and the droop 1.33 / 1.18 / 1.50 mV (track bench, 2026-12-22).

Preset of 60 pF at ss, -40 C
   With 60 pF the 8 um and 16 um preset switch left vtrack 20.55 mV from vmid after 10 us from
   1.3 V at ss, -40 C, 1.71 V and high resistors and capacitors (track bench deck in scratch runs
   with the sign-off mode, 2026-12-22). Near vmid the nfet alone conducts there, in saturation with
   0.83 V on its gate, so vtrack fell at a near-constant 40 mV/us. Widening the pfet did little
   (20 um and 40 um left 1.4 mV, 24 um and 24 um left 1.1 mV). The switch is now 24 um each, which
   leaves 1.14 mV there and raises the droop at ff_cold from 1.46 to 1.50 mV.

Tracking wells drooping the held vtrack
   vtrack's 60 pF lost 1.33 / 1.18 / 1.50 mV in 100 us of hold at 125 C (track bench, tt / ss_hot
   / ff_cold), 196 / 144 / 218 ppm at the tracking gain of 735 / 611 / 728 MHz/V, more than the
   whole wake budget. An operating point at 125 C gave 739 pA from the tracking wells and their
   junction and 73 pA from the integrator, 66 pA of it from the preset switch's junctions
   (scratch decks with the sign-off mode, tt). The capacitor was moved to a node of its own, and in
   hold a follower of it drove the wells and the preset switch, so that only the output switches
   and the pass gate to the wells leaked onto it. That follower was later withdrawn (below), and
   the row stays open.

One-stage hold follower
   The first follower, an lvt nmos pair on a pmos mirror of 8 um length, was 7.65 mV off at
   0.5 V and 0.09 mV at 1.2 V (tt, 125 C), because the mirror's two drains differ by the output
   level. At wake that offset reaches the held voltage through the wells' capacitor, and vtrack
   came back 0.98 mV off (track bench, tt, 125 C). A second stage, whose gate held the first
   stage's drains where the mirror sets them, gave -0.7 to -0.9 mV at 0.5 V and under
   0.15 mV from 0.7 to 1.3 V at every corner and at -40, 27 and 125 C (dc sweeps in scratch decks).

Ringing hold follower
   With 3 pF of Miller capacitance and an output stage of 16 um by 8 um the two-stage follower
   overshot a 10 mV step by 47 to 69% into 7 pF (scratch transients at the three corners, 125 C),
   because the output stage's 2 pF of gate capacitance held its second pole under the unity gain.
   An output stage 4 um long and a 40 kohm res_high_po in series with the 6 pF Miller capacitor,
   which moves the zero into the left half plane, gave at most 2.6% overshoot at every corner
   and at -40, 27 and 125 C, into 7 pF and into the follower's own node.

Held node left free at the operating point
   Benches that start the loop in hold from an ``.ic`` on vtrack left the new held node to the
   operating point, which put it at half the supply, 45 to 135 mV from vtrack's start, and the
   follower then moved vtrack by up to 144 mV within 20 ns (scratch decks at the three corners and
   -40, 27 and 125 C). The loop, settling and oscillator settling decks then set the held node to
   vtrack's start as well.

Tank swing pumped onto buffered wells
   The tank's swing pumps about 110 fC onto the tracking wells through the varactors' curvature:
   with the wells on 5 pF they rose 15 mV when a 5 GHz swing of 0.5 V a side and a 70 mV second
   harmonic were switched on (scratch deck with the tank driven by sources, tt, 125 C). On the old
   floating 60 pF the same charge moved vtrack 1.8 mV down at standby and back up at wake. With the
   follower driving the wells from the start of hold, it took that charge at standby and had to
   give it again at wake with a unity gain near 0.5 MHz. In the oscillator wake run the preset's
   release, 1 ns before the wake, also left a 51 mV kick on the 5 pF for the follower to work off.
   The relock bench at tt then stopped in that run, whose frequency was +950 ppm off at release and
   still moved -127.5 ppm over its last 100 ns (``signoff sim`` relock, tt, 125 C). A 50 kohm resistor between the wells and the switches,
   tried first against what looked like rectification in the pass gates, only slowed the wells'
   settling. The block then took the oscillator's enable. The follower drove the wells only in
   hold with the oscillator stopped, about 140 ns after the enable fell (400 kohm and 0.5 pF),
   and let go as the enable rose, so the wells floated on the whole capacitor whenever the swing
   came or went. Through running, hold and wake with the swing switched by sources, vtrack came
   back within 0.027 mV, against 0.019 mV for the old floating capacitor in the same deck. A lag
   near 14 ns had left 0.37 mV (scratch decks, tt, 125 C).

Hold follower withdrawn after the tank moved
   With the follower and the split capacitor (5 pF on vtrack, 55 pF on the held node) the block
   met track_droop at 0.039 / 0.005 / 0.057 mV (track bench, tt / ss_hot / ff_cold, 125 C), but
   the tuning bench's bands rose by about 0.5% while the whole loop's tank did not. The loop
   bench's preset at tt then moved from the curve's 0.8237 V to 0.9275 V to reach 5.0 GHz, and the
   wake bench, which presets from the curve alone, woke about 5000 ppm slow at ff_cold: its first
   error was 32.5 ps and then grew by about 30 ps a cycle to 274 ps (``signoff sim`` loop at tt
   and wake at ff_cold on the tree merged as 123f1de). The oscillator settling run inside the
   relock bench at ff_cold and 125 C also stopped, still moving 21 ppm over its last 100 ns. The
   cause was not found before the block went back to its single 60 pF capacitor on vtrack, so
   track_droop and the tracking share of the wake error stand as measured with that capacitor.

Tracking wells parked in standby
   The 0.5% came from the tank's start. Its common mode pumps charge through the tracking
   varactors onto vtrack, which lifted the 5 pF about 35 mV, and the 1 kohm path to the held node
   gave it back over about 8 ns. The tuning bench reads the tank 2.0 to 4.4 ns after start, inside
   that recovery, and the loop reads it much later: 5.03114 GHz with the split against 5.00195 GHz
   with the single 60 pF in the tuning window (scratch tuning decks at tt, band 6, vctrl 0.85 V,
   under signoff's ngspice set-up, 2026-12-24). The block now has 10 pF on the wells and 50 pF on
   the held node, joined by a 28 um nfet and a 40 um pfet whose bodies sit on vtrack, and the
   follower lets go about 3 ns after that switch closes at a wake. The tuning bench and the loop's
   preset agree again (tt preset 0.8135 V from the curve's 0.8255 V, against 0.8223 V from
   0.8406 V with the single capacitor), and track_droop gave 0.0875 / 0.1295 / 0.124 mV at tt /
   ss_hot / ff_cold (``signoff sim`` track on 44b2a02, 2026-12-24, schematic with the extracted
   tuning block). At ff_cold and 125 C the relock bench then stopped in its oscillator wake run,
   whose fall turned out to be the solver's (entry "Held vtrack at ff and 125 C").

Phase error timed at the reference pad
   The loop and wake benches time fb against the reference pad. With the latency replica the
   detector compares fb with the replica's output, 557, 713 and 460 ps after the pad at tt, ss_hot
   and ff_cold and 125 C (the relock bench's latency deck), so at lock fb sits that far behind the
   pad, and the loop bench's release shift would start its run with that delay as a phase step.
   Run with their reference probe on ``xpll.ref_late`` (a scratch copy of the benches, schematic,
   tt), the loop settles at +6.09 ps with 4.56 ps of spread, 0.26 ps of drift, no window set and
   20.49 mW, and the wake bench reads 416.1 ps. The same loop bench on the design without the
   replica gave -7.49 ps, 5.12 ps, -0.67 ps, no window set and 20.37 mW. Its model comparison
   reads 20.02 % without the replica and 21.76 % with it, once the step is taken at the first
   detector reference edge after 60 ns (at the pad's 60 ns the comparison puts the step one
   period early and reads 104.95 %). Open until the benches take the detector's reference.



Oscillator noise from the bias line
   The first complete noise bench at tt estimated 1.179 ps of jitter, 1.163 ps of it from the
   oscillator, four times its budget (``make noise``, 2026-12-23). The free-running estimate fell
   from -90.2 dBc/Hz at 1 MHz to -129.9 at 10 MHz, 40 dB a decade, because the bias block's
   noise reached the tail through the nb_vco filter of 3.6 kohm and 18 pF, whose corner near
   2.4 MHz let it through up to the loop's bandwidth. Fifty 1.8 pF units in place of ten put the
   corner near 0.5 MHz: the estimate is 0.596 ps, of which the oscillator is 0.564 ps, with
   -99.6 dBc/Hz at 1 MHz and -135.9 at 10 MHz, and the oscillator wake error at release is
   +28.05 ppm at tt and +21.96 ppm at ss_hot against +44.0 and +24.1 ppm before, since the larger
   capacitor also takes a smaller share of the tail's cgd kick (``signoff sim`` noise at tt and
   osc_wake at tt and ss_hot on a scratch clone with the change, 2026-12-23). The filter costs
   about 36,000 um2 more of MIM.

Loop filter
-----------

Hold switch an eighth of the filter's resistor
   The hold switch in series with C1 was a transmission gate of a 4 um nfet and an 8 um pfet,
   both standard-Vt at 0.15 um. In the middle of the vctrl window both devices sit near their
   threshold, the pfet more so with its well at vdd, and the switch read 1.86 kohm at tt and
   2.50 kohm at ss_hot with vctrl at 0.9 V. Its worst share of the resistance in series with C1
   was 16.8%, 13.0% and 16.5% at tt, ss_hot and ff_cold (at 1.00, 0.90 and 1.05 V), so that
   resistance moved by 17.9%, 12.0% and 18.2% with the band's lock point (filter bench with the
   filter of 1fa1357, schematic). Standard-Vt devices would need about 84 um each for 1.5%
   (scratch sweep of each device's conductance over the window at every corner), so the switch
   is now a low-Vt pair. With a 24 um nfet and a 48 um pfet the share was 1.12%, 1.32% and 0.90%
   at tt, ss_hot and ff_cold, but 2.84% at ss, -40 C and low resistors (filter bench on 8526930,
   and the crossings configuration's ss_cold_rc_low). The pfet is now 120 um at 0.35 um, the
   shortest that the model takes, and the share is 0.50%, 0.61% and 0.38% with a spread of the
   resistance over the window of 0.21%, 0.22% and 0.16% (filter bench on 4a8c208, schematic),
   and 1.07% and 1.41% at ss_cold and ss_cold_rc_low (crossings configuration, same commit).

Charge of the wider switch on C1
   The 24 um and 48 um low-Vt pair without dummies raised C1 by 2.6 mV at 1.2 V and 3.0 mV at 1.3 V
   as hold opened, at ff_cold and 125 C (scratch copy of the standby bench's deck, schematic,
   2026-12-23). The standby bench's droop_mv rose to 1.90, 1.49 and 2.42 mV at tt, ss_hot and
   ff_cold (standby bench on 1fa1357 with that pair in place of the gate, schematic), against 2.5 mV
   for C1's share of the wake budget. The zero node holds only junction capacitance and reaches C2
   through the 15 kohm resistor, and the gate edge is slow against the channel's time constant, so
   most of the channel charge lands on C1 rather than half of it. Half-size dummies left 1.6 mV at
   1.3 V, and copies of both devices at full size with both ends on c1, which turn on as the switch
   turns off, leave 0.07 to -0.28 mV from 0.4 to 1.3 V (same scratch deck). The dummies' junctions
   add leakage, nearly all of it from the nfets (79 pA for the switch and 251 pA for its dummy
   against 6 and 29 pA from the 48 um pfets, an operating point at ff, 1.89 V and 125 C), which is
   why the pfet rather than the nfet was widened. droop_mv is 0.945, 0.812 and 1.077 mV and
   park_offset_mv 6.17, 4.01 and 9.08 mV at tt, ss_hot and ff_cold (standby bench at 125 C on
   4a8c208, schematic).

Park buffer's offset over mismatch
   With 20 mismatch samples, park_offset (vctrl less the held C1 voltage after 100 us of standby
   at 125 C) spans -4.20 to +9.74 mV at tt, -6.67 to +7.64 mV at ss_hot and +5.65 to +12.59 mV at
   ff_cold, where 7 of the 20 samples are over the row's 10 mV (``signoff sim`` standby,
   2026-12-24, schematic). In the first six ff_cold samples the offset is +6.2 to +12.5 mV with C1
   at 0.78 V and -1.2 to +5.3 mV at 1.2 V (their run logs): the buffer is a five-transistor follower whose pair and mirror sit at
   unequal drain voltages at a low input, so most of the ff_cold offset is systematic. Attempt 1:
   the buffer's low-Vt pair at 40 um by 2 um instead of 20 um by 1 um, which cut the ff_cold
   offset to 5.03 to 9.21 mV, but the pair's added capacitance left the buffer ringing after the
   pump's enable, with its output swinging from 0.74 to 1.47 V 300 ns after hold fell and a park
   step of up to 28.5 mV (same bench, scratch copy written out at tt, sample 18). The pair is back
   at 20 um by 1 um and the row stands on signoff/pending.

vtrack's droop over mismatch
   With 20 mismatch samples, track_droop (vtrack from before a hold of 100 us at 125 C to 0.5 us
   after the return to tracking) reaches 0.772 / 1.045 / 1.010 mV at tt / ss_hot / ff_cold against
   the row's 0.25 mV, with 12 to 14 of the 20 samples over at each corner, where the nominal run
   gives 0.0875 / 0.1295 / 0.124 mV (``signoff sim`` track at each corner, 2026-12-24,
   schematic). While the wells sit on the follower of the held node they take the follower's
   offset, and when the switch rejoins them to the held capacitor that charge stays on vtrack in
   the ratio of the wells' and vtrack's capacitance to the whole. No attempt yet; the row stands on
   signoff/pending, and the relock bench's vtrack term is still the nominal droop.

Make targets and inputs
-----------------------

First command on a fresh clone
   ``make loop`` depended only on the install step, so on a fresh clone every row stopped at
   "there is no file build/layout/vco_tune_merged.spice" within 3 s. ``make gds`` removed the
   built layout before Magic found that the kit was missing, ``.ci/install`` took an empty
   PDK_ROOT, and ``make CORNER=nokit loop_full`` started a full run at every corner, because
   loop_full loops over the configured corners and never read CORNER. Every bench target now
   depends on the merged extraction, which is remade when it is missing or older than its
   sources, ``.ci/kit`` checks the kit before anything is removed, and the Makefile reads the
   corners from the locked limits and stops on any other CORNER before a target starts
   (``tests/test_make.py``).

Numbers cut at the end of a file
   A results file or ngspice output cut in its last number read as another number (``3.0e-0`` as
   3.0, a Q of 3141.5 from a cut susceptance), and a reference of 1 Hz set the model stepping
   through millions of feedback edges a period without end. Every results file and every ngspice
   output must now end in a newline, the tune and fit parsers refuse a line that does not read in
   full, an ngspice error names the whole line that ngspice printed, and the model refuses bands
   more than a factor of 2 from N f_ref, a latency of a reference period or more, a wake error
   that is not a finite number, and, before a run that must lock, bands that can't reach N f_ref
   over the vctrl and vtrack windows (``tests/test_refusals.py``). A cold start still runs such
   bands, because its band search must report them as a failed calibration.

CI time
-------

ci:cpu:benches (.ci/run at most 180 core-minutes)
   The clean-clone CI run of 2026-12-24 on cf7a5aa took 228.8 core-minutes, against 170.5 on
   9caa0c9 before phase_pick. The pick bench (18.6), the relock bench's own pick sweep at 125 C
   (about 16) and 30 to 70% more CPU in each whole-loop run made the difference. Attempts:

   1. The pick sweep alters the reference source between points in one session instead of a
      reset, which parsed the deck again for every point, with KLU, no direct operating-point
      attempt and a 7 ps step limit on its sine-driven tank. It took 33 to 47% less CPU with
      every figure within 0.6 ps and every count unchanged (``signoff sim`` pick at the three
      corners and at ff_cold and 125 C, 2026-12-24, before and after side by side). A 8 ps limit
      moved ff_cold's first down pulse by 0.87 ps and was not kept. Adopted.
   2. The divider bench stops an fmax trial as soon as its next feedback edge is too late for a
      pass. Every printed figure stayed identical, and ss_hot fell from 238 to 183 s; tt and
      ff_cold, whose trials pass or fail late, did not move (``signoff sim`` divider, 2026-12-24).
      Adopted.
   3. The loop bench's settling run at a reltol of 5e-4 and of 1e-3 took 17 and 44% fewer steps
      than at 3e-4, but moved the error series by up to 1.7 and 3.5 ps and widened the settled
      spread from 1.2 to 2.9 ps at the default. A chgtol of 1e-13 halved the steps and moved the
      series by 13 ps. The steps are short for about 1.6 ns after each reference edge while the
      pump and bias nodes settle, which sets the filter's charge (scratch runs of the tt settling
      deck under signoff's ngspice set-up, 2026-12-24). Not adopted.
   4. Device bypass (``.options bypass=1``) in the release run at tt took 21% less CPU but moved
      vctrl's end from 0.845 to 0.603 V and the first feedback edge by 1.6 ns (scratch run,
      2026-12-24). Saving only the probed nodes took 3% off. Neither was adopted. The release run,
      which finds the first edge's error for the ten-cycle run, can't share the ten-cycle run's
      session, because the reference edge that it moves comes before the feedback edge that
      measures it when the error is positive.
   5. The block fits and the tuning sweep reset once before the lock and latency runs, alter the
      latency run's tank sources in place and skip the direct operating point in the sweep decks.
      Every printed figure and data file stayed bit-identical at the three corners, and the model
      and tuning benches took 4 to 9% and 3 to 4% less CPU (``signoff sim`` model, tuning and
      relock, 2026-12-24, side by side with the tree before). Adopted. The rest of these benches
      is transient simulation.

   With the first, second and fifth, the clean-clone CI run of 2026-12-24 on 6f6cdc7 took 190.4
   core-minutes in 31 min 22 s (loop 54.7, wake 26.7, relock 23.2 by run folders). Nearly every
   step of the whole-loop runs sits at the 4 ps cap that the tank needs, so the loop, wake and
   relock benches are set by that step and the 900 devices of the whole loop; the wake's 190 ns
   of whole loop alone take about 8 core-minutes a corner against the plan's 4.

   6. At reltol=1e-4 the truncation test rejected about one step in ten of the whole-loop runs
      at the 4 ps cap (582 of 5940 in the first 20 ns of the ten-cycle deck at tt), and one in five
      in the oscillator wake decks. A truncation factor of 20 for the loop's runs and 60 for the
      wake decks keeps every step on the cap: 13% and 40% fewer iterations (scratch runs with
      ``rusage all``, 2026-12-24). The loop bench at tt then gave the same figures within 0.1 ps and
      0.01%, with the preset 4.5 mV higher, and the wake decks moved under 1 ppm (``signoff sim``
      loop on 8312584 and the scratch wake decks under "Held vtrack at ff and 125 C"). The
      loop's reset-pulse run took the lock run's 10 ps step, which moved the pulse from 190.24 to
      191.02 ps and halved its CPU. Adopted. A 6 ps step in the divider's fmax trials left every
      trial's verdict as it was and saved no CPU, since the steps there are set by the truncation
      error, and was not kept. The settling run's rejected steps (2159 of 8555 in 100 ns at tt)
      did not move with the truncation factor or the iteration limit.
   7. CPU time depends on how many runs share the machine. The first 20 ns of the ten-cycle deck
      at tt took 49.2 s of user time with one other run on the machine, 54 to 64 s with two of it
      side by side and 67 to 70 s with six, on the eight cores here (scratch runs, 2026-12-24).
      CI on eight cores runs about six benches at once, and a two-core machine runs two, so the
      CI run was made on two of the eight cores (``taskset -c 0,1``), where signoff runs two
      benches at a time as on such a machine.

   The clean-clone CI run of 2026-12-24 on 0f927d7, with the sixth attempt and the parked
   tracking wells, took 171.0 core-minutes (169.2 user + 1.8 system) in 89 min 7 s on two cores,
   SIGNOFF OPEN with every failing row on signoff/pending. By run folders the loop took 42.5,
   wake 22.0, relock 21.2, tuning 13.3 and divider 12.9 core-minutes. The loop's settling run,
   whose deck did not change, took 255 to 285 s against 295 to 366 s on eight cores, and the
   divider, which did not change either, 11% more, so the machine's load moves a bench by up to
   about a sixth either way. The tuning bench rose from 8.7 to 13.3 core-minutes. Its tt run took
   188 s with the parked wells and 154 s on cb05810, side by side (``signoff sim`` tuning at tt,
   2026-12-24), so the follower and its logic in the sweep decks account for about a fifth, and
   the rest is the machine. The loop, wake and relock benches stay over the plan's budgets, and the
   margin to 180 is about 9 core-minutes, which the crossings configuration (about 10) would
   take.

   A clean-clone ``time bash .ci/run`` on b1a7f45, whose changes since 0f927d7 are documents, on
   all eight cores gave the same figures and verdict in 36 min 39 s but took 220.5 core-minutes
   (218.2 user + 2.3 system), against 190.4 on 6f6cdc7 with more iterations. The ten-cycle runs
   took 438 to 488 s a corner against 260 to 265 s on two cores, and the wake runs 679 to 786 s
   against 402 to 458 s, so the whole-loop runs lose most under a full machine. The budget is met
   on two cores and missed on eight, and the row stays open (``ci:cpu:benches``) until the
   whole-loop runs themselves are cut.

   The two-core clean-clone run on fb38071 took 104 min 42 s and 200.3 core-minutes, green, over
   the 100 minutes now stated for two cores. Further attempts:

   8. ngspice saves a transient's whole state (``snsave``) and a later run goes on from it
      (``snload``), so the loop bench's ten-cycle run could have gone on from the release run's
      state 41 ns in, which the two runs share, instead of running those 41 ns again. On a
      resistor and capacitor behind a moved source the continuation gave the uninterrupted run's
      fall to the femtosecond, but a state saved under KLU crashed ngspice as it loaded (exit 139),
      and a state saved under the Sparse solver runs on under Sparse, about a fifth slower a step,
      which leaves about 1.6 of the 6.6 core-minutes (scratch decks, 2026-12-24). Not adopted.
   9. The standby deck at a largest step of 200 ns, held short near the wake edges by the corners
      of a source on an unloaded node (Park step at the logic's hold edge): 6.6 s of CPU a run
      against 15.2 s. Adopted.
   10. The divider's fmax search tries the top of its 0.1 GHz grid, now 8.0 GHz, first, and
       bisects below it only where the chain fails there. Each trial takes 26 to 41 s and the
       whole search was 72% of the bench at tt (211 of 292 s, a timed run of the deck); tt and
       ff_cold now take one trial and print 8.0 GHz, the top of the search, and ss_hot six,
       7.0 GHz as before. The search of a stub chain in ngspice finds 5.0, 5.2, 7.0, 7.9 and
       8.0 GHz (``tests/test_divider_deck.py``). The bench took 8.5 core-minutes in the run below
       against 14.4. Adopted.
   11. The oscillator wake decks at a 6 ps step: 141 against 170 s at tt, but error_release moved
       from 7.84 to 6.12 ppm and the settling time that the bench prints from 263 to 760 ns
       (``signoff sim`` osc_wake at tt, scratch copies, 2026-12-24). Not adopted.
   12. Newton's tolerances in the whole-loop runs: reltol 2e-4, abstol 1e-10 or vntol 1e-5 left
       3.5 to 3.6 iterations a step on the 4 ps cap (13168 to 13814 in the first 15 ns of the
       release run at tt), and the wake run at trtol 20 took the same 31872 iterations in its
       first 40 ns, with no step rejected; the settling run's rejected steps (1189 of 4681 in its
       first 60 ns) did not move with itl4=60 or trtol=40, and gear took 30% more CPU than trap
       there (scratch decks, 2026-12-24). No step there to take.
   13. Smaller cuts: the wake bench finds its band from four probes and the codes between
       (13 to 19 s against 28 s), its run ends half a period after its tenth compared edge
       instead of a whole one, and the noise bench leaves out the latency fit, which no noise
       figure uses (52 s at tt). Adopted.

   With attempts 9, 10 and 13, and park_offset, park_step and track_droop judged over 20
   samples at every corner, the clean-clone run of 2026-12-25 on f21fe18 took 105 min 13 s and
   199.9 core-minutes (197.6 user + 2.3 system) on two cores with an empty HOME, green (SIGNOFF
   OPEN with every failing row pending); its spec check alone took 97 min. By run folders the
   loop took 49.8, wake 29.4, relock 24.1, tuning 12.4, pick 11.4, window 10.8, osc_wake 10.6 and
   divider 8.5 core-minutes; the standby and track samples 3.0 and 3.5. The samples' 6.5
   core-minutes ate most of what the cuts saved, and the wake runs took 509 to 575 s against
   402 to 458 s on 0f927d7.

   14. The model fits' lock run finds the window by bisecting each side (at most four cycles a
       side, the run pausing after each flag to place the next feedback edge) instead of
       scanning 13 errors on each side, and the latency runs, whose /2 is driven from sine
       sources, take a 7 ps step as the pick bench does. fit_lock took 26 s against 53 to 58 s
       and fit_latency 28 to 36 s against 40 to 52 s, about 6 core-minutes over a CI run's ten
       lock runs and six latency runs (``signoff sim`` model at each corner, 2026-12-25). Reset,
       ripple, bandwidth and peaking are unchanged, latency moved by under 0.3 ps and the first
       edges by under 0.2 ps; the window is unchanged at tt and ff_cold, and at ss_hot its lead
       side reads 43.75 ps against 41.25 ps. At 125 C (``signoff sim`` relock at each corner) the
       lead side reads 2.5 ps wider at every corner, 38.75 / 43.75 / 33.75 ps against 36.25 /
       41.25 / 31.25 ps, while the lagging side is unchanged. The flag near the edge depends on the
       error of the cycle before: the old scan put each lead error right after the same error
       lagging, and the bisection after lead errors only, as a loop closing from one side does.
       The window bench, which also scans one side after the other, gives 33.75 ps at ff_cold and
       125 C (window_floor), as the bisection does. With it relock is 0.5888 / 0.5888 /
       0.6144 us with no flag falling, and wake_error is unchanged. Adopted.

   The two-core clean-clone run of 2026-12-25 on 3a1984a, with attempt 14, took 96 min 53 s and
   184.7 core-minutes (182.5 user + 2.2 system) with an empty HOME, green: under the 100 minutes.
   Its spec check took 91 min and the faults check 325 s; by run folders relock took 21.7, model
   5.5 and noise 5.1 core-minutes, and the wake runs, whose deck did not change, 23.2 against 29.4,
   so the machine's load still moves a run by a fifth. ci:cpu:benches left signoff/pending.

Rows still open
---------------

Each row below fails in the run that its entry names and stands on signoff/pending. Its analysis
and attempts are written so that each attempt can be one record of an ``out_of_reach`` entry.

relock_flag (no relock case whose lock flag falls after it has risen)
   With the release on the picked phase the relock bench gives 0.5696 / 0.5696 / 0.7488 us at
   tt / ss_hot / ff_cold, inside the relock row's 1 us. At ff_cold 4 of its 64 cases see the lock
   flag rise at 0.416 us, fall at 0.518 us and rise to stay by 0.749 us (static error -9.16 ps,
   +204 ppm, first-edge errors of +14.7 to +16.8 ps); with the measured error of 259 ppm no case
   falls and the worst is 0.8512 us (relock bench at 125 C, clean-clone CI run of 2026-12-24 on
   cf7a5aa, and ``signoff sim`` relock on 64106ad). Its window at 125 C is 31.25 ps, and vtrack's
   droop alone is 174 ppm of the 200 ppm sum. The relock row takes the time at which each case's
   flag rises to stay, and relock_flag counts the cases whose flag fell first. Attempts at both:

   1. 36 filters scanned in the model (C1 of 8 to 10 plates, resistor units 12.5 to 14.75 um, C2 of
      2.0 to 2.8 pF): each left 1 to 4 cases whose flag falls after rising (relock bench
      parameters, CI run of 2026-12-22).
   2. Lock after a wake qualified on 8 clean cycles instead of 4: no case falls after rising at
      200 ppm, 0.947 / 0.973 / 1.178 us (relock bench, 2026-12-22).
   3. The window line from a core of its own (n-diffusion resistor): 0.896 / 0.973 / 1.126 us, and
      with the oscillator's measured error after wake 0.947 / 0.845 / 1.101 us (CI run of
      2026-12-23).
   4. The release on the nearest quadrature phase (phase_pick), which cuts the first-edge error
      from about 190 ps either way to -60.2 to +16.8 ps at ff_cold and 125 C: the figures above.
   5. vtrack parked in standby and the oscillator wake decks at a tolerance that holds the
      floating vtrack: the measured error at release fell to 55.93 / 49.06 / 54.93 ppm and relock
      to 0.5696 / 0.5696 / 0.7232 us, but at ff_cold 2 of the 64 cases, judged at 200 ppm as the
      row asks, still see the flag fall after rising (static -9 ps, +200 ppm, first edges +15.7 and
      +16.6 ps). With the measured error no case falls and relock takes 0.544 us (``signoff sim``
      relock on e192932, 2026-12-24).

   The wake error is now well inside its budget, so the failing cases at ff_cold, which the row
   judged at the full 200 ppm, seemed to need the window held over temperature (window_floor).

   6. The relock model on the logic's wake sequence, with the park step on C2 at the hold edge
      (entry "Relock model and wake bench on a sequence the logic doesn't run"): no case at any
      corner sees its flag fall after rising, and relock is 0.6144 us at tt, ss_hot and ff_cold
      (``signoff sim`` relock at each corner, 2026-12-24, after fb38071). Each of the five
      attempts above ran a sequence that the logic doesn't, and the row has left
      signoff/pending.

pick_all:first_edge (e0 within 65 ps between the CI sweep's points)
   ``make pick_all`` at every corner on 8312584 located each pick change to 0.024 ps. At ss_hot the
   point just before the second change, where the later phase is taken, gives e0 of +70.8 ps, over
   first_edge_high's 65 ps, while the CI sweep's 25 ps grid reads the same sawtooth as +55.8 ps
   (``signoff sim`` pick_all at each corner, 2026-12-24, schematic). The relock bench's own
   16-point sweep understates e0's range in the same way. The sawtooth is 102 to 104 ps wide at
   each corner and its centre moves from -2.7 ps at ff_cold to +19.8 ps at ss_hot, so the extremes
   over the corners span 125.4 ps of the 130 ps that the rows allow (``doc/pick.rst``). No attempt
   yet: the /16 preset moved by about 8 ps would leave about 2 ps either way, and the release
   path's delay spread over corners has to come down for a margin.

wake_first_edge (the first edge after a wake within 65 ps)
   With vtrack parked the wake bench's first feedback edge at restart phase 0 is +24.9 / +81.5 /
   -27.7 ps at tt / ss_hot / ff_cold, against -8.0 / +51.3 / -42.8 ps with the single tracking
   capacitor (``signoff sim`` wake on ad5ed59 and e192932, the clean-clone CI runs on 0f927d7 and
   b1a7f45, 2026-12-24, and the clean-clone CI run on 6f6cdc7). The first feedback edges at
   ss_hot came 30.3 ps later than before while the reference edges did not move, so the tank's
   phase at the sampling edge moved about 30 ps. The first edge is one sample of the sawtooth of
   e0 against the tank's phase, which ``make pick_all`` puts at -31.2 to +70.8 ps at ss_hot, and
   the bench's preset from the tuning curve alone runs the tank about 700 ppm slow there (fb
   periods of 6.4044 ns), about 4.5 ps over the 16 clk2 periods before the first edge. A restart
   phase that samples the top of the sawtooth therefore misses at ss_hot with either tracking
   design, and the row needs the same re-centring of e0 as pick_all:first_edge. With the wake bench
   on the logic's sequence (hold, park and track_hold falling at the release) the first edge is
   +32.8 / +81.3 / -24.3 ps (``signoff sim`` wake at each corner, 2026-12-24, after fb38071). No
   attempt yet.

bandwidth_gain_low (the filter over 0.63 to 1.72 of the loop gain)
   At 0.63 times the loop gain the bandwidth is 2.01 / 1.62 / 2.05 MHz, at 1.72 times it is
   4.69 / 3.72 / 5.07 MHz with 1.94 / 2.12 / 1.45 dB of peaking, at tt / ss_hot / ff_cold (model
   bench, CI run of 2026-12-23 on 6c302e0), and with the filter fitted at the lock point 2.04 /
   1.70 / 2.05 MHz, 4.74 / 3.89 / 5.08 MHz and 1.99 / 2.15 / 1.45 dB (``signoff sim`` model,
   8b523c1). With the low-Vt hold switch the filter's R at the lock point fell by about 1.8 kohm
   at tt, and the rows at 1.72 times the gain are met (4.59 / 3.79 / 4.98 MHz, 1.65 / 1.84 /
   1.35 dB) while 0.63 times gives 1.90 / 1.61 / 1.98 MHz (``signoff sim`` model, 64106ad). The
   gain spread is applied on top of each corner's measured gain,
   and the corners already differ: I R Kvco is 0.81 of tt's at ss_hot and 1.02 at ff_cold, with R
   from 12.2 to 17.0 kohm. The rows allow a bandwidth ratio of 2.5, the spread is 2.73, and the
   bandwidth of this loop moves nearly in proportion to the gain. Attempts:

   1. Resistor units of 13.25 um and C2 of 2.4 pF for the peaking at 1.72 times the gain: 2.25 to
      1.94 dB at tt (entry "Peaking at the top of the gain spread").
   2. 693 filters in the model with each corner's parameters from the CI run of 2026-12-23 on
      ca67e93 (R 0.6
      to 1.6 times, C1 0.5 to 2 times, C2 0.4 to 2 times the design's, scratch scan of
      ``model.transfer.response``): the best (C1 0.75 and C2 0.8 times) still gives 1.63 MHz at
      ss_hot and 0.63 times and 5.27 MHz at ff_cold and 1.72 times.
   3. The same scan with the pump current scaled at each corner so that I R Kvco equals tt's, as a
      pump referred to the filter's resistor would give: the best still misses by 0.2 MHz (5.21 MHz
      at ff_cold and 1.72 times, 2.15 dB at ff_cold and 0.63 times with C1 0.75 times).

   With the filter alone the rows can't hold at every corner. tt alone holds them with C1 and C2
   at 0.75 and 0.8 times (2.01 and 4.93 MHz, 1.75 and 1.52 dB), so the rows need the loop gain and
   the filter's time constants both held over corners.

lock_window with 20 mismatch samples (at most 50 ps)
   52.5 ps at ss_hot (sample 10, three of the 20 samples over 50 ps), 47.5 ps at tt and 43.75 ps
   at ff_cold (window bench, clean-clone CI run of 2026-12-23 on de1c045, schematic, as in the
   ``signoff sim`` runs on 1bb026e). The locked row took one nominal run until it was given 20
   samples at every corner; no attempt at the sampled row has been made yet.

   The planted fault ``window_cap_length`` was aimed at lock_window. With the clean row failing
   it could catch nothing, and its 60 runs took 15.3 of the faults check's minutes of wall time in
   that CI run. It is now aimed at window_ceiling, which judges the same widened side on nine
   nominal runs, three temperatures a corner. That row fails without the fault too (48.75 ps at
   ss_hot and -40 C), so the fault stays on the open-items list until the window holds.

   The window bench's figures move with its maximum time step. One tt sample (sample 14, run
   outside signoff's start-up file) gave max_ps and min_ps of 46.25 and 33.75 ps at 20 ps, 45 and
   33.75 ps at 40 and 100 ps, 42.5 and 31.25 ps at 30 ps, and with gear 47.5 and 33.75 ps at 20 ps
   and 45 and 35 ps at 10 ps; trap at 10 ps and gear at 5 ps stopped with "timestep too small"
   (scratch copies of the bench's deck, 2026-12-23). A figure of the bench is therefore good to
   about two steps of its 1.25 ps scan, and a window design for the sampled row needs that much
   margin or a bench that resolves the race better. The bench keeps its 20 ps step.

window_floor and window_ceiling (the lock window from -40 to 125 C)
   33.75 ps at ff_cold and 125 C against 35 ps, and 48.75 ps at ss_hot and -40 C against 45 ps
   (window bench at -40, 27 and 125 C, CI run of 2026-12-23 on 6c302e0, and the entries
   above). Attempts (entries "Lock window narrower when hot" and "Window line from a core of its
   own"):

   1. The window line from a beta-multiplier core of its own with an n-diffusion resistor: the
      spread over corners and temperature narrowed from 30 to 53.75 ps to 32.5 to 50 ps.
   2. Resistor units of 17, 19, 20.5 and 23 um: 30, 33.75, 32.5 and 37.5 ps at ff_cold and 125 C,
      trading one end for the other.
   3. A core in stronger inversion (l = 2 um), and a pfet gate capacitor in place of the nfet one:
      9% temperature rise at tt but 60% between ss and ff, and 42% between ss and ff at -40 C.

   Both ends need the line current at ff and 125 C within 1.3 times that at ss and -40 C, and any
   current referred to a resistor spreads as far as the resistor does. A window referred to the
   reference period is the next step.

Static error aim (goal, 12 ps)
   +13.61 ps at ss_hot over 20 mismatch samples (pump bench, CI run of 2026-12-23 on 6c302e0), inside the
   40 ps row. The three recorded attempts at the row and the five with the project's own
   flip-flops are listed under "Static phase error with mismatch" and "Detector of own
   flip-flops". The replica sink and source of the pump hold the largest shares of the spread.

Crossings
   startup_margin (1.845 at ss_cold), divider_range (5.0 GHz at ss_cold) and the window's two rows
   at ff_hot and ss_cold stand under the crossings configuration (doc/crossings.rst). No attempt
   has been made at them yet. At ss_cold the core draws 2.42 mA against 3.43 mA at ss_hot and the
   tank sits at 0.731 V of common mode against 0.906 V, so the pairs give 7.5 mS against the
   tank's 4.05 mS (``signoff sim crossings/miyarc_crossings.toml core --corner ss_cold`` on the
   design with the 90 pF tail filter, 2026-12-23). The tail current follows the beta multiplier,
   which falls by about 30% from 125 C to -40 C, so the start-up margin at the cold crossing needs
   a tail current held flat over temperature, or more gm from the pairs at a low common mode.
