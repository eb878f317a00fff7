Release on the picked phase
===========================

The feedback divider is released on the /2 phase that puts its first edge closest to its place.
``div2_cml`` brings out both latches' outputs, the slave's as the i pair and the master's as the
q pair, so four phases 100 ps apart reach ``phase_pick``. Their rising edges come in the order
ip, qn, in, qp. On a reference edge ``phase_pick`` samples the two pairs, decodes which phase to
pass and steers it through a CML selector to ``cml2cmos``, whose output is clk2. ``retime``
releases the /16 on that phase, and ``ref_replica`` delays the detector's reference by a copy of
the path that the release takes. The first feedback edge then lies within a quarter clk2 period,
not half a clk2 period, of its place.

Sequence
--------

A release from the logic (``release``) takes effect over three reference edges.

#. On the first edge after release rises, ``retime``'s arm flop switches. ``phase_pick``'s copy
   of the sample flop switches with it and clocks both samplers as the release data would be
   valid one edge later. The samplers' latches and the decoder hold the select lines from then
   on, while the /16 is still held, so a selector glitch never reaches a count.
#. On the next edge the sample flop switches. Because the reference period is a whole number of
   clk2 periods, the /2 phases stand where they stood on the first edge (within 1.3 ps at
   200 ppm), and the picked phase's next clk2 edge takes the release in the capture flop. ``rst_n`` rises and the /16 counts from
   the following clk2 edge.
#. The open flop, clocked by the delayed reference, takes the sampled release on the delayed
   copy of that edge, after the copy has reached the detector, so pfd_en rises between two
   delayed reference edges and the detector never sees a reference edge alone.
#. The /16 is preset to 1, 1, 1, 1 and gives its first rising edge on the 16th counted clk2 edge,
   next to the delayed copy of the third reference edge.

Release low clears every flop in ``retime`` at once, and ``phase_pick``'s copy with them, which
precharges the samplers. Their latches keep the last pick.

Blocks
------

.. list-table:: phase_pick ports
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - outip, outin, outqp, outqn
     - in
     - the /2's i and q pairs, each line loaded with one sampler gate and two selector gates
   * - ref
     - in
     - reference, clock of the copy of retime's sample flop
   * - pick
     - in
     - release from the logic; its rising edge is sampled on the next reference edge
   * - outp, outn
     - out
     - the selected phase as a CML pair into ``cml2cmos``
   * - nb
     - in
     - CML bias (50 uA diode), mirrored ten times into the selector's tail
   * - en
     - in
     - selector enable, low in standby; not in the plan's port list, added so that the 0.5 mA
       tail is off with the rest of the divider
   * - vdd, vss
     - supply
     -

The samplers are StrongARM sense amplifiers with a static NAND latch behind each. Each samples
one pair differentially, so two samplers decide all four phases, and their two bits form a Gray
code of the quadrant: a sample inside a sampler's aperture changes one bit and picks one of two
neighbouring phases. The clock comes straight from ``pick_flop``, device for device
``retime_flop`` at the sample flop's scale, loaded as the sample flop is.

The selector and the converter put a phase's edge on clk2 about 185 ps after the samplers see it
at tt (145 ps at ff_cold, 222 ps at ss_hot), so the phase whose edge follows the sampling instant
first would reach the capture flop 185 to 285 ps after its data and, at ss_hot, close to its
next edge. The decoder therefore selects the phase before it, whose clk2 edge comes a quarter
clk2 period earlier. The four selector paths are one cell repeated, and the /2's phase lines see
equal loads.

.. list-table:: retime ports
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - reference, clock of the arm and sample flops
   * - ref_delayed
     - in
     - ``ref_replica``'s output, clock of the open flop
   * - clk2
     - in
     - the picked phase after the converter, clock of the capture flop
   * - release
     - in
     - release from the logic, data of the arm flop and clear of every flop
   * - rst_n
     - out
     - /16 and /4 release
   * - pfd_en
     - out
     - detector enable
   * - vdd, vss
     - supply
     -

