Crossing corners
================

The sign-off corners pair slow transistors with a hot die, low supply and high resistors and
capacitors (ss_hot), and fast transistors with a cold die, high supply and low resistors and
capacitors (ff_cold). The specification's ranges (1.8 V within 5%, -40 to 125 C) also allow the
crossings below, where slow transistors meet a cold die, fast transistors meet a hot die at low
supply, and the passives move against the transistors. Each block's shortest testbench was run once
at each crossing, outside CI.

Corners
-------

The crossings are defined in ``crossings/miyarc_crossings.toml``, which includes
``signoff/miyarc.toml`` and adds four corners to it. The Makefile and the tests read only
``signoff/*.toml``, so the sign-off run keeps its three corners.

================  =======  ======  ======  ===========  ==========================================
Corner            Process  Supply  Temp    Res and cap  Crossing
================  =======  ======  ======  ===========  ==========================================
ss_cold           ss       1.71 V  -40 C   high         slow and cold
ff_hot            ff       1.71 V  125 C   low          fast and hot at low supply
ff_hot_rc_high    ff       1.71 V  125 C   high         passives against fast transistors
ss_cold_rc_low    ss       1.71 V  -40 C   low          passives against slow transistors
================  =======  ======  ======  ===========  ==========================================

Runs
----

Every figure below comes from one run on 2026-12-23 of

.. code-block:: sh

   signoff sim crossings/miyarc_crossings.toml BENCH --corner CORNER --out build/cross/BENCH.CORNER

which sets up the PDK models and netlists as the sign-off run does. The pump bench was run with
``--samples 0``, so its figures are one nominal sample without mismatch. The drawn tuning block (``vco_tune``) is simulated
from its extraction of ``build/layout/vco_tune.gds`` in every bench that contains it (core,
standby, track and tuning), and every other block is simulated from its schematic. A limit marked
(spec) is the specification's and stands in ``signoff/miyarc.limits.toml``. The others are the
project's own rows in ``signoff/miyarc.toml``. Rows with ``at = {temp = 125}`` are judged at 125 C
at every crossing, whatever the corner's own temperature.

Results
-------

A value in bold misses its limit.

Core (``bench/core.sp``, extracted tuning block)

================  ================  ===========  ==========  ==========  ==============  ==============
Figure            Row               Limit        ss_cold     ff_hot      ff_hot_rc_high  ss_cold_rc_low
================  ================  ===========  ==========  ==========  ==============  ==============
gm_ratio          startup_margin    >= 3 (spec)  **1.845**   4.830       3.366           **2.155**
headroom_mv       current_limited   >= 0 (spec)  106.5       **-118.4**  122.5           **-52.6**
lowest_band_ghz                                  4.785       5.013       4.758           4.991
core_current_ma                                  2.52        4.59        3.33            3.50
================  ================  ===========  ==========  ==========  ==============  ==============

The current_limited row is specified at ff_cold alone. Its figure is given here because the
crossings take the tail device out of saturation at the highest band.

Output buffer (``bench/output.sp``, schematic)

================  ============  ===========  =======  =======  ==============  ==============
Figure            Row           Limit        ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
================  ============  ===========  =======  =======  ==============  ==============
swing_mvpp        output_swing  >= 400 mV    1187.8   988.2    1171.0          997.4
                                (spec)
================  ============  ===========  =======  =======  ==============  ==============

Lock window (``bench/window.sp``, schematic)

================  ==============  ===========  ==========  ==========  ==============  ==============
Figure            Row             Limit        ss_cold     ff_hot      ff_hot_rc_high  ss_cold_rc_low
================  ==============  ===========  ==========  ==========  ==============  ==============
min_ps            window_floor    >= 35 ps     50          **32.5**    37.5            35
max_ps            window_ceiling  <= 45 ps     **48.75**   32.5        37.5            33.75
max_ps            lock_window     <= 50 ps     48.75       32.5        37.5            33.75
                                  (spec)
================  ==============  ===========  ==========  ==========  ==============  ==============

Detector and pump (``bench/pump.sp``, one nominal sample, schematic)

================  ==================  ===========  =======  =======  ==============  ==============
Figure            Row                 Limit        ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
================  ==================  ===========  =======  =======  ==============  ==============
reset_ps          reset_pulse         <= 300 ps    235.9    187.2    187.2           235.9
static_error_ps   static_phase_error  +-40 ps      8.38     -1.85    -2.38           7.99
                                      (spec)
charge_slope_ua                                    214.8    252.2    194.3           284.5
================  ==================  ===========  =======  =======  ==============  ==============

The static_phase_error row is specified over 20 mismatch samples at the sign-off corners, so the
nominal sample here shows the systematic part alone.

Standby (``bench/standby.sp``, extracted tuning block, 125 C)

================  ===========  ===========  =======  =======  ==============  ==============
Figure            Row          Limit        ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
================  ===========  ===========  =======  =======  ==============  ==============
droop_mv          hold_droop   <= 20 mV     0.103    0.166    0.133           0.129
park_offset_mv    park_offset  +-10 mV      4.00     6.57     7.19            -4.59
================  ===========  ===========  =======  =======  ==============  ==============

Tracking integrator (``bench/track.sp``, extracted tuning block)

================  ================  ==============  =======  =======  ==============  ==============
Figure            Row               Limit           ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
================  ================  ==============  =======  =======  ==============  ==============
rate_per_s        track_rate        1600 to 5630/s  2509     3677     2180            4201
vtrack_low_v      track_reach_low   <= 0.40 V       0.020    0.067    0.055           0.024
vtrack_high_v     track_reach_high  >= 1.30 V       1.690    1.655    1.664           1.687
preset_error_mv   track_preset      +-5 mV          1.14     0.007    0.152           0.054
droop_mv (125 C)  track_droop       <= 2 mV         1.183    1.5      1.194           1.486
================  ================  ==============  =======  =======  ==============  ==============

Dividers (``bench/divider.sp``, schematic)

================  ==============  ===========  ==========  =======  ==============  ==============
Figure            Row             Limit        ss_cold     ff_hot   ff_hot_rc_high  ss_cold_rc_low
================  ==============  ===========  ==========  =======  ==============  ==============
fmax_ghz          divider_range   >= 5.5 GHz   **5.0**     9.0      9.0             **none**
                                  (spec)
================  ==============  ===========  ==========  =======  ==============  ==============

The bench bisects on a 0.1 GHz grid from 5.0 to 9.0 GHz, so 9.0 GHz means that the top of the
grid divided correctly. At ss_cold the chain divides 5.0 GHz by 32 and 128 and fails at 5.1 GHz.
At ss_cold_rc_low it gives no whole count at 5.0 GHz, the first frequency tried, so the bench
prints no fmax_ghz.

A later run of the same deck at ss_cold on 88189d2 (``signoff sim crossings/miyarc_crossings.toml
divider --corner ss_cold``, 2026-12-24, schematic), and of the deck before its early stop on the
same netlist, gave 5.2 GHz, failing at 5.3 GHz. It also gave a ref_div_ratio of 1.0054, which that
deck took from the first two rises of clk_ref4 after t = 0. ref_div4 has no reset, so the operating
point leaves its Johnson ring mid-rail, and the ring makes a stray rise while it settles. The
block-current transient of that deck, run alone at ss_cold on 2026-12-24 with the netlist of the
runs below (schematic), has clk_ref4 rising at 4.540, 10.975 and 36.575 ns and every 25.6 ns after.
The ratio was the power-up edge, and the divider divides by four.

The deck now runs ref_div4 for 130 ns on its own, with the tank drive and en off, and counts the
reference's rising edges in every clk_ref4 period from the ring's third rise on. The ref_div_count
and ref_div_count_max rows hold that count to 4. The first interval is printed as
ref_div_first_ratio, in reference periods, and no row judges it. The figures below come from
``signoff sim crossings/miyarc_crossings.toml divider --corner CORNER`` on 2026-12-24, with the
deck as committed in 018f935, schematic.

===================  =================  ===========  =======  =======  ==============  ==============
Figure               Row                Limit        ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
===================  =================  ===========  =======  =======  ==============  ==============
ref_div_count_min    ref_div_count      >= 4         4        4        4               4
ref_div_count_max    ref_div_count_max  <= 4         4        4        4               4
ref_div_first_ratio                                  2.009    4.001    4.001           2.009
fmax_ghz             divider_range      >= 5.5 GHz   **5.2**  9.0      9.0             **none**
                                        (spec)
===================  =================  ===========  =======  =======  ==============  ==============

ref_div4 divides by four at every crossing once it has settled. Three clk_ref4 periods were judged
at ss_cold and ss_cold_rc_low and two at ff_hot and ff_hot_rc_high. At ss_cold and ss_cold_rc_low
the first interval is two reference periods in this run, with clk_ref4 rising at 4.533, 17.390 and
42.990 ns. The ring starts in whatever state the operating point leaves it, and here its stray rise
came one period later than in the old deck. At ff_hot and ff_hot_rc_high the ring makes no stray
rise. At ss_cold_rc_low the chain makes no first edge and the bench prints no chain figures, while
the reference divider's figures print on their own.

Tuning (``python3 -m bench.tuning``, extracted tuning block)

====================  ============  ============  =======  =======  ==============  ==============
Figure                Row           Limit         ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
====================  ============  ============  =======  =======  ==============  ==============
fmin_ghz              band_low      <= 4.9 GHz    4.761    4.789    4.645           4.850
                                    (spec)
fmax_ghz              band_high     >= 5.1 GHz    5.379    5.265    5.289           5.331
                                    (spec)
overlap_pct           band_overlap  >= 10 %       77.1     71.5     70.7            80.8
                                    (spec)
drift_margin_mv       drift_margin  >= 0 mV       149.1    240.9    232.4           153.0
ramp_error_ps         ramp_error    <= 50 ps      2.73     1.82     3.06            1.33
kvco_mhz_per_v                                    208.9    142.2    196.3           187.2
reach_min_mhz                                     47.6     18.1     40.3            56.8
slope_min_mhz_per_v                               53.5     -47.2    2.8             63.7
====================  ============  ============  =======  =======  ==============  ==============

Every tuning row holds at the crossings. Note that at ff_hot the loop varactor raises each band by only
18 to 20 MHz from vmid to 1.3 V, and the bands fold near the top of the window (least slope
-47.2 MHz/V), as at ss_hot. At ff_hot_rc_high the least slope is 2.8 MHz/V. No row bounds either
figure.

Misses
------

Every block works at every crossing except the divider chain at ss_cold_rc_low. The misses below
are listed in ``signoff/pending`` and none is mended yet.

Start-up margin when slow and cold
   The active over tank conductance at the lowest band is 1.845 at ss_cold and 2.155 at
   ss_cold_rc_low, against the specification's 3. The core draws 2.5 and 3.5 mA there, against
   4.6 mA at ff_hot, while the tank conductance stays near 4 mS.

Tail headroom when fast and hot, and with low passives
   The tail device's headroom over its saturation voltage at the highest band is -118.4 mV at ff_hot
   and -52.6 mV at ss_cold_rc_low, so the core leaves the current-limited regime there. The row is
   judged at ff_cold alone, where it holds, and ss_hot already gives -33.4 mV.

Lock window at the temperature ends
   The window's least rejected error is 32.5 ps at ff_hot, under the 35 ps floor, and its widest
   accepted error is 48.75 ps at ss_cold, over the 45 ps ceiling. Both stay inside the
   specification's 50 ps. These are the temperature ends already seen at the sign-off corners
   (ff_cold at 125 C and ss_hot at -40 C).

Divider range when slow and cold
   The divider chain divides 5.0 GHz but not 5.1 GHz at ss_cold, against the specification's
   5.5 GHz. At ss_cold_rc_low it does not complete a count at 5.0 GHz, with the CML to CMOS
   converter drawing 95 uA against 306 uA at ss_cold and the TSPC stages nearly idle, so the
   feedback divider stops working there.

   The runs above biased the chain from an ideal 50 uA source. On the bias block's own nb_cml
   line, as ``pll`` connects it, and driven at the oscillator's own common mode and swing, the
   chain does not divide at ss_cold at all: it gives no fb or tap edge at 5.0 GHz, so the band
   search and the loop can't run there (row divide_cold, open).
