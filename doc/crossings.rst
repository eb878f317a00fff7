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

Every figure below comes from one run of

.. code-block:: sh

   signoff sim crossings/miyarc_crossings.toml BENCH --corner CORNER --out build/cross/BENCH.CORNER

which sets up the PDK models and netlists as the sign-off run does, on 2026-12-23 except for the
dividers, whose runs are dated with their table. The pump bench was run with
``--samples 0``, so its figures are one nominal sample without mismatch. The drawn tuning block (``vco_tune``) is simulated
from its extraction of ``build/layout/vco_tune.gds`` in every bench that contains it (core,
standby, track, tuning and the divider bench's oscillator run), and every other block is simulated from its schematic. A limit marked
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

Dividers (``bench/divider.py`` and ``bench/divider.sp``, schematic with the extracted tuning block
in the oscillator run)

The bench first runs the oscillator at its lowest band with vctrl and vtrack at vmid and the /2
and output buffer as loads, and takes the tank's common mode and swing from 4 to 6 ns. It then
drives the chain at that common mode and a quarter of that swing a side, through 100 ohm, with
the CML stages on the bias block's nb_cml line as in ``pll``. The figures below come from
``signoff sim crossings/miyarc_crossings.toml divider --corner CORNER`` on 2026-12-25, on the
circuits and benches of the commit that brought the low-vt converter (``doc/failures.rst``,
Converter without gain when slow and cold).

===================  =================  ===========  =======  =======  ==============  ==============
Figure               Row                Limit        ss_cold  ff_hot   ff_hot_rc_high  ss_cold_rc_low
===================  =================  ===========  =======  =======  ==============  ==============
tank_common_v                                        0.859    0.984    1.093           0.863
tank_swing_vpp                                       1.883    2.624    1.976           2.488
divides_5ghz         divide_cold        >= 1         1        1        1               1
fmax_ghz             divider_range      >= 5.5 GHz   6.9      8.0      8.0             7.2
                                        (spec)
ref_div_count_min    ref_div_count      >= 4         4        4        4               4
ref_div_count_max    ref_div_count_max  <= 4         4        4        4               4
ref_div_first_ratio                                  2.009    4.001    4.001           2.009
===================  =================  ===========  =======  =======  ==============  ==============

The search tries its 8.0 GHz top first and bisects on a 0.1 GHz grid from 5.0 GHz below it, so
8.0 GHz means that the top divided correctly. divide_cold is judged in CI at ss_hot at -40 C,
which is ss_cold, and the bench divides 5.0 GHz by 32 and 128 there on the bias block's line.
ref_div4 divides by four at every crossing once it has settled: its ring has no reset, and the
operating point leaves it in a state that makes one stray rise at ss_cold and ss_cold_rc_low,
which ref_div_first_ratio shows.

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

Every block works at every crossing. The misses below are listed in ``signoff/pending`` and none
is mended yet.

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