``retime_flop`` is a static master-slave flip-flop of transmission gates with a NAND in the master
and a NOR in the slave for the clear. Both latches regenerate, so a sample in the aperture resolves
instead of leaving a mid level. The sample flop runs at twice the base scale with a dummy of the
samplers' clock gates on its output, so that it and its copy in ``phase_pick`` switch together.

``tspc_div16``'s first stage, ``tspc_div16_first``, is held with its sample node at its running
level and released by a gate in its discharge stack, so the first clk2 edge after ``rst_n`` rises
is counted at every corner. ``ref_replica`` is the copy of the path from a reference edge to the
first feedback edge: a copy of the sample flop cleared while ref is low, four inverters sized as
the converter's stages in place of the selector and the converter, and the /16's four stages and
output buffer. The first inverter's width sets the centre of the first-edge error at tt.

Pick bench
----------

The pick bench (``bench/pick.py``) runs ``phase_pick``, ``retime``, the held /16 with its /4
tap, ``ref_replica`` and the detector into the pump and filter on transistors, with the bias
block. ``div2_cml`` is driven by a 5 GHz tank source through 100 ohm a side (0.5 V a side at
1.0 V common mode), and the reference by a 50 ohm source through a kit
buffer. The arming edge comes five clk2 periods ahead of the sampling edge instead of a reference
period, which keeps the /2 in the same phase and saves a third of each run. The reference is
swept over one clk2 period in 16 steps of 25 ps with the /2 in one state, in one ngspice session.
Each point is a transient run from its own operating point, and the session alters the reference
source between runs rather than parsing the deck again. The runs use KLU and a 7 ps step limit,
which keeps every point's figures within 0.6 ps of a run at 4 ps at tt, ss_hot and ff_cold.

.. list-table:: Pick bench figures
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - e0_min_ps, e0_max_ps
     - first feedback edge after release less the delayed reference edge next to it (positive
       when feedback lags)
   * - wrong_picks, far_picks
     - picks other than the phase that the decoder aims at, judged from the sampler clock's
       mid-swing, and picks more than one phase from it
   * - gap_min_ps, gap_max_ps
     - time from the sample flop's output edge to the clk2 edge that captures it
   * - late_captures
     - captures on a later clk2 edge than the first after the data
   * - up_first_ps, down_first_ps
     - widths of the detector's first up and down pulses, the largest over the sweep
   * - path_spread_ps
     - spread of the delay from a /2 phase to clk2 over the phases used
   * - pick_ma
     - ``phase_pick``'s supply current

The project rows are first_edge_low and first_edge_high (e0 within 65 ps either way), pick_far
(no pick more than one phase off) and release_gap (at least 20 ps), at every corner.
``make pick_all`` adds the /2's other state (the tank delayed by one of its periods) and, one run
at a time, halves the step at one pick change of each sampler ten times, down to 0.024 ps, so
that a sampler decides on an input difference of a fraction of a millivolt.

Results
-------

Every figure below is from the schematic of every block (pick bench in the clean-clone CI run of
2026-12-25 on 0645cef, with the converter's low-vt stages, one /2 state, 16 reference phases, two
runs side by side on two cores).

.. list-table:: Pick bench results
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - first-edge error e0, ps
     - -40.1 to +61.3
     - -16.1 to +61.8
     - -50.9 to +25.3
   * - picks off the aim, more than one phase off
     - 6, 0
     - 8, 0
     - 4, 0
   * - release data to capture edge, ps
     - 112.2 to 221.7
     - 189.4 to 272.9
     - 58.7 to 136.1
   * - captures on a later clk2 edge
     - 0
     - 0
     - 0
   * - first up and down pulses, widest, ps
     - 245.2, 219.2
     - 298.7, 249.7
     - 170.7, 195.8
   * - spread of the four phase paths, ps
     - 2.1
     - 6.6
     - 2.0
   * - phase_pick supply current, mA
     - 0.494
     - 0.457
     - 0.505
   * - CPU, core-minutes
     - 4.4
     - 4.3
     - 4.1

