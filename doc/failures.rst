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
   chosen at -40 C and 1.71 V, so vctrl can't follow the drift inside 0.40 to 1.30 V. This is open;
   see the drift row in ``signoff/pending``.

Tank common mode settles slowly after wake
   After standby the tail device goes from triode to saturation, and its channel charge pulls the
   filtered tail gate down. The gate recovers through the 20 kohm filter resistor, so the tank
   common mode and frequency drift for over 100 ns: 4.85 GHz just after wake against 4.90 GHz 90 ns
   later at tt, with vctrl held. With a 2 kohm filter in a scratch run the frequency still rose from
   4.86 to 4.97 GHz over the same 90 ns, so the filter is not the only slow path. The wake bench shows
   the drift as a phase error that grows for eight cycles after release. Open.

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
   the restart phases now fall on the grid (48, 100 and 152 ps).

Divider supply window
   The divider bench averaged each block's supply current over 8 to 12 ns, five eighths of a
   reference period. The window held one rising reference edge and neither falling edge, so retime
   read -0.66 uA (the gate charge of its reference flop flowing back), ref_div4 3.4 uA instead of
   9.9 uA and the /16 130.3 uA instead of 128.3 uA. The currents are now averaged over whole
   reference periods, and the CML /2 is read after its bias line settles (about 20 ns).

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