Every row is met at every corner. Each pick off the aim is the next phase, and each comes where
the aimed phase's edge follows the sampler clock's mid-swing by less than the samplers' own
delay, which the bench finds near 35 ps at tt, between 32 and 55 ps at ss_hot and between 6 and
30 ps at ff_cold. Such a pick moves the first edge 100 ps later, which the ranges above include.
The first up and down pulses are reset pulses plus the first edge's error, so the detector opens
on a pair of edges and never on a reference edge alone. At tt ``phase_pick`` draws 0.494 mA
(0.89 mW) in the pick bench and 0.487 mA in the divider bench (``signoff sim`` divider at tt on
93cf9a8), against the plan's 0.6 mA.

In the whole transistor loop (``spice/pll.spice``, the extracted tuning block and every other
block's schematic), the wake bench releases the divider on the picked phase and the loop pulls
in from there. Its largest error over ten reference cycles after release (error_ps, against the
800 ps row) is 42.7 / 100.6 / 27.7 ps, with first errors of +30.1 / +87.2 / -27.7 ps (wake bench,
restart phase 0, clean-clone CI run of 2026-12-25 on 0645cef, about 9 to 10 core-minutes a corner).
With the single tracking capacitor the first errors were -8.0 / +51.3 / -42.8 ps (CI run on
6f6cdc7), and before the pick the largest errors were 103.2 / 47.4 / 107.0 ps. The first error at
ss_hot misses wake_first_edge's 65 ps; see below.

``make pick_all`` was run at every corner on 8312584, with the 7 ps step limit and the reference
altered between points (``signoff sim signoff/miyarc.toml pick_all`` at each corner, 2026-12-24,
schematic, three corners side by side), before the converter's low-vt stages, and has not been
run since. Each corner has 52 points: the 16 reference phases at each
/2 state and, at two pick changes, ten runs that halve the reference step down to 0.024 ps.

.. list-table:: make pick_all results
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - first-edge error e0, ps
     - -39.1 to +64.0
     - -31.2 to +70.8
     - -54.6 to +49.2
   * - picks off the aim, more than one phase off
     - 23, 0
     - 25, 0
     - 21, 0
   * - release data to capture edge, ps
     - 112.2 to 223.6
     - 169.1 to 280.6
     - 56.1 to 169.0
   * - captures on a later clk2 edge
     - 0
     - 0
     - 0
   * - first up and down pulses, widest, ps
     - 248.0, 218.2
     - 307.9, 263.2
     - 195.8, 199.7
   * - spread of the four phase paths, ps
     - 2.6
     - 9.2
     - 1.8
   * - pick changes located, ps of reference delay
     - +51.392, +151.440
     - +36.938, +133.887
     - +28.149, +131.958
   * - CPU, core-minutes
     - 11.7
     - 11.5
     - 15.3

The /2's other state only relabels the phases: the same reference delays pick the opposite phases
with the same errors. On either side of each pick change the samplers resolve, the select lines
are one-hot and the pick is one of the two neighbours, so no pick is more than one phase off at
any point. The capture gap stays above 56 ps.

At ss_hot the point just before the second change, where the later phase is taken, gives e0 of
+70.8 ps, over the 65 ps of first_edge_high. The CI sweep's 25 ps grid read the same sawtooth as
+55.8 ps on that tree (+61.8 ps with the low-vt converter, CI run on 0645cef), because its nearest point lies 16 ps from the change. The sawtooth of e0 is one
quadrature phase wide (102 to 104 ps at each corner), and its centre moves from -2.7 ps at ff_cold
to +19.8 ps at ss_hot, so the extremes over the three corners span 125.4 ps of the 130 ps that the
rows allow. Moving the /16 preset by about 8 ps would bring every corner inside 65 ps with about
2 ps to spare either way, so the spread of the release path's delay over corners has to come down
as well. The item stands on signoff/pending (``pick_all:first_edge``).
