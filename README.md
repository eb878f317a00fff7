# Miyarc

Miyarc is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock of a
serial-link PHY that parks its lanes between bursts. A 156.25 MHz reference is multiplied by 32
with a complementary NMOS/PMOS LC oscillator, tuned by a 4-bit switched MIM bank and a pfet_01v8
accumulation varactor. A band search in the logic picks the bank code at a cold start. A second
varactor set on vtrack, driven by a slow integrator of vctrl less vmid, takes up the tank's drift
with temperature and supply, so the band never changes while the clock runs. In standby the band
code stays in its register, the hold switch isolates the filter's C1, the pump's buffer parks
vctrl on the held voltage, and a follower of the held tracking capacitor parks vtrack,
while the oscillator's tail current and bias points run on. On wake a transistor retiming flop releases a preset feedback divider on the /2 phase picked
nearest the reference edge, and a replica of the divider's first-edge path in the detector's
reference centres the first edge's error, so the loop restarts close to lock without a cycle slip.

Every circuit is hand-written SPICE for ngspice 45 on the kit's devices, one block a file in
`spice/`. The switched bank and both varactor sets are drawn in `layout/` and every bench
simulates their extraction. The logic is synthesisable SystemVerilog in `rtl/`, and the
edge-by-edge loop model is Python in `model/`, and `flow/` takes the logic through the stock
OpenROAD flow to a routed layout. A noise bench estimates the jitter at tt from the oscillator's
impulse sensitivity and .noise of every block. `doc/datasheet.rst` is the reference manual, and
`signoff/pending` lists every open item.

## Block diagram

```
 ref ──┬──► ref_replica ──► pfd ──up/dn──► cp ──► lf ──vctrl──► vco ──► outbuf ──► clk_outp/n
       │                     ▲   │          ▲      ▲ hold park cal  │ ▲ tankp/n
       │                     fb  └─► lock_window   vmid             │ └─ vtrack ◄── track ◄── vctrl, vmid
       │                     │                                      ▼
       │                 tspc_div16 ◄── cml2cmos ◄── phase_pick ◄── div2_cml (i and q)
       │                  ▲      │                    ▲ ref, release
       │   release ──► retime    └─► tspc_div4 ──► tap_i/q ──► logic
       └──► ref_div4 (falling edge) ──► clk_ref4 ──────────► logic
 bias ──► every analog block    logic ──► band[3:0] vco_en cp_en hold park cal release clear track_hold
```

| Block | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | beta multiplier, vmid divider, pump reference forcing a share of vdd across res_high_po units of the filter's type, and a line for the lock window from a core of its own with an n-diffusion resistor |
| oscillator | `spice/vco.spice` | `coil` (pi model, 0.934 nH, Q = 10), `vco_core` (lvt NMOS and standard-vt PMOS pairs, tail kept running in standby), `vco_tune` (the drawn block: switched bank, 3 loop varactors a side on vctrl, 11 tracking varactors a side on vtrack) and `vco_wells` (the two sets' well junctions) |
| tracking | `spice/track.spice` | degenerated transconductor integrating vctrl less vmid onto 60 pF of MIM, with hold and preset switches |
| feedback divider | `spice/div2_cml.spice`, `cml2cmos`, `tspc_div16`, `tspc_div4` | CML /2 with i and q outputs, converter, TSPC /16 preset for its 16th edge, Johnson /4 tap |
| retiming | `spice/phase_pick.spice`, `retime`, `ref_replica` | sense-amplifier samplers, decoder and CML selector that pass the /2 phase for the release; static arm, sample, capture and detector-enable flops; a copy of the release path in the detector's reference (`doc/pick.rst`) |
| detector | `spice/pfd.spice` | tri-state detector of two dynamic flip-flops of its own, sized for matching, with matched drivers; reset pulse 150 to 250 ps |
| pump and filter | `spice/cp.spice`, `lf`, `lock_window` | current-steering pump (150 uA) with a parking buffer; passive filter of 14.9 kohm (three res_high_po units), C1 of 40 pF and C2 of 2.4 pF with hold, park and calibration switches; lock window of current-starved delays, 35 to 45 ps |
| reference divider | `spice/ref_div4.spice` | Johnson /4 on the falling reference edge |
| output | `spice/outbuf.spice` | CML buffer into the serializer load |
| top level | `spice/pll.spice` | the blocks above with estimated wire loads between blocks |
| logic | `rtl/` | `pll_logic` (top), `pll_regs`, `pll_seq`, `band_search`, `lock_detect`, `sync2`, `reset_sync` |

The architecture's `vco_bank` and `vco_varactor` are one drawn block here, `vco_tune`, because
the sign-off tool takes a drawn block as one cell. Its well junctions are a schematic cell of
their own because Magic's extraction draws no device for them.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone with an empty HOME
(2026-12-25, commit 0645cef, on two of the machine's eight cores; `signoff run
signoff/miyarc.toml`). That run ended SIGNOFF OPEN, with every failing row on the open-items list,
two faults caught and the window fault listed as a miss, since its row fails without it. The
relock model and the wake bench follow the logic's wake sequence with the park step, and
park_offset, park_step and track_droop are judged over 20 mismatch samples at every corner. The
oscillator benches simulate the drawn block's extraction and the schematic of every other block.
Rows marked model come from the loop model fitted at that corner in the same run, and the jitter
is an estimate. Figures are given as tt / ss_hot / ff_cold, and the relock bench's rows are at
125 C at each corner. The commit after 0645cef leaves out the divider bench's first-edge run and
times its frequency search from the 5.0 GHz cycle run instead; `signoff sim` of the divider bench
on it gives the same figures at every corner (2026-12-25).

| Row | Limit | Figure, tt / ss_hot / ff_cold | Source | Bench | Status |
|---|---|---|---|---|---|
| band_low | at most 4.9 GHz | 4.6914 / 4.7305 / 4.6718 GHz | extracted block | tuning | met |
| band_high | at least 5.1 GHz | 5.2606 / 5.3490 / 5.1665 GHz | extracted block | tuning | met |
| band_overlap | at least 10% | 77.9 / 66.9 / 81.6% | extracted block | tuning | met |
| startup_margin | at least 3 | 4.30 / 3.17 / 5.30 | extracted block | core | met |
| current_limited | above 0 mV, ff_cold | 201.1 mV | extracted block | core | met |
| divider_range | at least 5.5 GHz | 8.0 / 7.3 / 8.0 GHz (8.0 is the top of the search) | schematic | divider | met |
| output_swing | at least 400 mV | 1132 / 1014 / 1228 mV | schematic | output | met |
| static_phase_error | within 40 ps, 20 mismatch samples | -9.91 to 9.13 / -11.15 to 13.55 / -9.18 to 4.61 ps | schematic | pump | met |
| lock_window | at most 50 ps, 20 mismatch samples | 47.50 / 52.50 / 43.75 ps | schematic | window | open at ss_hot |
| cold_start | at most 40 us | 17.57 / 18.36 / 17.72 us | model | model | met |
| relock | at most 1 us at 125 C | 0.5888 / 0.6144 / 0.5888 us | model | relock | met |
| relock_fast (stretch) | at most 0.5 us at 125 C | 0.5888 / 0.6144 / 0.5888 us | model | relock | missed at every corner |
| bandwidth | 2 to 5 MHz | 2.94 / 2.48 / 3.08 MHz | model | model | met |
| peaking | at most 2 dB | 1.21 / 1.12 / 1.39 dB | model | model | met |
| jitter | at most 1.5 ps rms, tt | 0.597 ps (stretch 1.2 ps met) | estimate | noise | met |
| reference_spur | at most -40 dBc | -92.7 / -100.5 / -84.9 dBc | model | model | met |
| lock_typical | within 50 ps, tt | 0.32 ps | settling run | loop | met |
| lock_corners | within 50 ps | 0.32 / 2.28 / 2.34 ps | settling run | loop | met |
| model_agreement | at most 20% | 2.79 / 2.60 / 4.54% | model against the settling run and ten cycles, the worse | loop | met |
| power | at most 36 mW, tt | 21.24 mW | extracted block in the loop, ten cycles | loop | met |
| wake | at most 800 ps | 42.7 / 100.6 / 27.7 ps (restart phase 0) | extracted block in the loop | wake | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 12, 0 | logic | logic | met |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0, at the slow and fast corners | 0.731 ns, 0.101 ns, 0 | routed logic | flow | met |
| drift_margin (project) | at least 0 mV | 203.9 / 151.9 / 239.6 mV | extracted block | tuning | met |
| ramp_error (project) | at most 50 ps | 2.59 / 3.06 / 1.99 ps | model | tuning | met |
| first_edge_low, first_edge_high (project) | e0 within 65 ps either way | -40.1 to 61.3 / -16.1 to 61.8 / -50.9 to 25.3 ps | schematic | pick | met |
| pick_far, release_gap (project) | 0, at least 20 ps | 112.2 / 189.4 / 58.7 ps, no far pick | schematic | pick | met |
| wake_first_edge (project) | at most 65 ps | 30.1 / 87.2 / 27.7 ps | extracted block in the loop | wake | open at ss_hot |
| osc_wake (project) | at most 200 ppm at release | 7.84 / 1.93 / 8.89 ppm | extracted block | osc_wake | met |
| track_droop (project) | at most 0.25 mV over 100 us of hold at 125 C, 20 mismatch samples | 0.772 / 1.045 / 1.010 mV | schematic, extracted wells | track | open at every corner |
| track_unity (project) | at most 0.01 of the filter zero | 0.00645 / 0.00654 / 0.00630 | model | model | met |
| track_rate (project) | 1600 to 5630 /s | 3064 / 2334 / 4012 /s | extracted block | track | met |
| track_reach_low, track_reach_high, track_preset (project) | 0.40 V, 1.30 V, 5 mV | 0.048 V, 1.667 V, 0.200 mV at worst | extracted block | track | met |
| hold_droop (project) | C1's share at 125 C, at most 100 ppm | 31.34 / 29.76 / 29.77 ppm | schematic filter and pump, extracted tuning block | relock | met |
| wake_error (project) | at most 200 ppm at release after 100 us at 125 C | 71.53 / 72.20 / 81.75 ppm | extracted tuning block, schematic elsewhere | relock | met |
| relock_flag (project) | no relock case whose flag falls after rising, 125 C | 0 / 0 / 0 | model | relock | met |
| relock_first_edge_low, relock_first_edge_high (project) | e0 within 65 ps at 125 C | -30.5 to 46.9 / -16.1 to 61.8 / -37.7 to 39.2 ps | schematic | relock | met |
| park_offset (project) | within 10 mV at 125 C, 20 mismatch samples | -4.20 to 9.74 / -6.67 to 7.64 / 5.66 to 12.59 mV | schematic, extracted wells | standby | open at ff_cold |
| park_step (project, stretch) | within 10 mV at 125 C, 20 mismatch samples | -5.29 to 11.55 / -8.64 to 9.70 / -3.00 to 13.13 mV | schematic, extracted wells | standby | missed at tt and ff_cold |
| filter_r_window, filter_switch (project) | at most 2%, at most 2% | 0.210 / 0.216 / 0.159%, 0.498 / 0.606 / 0.384% | schematic | filter | met |
| window_floor (project) | at least 35 ps at -40, 27 and 125 C | 36.25 / 42.50 / 33.75 ps at worst | schematic | window | open at ff_cold, 125 C |
| window_ceiling (project) | at most 45 ps at -40, 27 and 125 C | 41.25 / 48.75 / 38.75 ps at worst | schematic | window | open at ss_hot, -40 C |
| reset_pulse (project) | at most 300 ps | 190.6 / 249.8 / 149.2 ps | schematic | pump | met |
| loop_drift (project) | within 3 ps over the last 100 ns | -0.92 / -1.80 / -1.88 ps | settling run | loop | met |
| window_sets (project) | 0 in the last 50 cycles after a clear | 0 / 0 / 0 | settling run | loop | met |
| settle_margin (project) | at most 35 ps | 5.97 / 8.32 / 8.40 ps | settling run | loop | met |
| ref_div_count, ref_div_count_max (project) | 4 reference periods in every clk_ref4 period from the ring's third rise | 4 and 4 / 4 and 4 / 4 and 4 | schematic | divider | met |
| divide_cold (project) | the chain divides 5.0 GHz by 32 and 128 at ss, 1.71 V, -40 C, high passives, on the bias block's line | 1 (ss_hot at -40 C) | schematic, extracted block in the oscillator run | divider | met |
| divide_count, divide_count_max (project) | 32 tank cycles every feedback period | 32 to 32 at every corner | extracted block in the loop, ten cycles | loop | met |
| short_correction (project) | at least 10 ps | 28.3 / 17.6 / 29.4 ps | extracted block in the loop, ten cycles | loop | met |
| bandwidth_gain_low (project) | 2 to 5 MHz at 0.63 times the loop gain | 1.899 / 1.602 / 1.977 MHz | model | model | open at every corner |
| peaking_gain_low (project) | at most 2 dB at 0.63 times the loop gain | 1.52 / 1.38 / 1.81 dB | model | model | met |
| bandwidth_gain_high (project) | 2 to 5 MHz at 1.72 times the loop gain | 4.58 / 3.82 / 4.96 MHz | model | model | met |
| peaking_gain_high (project) | at most 2 dB at 1.72 times the loop gain | 1.66 / 1.75 / 1.35 dB | model | model | met |
| static error aim (goal) | within 12 ps | +13.55 ps at ss_hot | schematic | pump | open |

The tune configuration (`signoff run signoff/tune.toml`, same run) passed: DRC, LVS, tune_q
67.1 / 38.0 / 82.7, the wells check and its fault.

No release check (`signoff run --release`) has been run since the quadrature release. The last
one, in a clean clone of 7dbcb2f on 2026-12-23, ended with these lines, on the rows that were open
then (lock_window, relock, model_agreement, window_floor, window_ceiling, three gain-spread rows
and the static error goal). Relock and model_agreement have been met since, and of the gain-spread
rows only bandwidth_gain_low is still open, as the table shows.

| Configuration | Commit | Last line |
|---|---|---|
| `signoff/tune.toml` | 7dbcb2f | SIGNOFF PASS tune: 6 passed; not applicable: lef, rebuilt, goals |
| `signoff/miyarc.toml` | 7dbcb2f | SIGNOFF FAIL miyarc (not signed off): 1 passed; failed: spec, goals, faults; not applicable: logic, liberty, arcs, reference, rebuilt |

A release check of the present tree would fail on every row that the table marks open, and on the
window fault, because a release allows no open item. Only the specification's owner can record a
row as out of reach, and `doc/failures.rst` (Rows still open) gives each open row's analysis and
attempts.

## Ports and registers

The logic runs on clk_ref4 (39.06 MHz) and on the register clock pclk (at most 40 MHz), with two
flip-flops on every crossing. `doc/logic.rst` gives the sequencer's states, the band search,
the lock detection and the flow's constraints.

| Port | Direction | Function |
|---|---|---|
| clk_ref4 | in | sequencer clock from ref_div4 |
| pclk | in | register clock |
| rst_n | in | asynchronous reset, released through a synchroniser in each domain |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | APB-style register access, no wait states |
| prdata[31:0] | out | zero unless a read is selected |
| pready, pslverr | out | tied to 1 and 0 |
| tap_i, tap_q | in | /128 tap of the feedback divider, quadrature |
| lock_flag | in | sticky flag of lock_window |
| band[3:0] | out | bank code |
| vco_en, cp_en | out | oscillator and pump enables |
| hold, park, cal | out | loop filter switches |
| div_release | out | divider release to retime (the net `release` in `spice/pll.spice`) |
| clear | out | clear of lock_window's flag |
| track_hold | out | holds vtrack; cal presets it to vmid |
| lock | out | lock flag |

| Register | Address | Bits | Field | Function |
|---|---|---|---|---|
| CONTROL | 0x0 | 0 | enable | starts a cold start when set, turns everything off when cleared |
| | | 1 | standby | writing 1 enters standby once the loop is closed; reads 1 until a wake |
| | | 2 | wake | writing 1 leaves standby; reads 0 |
| | | 3 | band_override | skips the search and uses band_value |
| | | 7:4 | band_value | band used with band_override |
| STATUS | 0x4, read only | 3:0 | state | sequencer state |
| | | 7:4 | band | band code driven to the bank |
| | | 8 | lock | lock flag |
| | | 9 | cal_fail | the band search failed |
| | | 10 | lost | lock was lost since the last cold start |

## Design and benches

### Tuning and tracking

The tuning bench sweeps every band over vctrl 0.40 to 1.30 V in one ngspice session with the
divider and output buffer as loads and the tracking integrator preset to vmid on its capacitor, at
the loop's step and method, on the drawn block's extraction. band_low, band_high and band_overlap
are judged on that extraction at every corner.

The bench then picks the band nearest 5.0 GHz at vmid at each extreme of temperature and supply
(125 C and 1.89 V, -40 C and 1.71 V) and finds, at the other extreme, the vtrack that holds
5.0 GHz with vctrl at vmid; drift_margin is that vtrack's distance inside its 0.40 to 1.30 V
window. It also drives each piece of the tank on its own with the oscillator's swing and common
mode at both extremes and prints the drift by source. The cross-coupled pairs were the largest
source, so the PMOS pair is standard-vt pfet_01v8 at 0.15 um, which cut the drift from 336 to
137 MHz at tt (schematic, `doc/failures.rst`). The rest is taken by 11 tracking varactors a side
(about 3.7 times the loop set's gain) and the tracking integrator, whose unity gain sits at
0.0064 to 0.0067 of the filter's zero (model bench). Finally the bench runs the loop model
through a 165 K ramp in 1 ms from each extreme with the band chosen there, and prints the largest
phase error as ramp_error. The loop holds the whole 165 K after one calibration at every corner,
so no smaller temperature change needs to be given.

In standby the tracking wells leak about 0.74 nA at 125 C, which drooped the old 60 pF on vtrack
by 1.2 to 1.5 mV in 100 us, up to 174 ppm at the tracking gain. The capacitor now sits mostly on a
node of its own (50 pF, with 10 pF on vtrack), joined to the wells by a 28 um nfet and a 40 um pfet
whose bodies sit on vtrack. Once hold is set and the oscillator has been stopped for about
140 ns that switch opens and a two-stage follower of the held node drives the wells, so only the
open switches leak onto the held charge. At a wake the switch closes first and the follower lets
go about 3 ns later. The switch is wide because the tank's start moves its common mode and pumps
charge through the tracking varactors onto vtrack, and the wells must give it back to the whole
capacitor within a nanosecond, before the tuning bench reads the tank (`doc/failures.rst`,
Tracking integrator). The track bench reads vtrack from just before a hold of 100 us at 125 C to
0.5 us after the return to tracking, with vctrl 0.3 V above vmid through the hold, and keeps the
worse of 0.5 and 1.2 V. It gives a droop of 0.0875 / 0.1295 / 0.124 mV at tt / ss_hot / ff_cold
(clean-clone CI run on 0f927d7), about 11 to 18 ppm at the tracking gain.

![tuning curves at tt, extracted tuning block (make tuning on 018f935, 2026-12-24)](doc/tuning_tt.png)

### Drawn block

`layout/vco_tune.tcl` draws the switched bank and both varactor sets from the kit's Magic device
generators (`layout/README.rst` gives the floorplan and ports). `signoff run signoff/tune.toml`
passes DRC in the kit's KLayout deck and in Magic's full rules, LVS, the Q row and the wells
check (run of 2026-12-22). The block is 217.9 by 97.9 um (21,322 um2 by the sign-off report), with 554 fF of extracted
wiring capacitance, and its lowest Q at 5.0 GHz over every code with both wells at either end of
their window is 67.1 / 38.0 / 82.7 at tt / ss_hot / ff_cold (tune bench, extracted). In
`signoff/miyarc.toml` the block carries its layout, so every bench simulates its
capacitance-only extraction; its schematic had no estimated wire load of its own, and the loads
between blocks in `spice/pll.spice` stay. Magic extracts every finger as a device, which ran
the oscillator benches about 3.5 times slower than the schematic, so `make layout` merges parallel
fingers and MIM units of the same model, size and nets into one device with m=N and their areas
shared (`layout/merge.py`: 244 devices into 32), and the benches simulate that netlist through
`extracted =`. The tuning bench at tt gave band ends of 4.6882 and 5.2567 GHz on it against
4.6882 and 5.2569 GHz on Magic's netlist, in 3.5 against 8.7 core-minutes (`signoff sim` tuning,
70d0afb, 2026-12-23).

![drawn tuning block (make layout-png on c404b45, 2026-12-24)](doc/layout_vco_tune.png)

### Loop

The loop bench runs the loop in two runs at each corner. It presets its band and vctrl from its
own runs: a tuning sweep picks the band nearest 5.0 GHz at vmid and a first vctrl, and one run of
the oscillator with its loads and the real filter moves vctrl by the band's local slope to where
the tank sits at 5.0 GHz over the span of the short run. A release run finds the first feedback
edge's error, and the reference is shifted by it, so each run starts from its 100 ps step alone.

- **Ten cycles on transistors.** The whole transistor loop, released at 30 ns and started in
  lock, with one reference period lengthened by 100 ps at 60 ns, for ten compared reference
  cycles at a 4 ps step, trap, reltol=1e-4 and KLU. It gives the count of tank cycles in each
  feedback period (divide_count), how far the loop pulls the step's error back by its last edge
  (short_correction, which is negative for a correction of the wrong sign) and the supply power
  over the last five periods.
- **Settling run.** `spice/behavioural/pll_settle.spice`: every block on transistors but the
  oscillator and its dividers, which are an XSPICE oscillator at the feedback frequency read
  from the preset band's measured tuning curve (its rising stretch about the preset), driving a
  kit buffer. It runs 0.62 us past the step at a 100 ps step and reltol=3e-4. The settled error
  is the mean of the last 100 ns; the lock window is cleared once settled and its sets are
  counted over the last 50 reference cycles.

The model is fitted once at the corner and compared with both runs, and the worse figure is
model_agreement. Its filter is fitted with vctrl held at the preset through 10 Mohm, its
oscillator gain is the tuning curve's chord over each run's own vctrl swing after the step, and
its pump current comes from a held-error run of the detector, pump and filter at the preset
(20 ps for ten cycles either way). That run also fits the charge that the pump's dummy node adds
to every cycle while vctrl moves, which the model carries as a difference equation driven by
vctrl's steps (`doc/failures.rst`, "Pump charge that follows vctrl's motion"). The bench prints
the settled error's pattern over four reference cycles as four_cycle_ps. `make loop_full` runs the whole transistor loop through the step at every
corner instead (`python3 -m bench.loop full`, 0.52 us past the step, about 35 core-minutes a
corner), before a release and whenever a loop block changes. The figures of both runs at each
corner, from the loop bench in the clean-clone CI run of 2026-12-25 on 0645cef (merged extraction
of the drawn block, schematic elsewhere):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code, preset vctrl | 6, 0.8181 V | 9, 0.8900 V | 3, 0.8061 V |
| first feedback edge after release, transistors | +30.70 ps | +13.04 ps | -34.99 ps |
| tank cycles a feedback period, ten cycles | 32 to 32 | 32 to 32 | 32 to 32 |
| step's error pulled back by the last edge | 28.3 ps | 17.6 ps | 29.4 ps |
| power over the last five periods | 21.24 mW | 17.96 mW | 23.38 mW |
| settled error, settling run | 0.32 ps | 2.28 ps | 2.34 ps |
| settled spread, drift over the last 100 ns | 1.29, -0.92 ps | 2.07, -1.80 ps | 2.12, -1.88 ps |
| four-cycle pattern of the settled error | 0.09 ps | 0.29 ps | 0.08 ps |
| model error against the settling run, ten cycles | 2.79, 1.75% | 2.60, 0.59% | 3.09, 4.54% |
| model's R, Kvco over the settling run's swing | 14.09 kohm, 204.3 MHz/V | 16.81 kohm, 164.5 MHz/V | 11.81 kohm, 192.2 MHz/V |
| model's pump current, dummy charge | 161.7 uA, 123 fF | 128.7 uA, 145 fF | 200.8 uA, 117 fF |
| CPU: preset, ten cycles, settling, model | 259, 385, 408, 82 s | 247, 388, 366, 76 s | 251, 358, 410, 78 s |

The first feedback edge lies within the pick bench's range at every corner, because the release
is taken on the picked /2 phase. The release run took about 126 s of the preset at tt (`signoff sim`
loop on 7206586, 2026-12-24).

The whole transistor loop through the step (`make loop_full`, run as `signoff sim
signoff/miyarc.toml loop_full` at each corner on 33ecc03, whose circuits are those of 0645cef,
2026-12-25, merged extraction, the three corners side by side) gave the figures below.
Its model error is the model against the run's own records.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code, preset vctrl | 6, 0.8265 V | 9, 0.8958 V | 3, 0.8135 V |
| first edge's error before the reference is moved | +14.89 ps | +4.85 ps | -48.73 ps |
| largest error after the step | -109.1 ps | -103.9 ps | -107.7 ps |
| settled error, spread | 2.56, 0.93 ps | 9.25, 1.14 ps | 2.61, 1.70 ps |
| drift over the last 100 ns, window sets | -0.96 ps, 0 | -1.19 ps, 0 | -1.81 ps, 0 |
| power | 21.26 mW | 17.98 mW | 23.40 mW |
| model error | 3.24% | 3.79% | 3.41% |
| CPU: preset, loop, model | 416, 991, 64 s | 428, 998, 60 s | 448, 1040, 66 s |

Its preset comes from a settling run of the transistor oscillator as long as the loop run, so
its band and vctrl differ a little from the two-run form's, whose preset spans the ten cycles.
The plot below is the whole transistor loop at tt; `make loop` writes the settling run's plot to
`doc/lock_settle_tt.png`.

![lock transient at tt, whole transistor loop (make loop_full on 33ecc03, 2026-12-25)](doc/lock_transient_tt.png)

![settling run at tt (make loop on 018f935, 2026-12-24)](doc/lock_settle_tt.png)

### Wake

The oscillator wake bench runs the oscillator alone with its loads and vctrl at the lock point,
from the settled standby state through wake, with vtrack preset to vmid and then held as in
standby, and compares its frequency 16 reference cycles after wake (divider release) and at
300 ns with the frequency it settles to by the end of the run. Its decks run trap at
reltol=3e-5: at looser tolerances the solver's charge error walks the floating vtrack and tail
gate, which at ff and 125 C made a fall of 20 ppm every 100 ns that is not in the circuit and
added about 60 ppm to the error at release (`doc/failures.rst`, Oscillator wake). A truncation
factor of 60 keeps every step on the 4 ps cap. The loop bench's settling, release and loop runs
are at reltol=1e-4 for the same reason, with a factor of 20.

The wake bench starts the whole loop in standby with C1 at a preset from the tuning curve, wakes
it after 14.4 ns, releases the divider 16 reference cycles later and measures the first ten
reference cycles. The release is armed on one reference edge, where phase_pick picks the /2
phase, and taken on the next (`doc/pick.rst`). Each restart phase delays the whole wake, enable
and start-up kick, by a quarter of a tank period against the reference; one more tank period
gives the /2's other state as the reference sees it. CI runs phase 0, and its first-edge error
is a project row (wake_first_edge, within the pick bench's 65 ps). Phase 0 gives first-edge
errors of +30.1 / +87.2 / -27.7 ps and largest errors in ten cycles of 42.7 / 100.6 / 27.7 ps at
tt / ss_hot / ff_cold, and the oscillator wake bench +7.84 / -1.93 / +8.89 ppm at release
(clean-clone CI run of 2026-12-25 on 0645cef, extracted block, schematic elsewhere). With the
single tracking capacitor phase 0 gave -8.0 / +51.3 / -42.8 ps. The parked wells moved the tank's
phase at the sampling edge by about 30 ps, and at ss_hot phase 0 now samples the top of the
sawtooth of e0, which `make pick_all` puts at +70.8 ps there (wake_first_edge and
pick_all:first_edge are open, `doc/pick.rst`).

`make wake_all` runs all four phases with both /2 states. It has not been run on the release on
the picked phase. Its runs on the former release, on one clk2 phase (commit 75af3ed,
2026-12-22), gave:

| Corner | first-edge errors, phases 0 to 3 | with the /2's other state | largest error in ten cycles |
|---|---|---|---|
| tt | -140.7, -92.8, -40.7, +11.2 ps | +59.3, +111.2, +159.3, -188.8 ps | 189.4 ps |
| ss_hot | -81.3, -33.1, +18.7, +70.9 ps | +118.7, +170.9, -181.3, -129.2 ps | 181.3 ps |
| ff_cold | -131.1, -83.1, -31.1, +21.1 ps | +69.0, +121.1, +169.0, -178.9 ps | 178.9 ps |

### Loop model

The model bench measures each band at vmid, the pump, the filter (with vctrl held at the lock
point), window, latency, droop, Kvco and the tracking set's gain near lock and the tracking integrator's rate at its corner, and runs the
model: a cold start with the band search, the transfer function with and without the tracking
path, and the 156.25 MHz component of vctrl. The relock bench measures at 125 C what the wake
case needs, the oscillator's error after wake included, runs the pick bench's sweep of the
reference over one clk2 period at its corner and 125 C, and runs the model from the wake write
with one case for each of the sweep's 16 first-edge errors, with the static error at the least
and greatest of the pump bench's 20 samples at that corner, and with the frequency error either
way. Lock after a wake is qualified on 8 clean cycles.

The frequency error at divider release has four measured terms at 125 C after 100 us of
standby: the oscillator's own (its wake run's error at release), C1's droop at the lock point
times Kvco, the lasting share of the park step times Kvco, and vtrack's change over a hold of the
track block times the tracking gain, the worse of 0.5 and 1.2 V. The park step is vctrl less C1
just after hold closes at the end of a wake, the parking buffer's offset with the tail of the
pump's enable and the switches' charge; the relock model puts the largest of the standby bench's
20 mismatch samples at that corner on C2, either way, on the edge where the logic drops hold and
park, and only its share C2 / (C1 + C2) stays. The relock bench prints each term in ppm of 5.0 GHz
and adds their sizes (release_error_ppm, the wake_error row). The relock row is judged with the
oscillator's share set so that the sum is 200 ppm, or with the other terms alone where they pass
200 ppm, either way; the cases at the measured sum are printed beside it (time_measured_us). The
model runs the logic's wake: the write synchronised in three clk_ref4 cycles, the oscillator and
pump enabled with hold and park high for four, then hold, park and track_hold falling as
div_release rises, the flag cleared for the first half of each cycle and each cycle's flag counted
three clk_ref4 edges after it starts (``tests/test_wake_sequence.py`` holds this to the logic in
Icarus).

| Relock bench at 125 C (clean-clone CI run of 2026-12-25 on 0645cef) | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator at release (extracted block) | +3.22 ppm | -1.93 ppm | +10.73 ppm |
| C1, its droop over standby, times Kvco | -31.34 ppm (0.915 mV, 171.3 MHz/V) | -29.76 ppm (0.819 mV, 181.7 MHz/V) | -29.77 ppm (0.950 mV, 156.7 MHz/V) |
| park step's lasting share times Kvco | 25.97 ppm (step 11.55 mV) | 22.71 ppm (step 9.70 mV) | 27.15 ppm (step 13.13 mV) |
| vtrack, its droop over standby, times the tracking gain (nominal) | -11.00 ppm (0.088 mV) | -17.80 ppm (0.134 mV) | -14.11 ppm (0.124 mV) |
| sizes added (release_error_ppm, row wake_error) | 71.53 ppm | 72.20 ppm | 81.75 ppm |
| first-edge errors of the pick sweep | -30.5 to +46.9 ps | -16.1 to +61.8 ps | -37.7 to +39.2 ps |
| relock time at 200 ppm, 64 cases (row relock) | 0.5888 us, no flag falls | 0.6144 us, no flag falls | 0.5888 us, no flag falls |
| relock time at the measured sum | 0.5376 us | 0.5632 us | 0.5376 us |
| CPU | 438 s | 420 s | 453 s |

Each figure is from the loop model with parameters measured on transistors at that corner and
125 C. On the sequence that the model ran before, with hold and park dropped at the oscillator's
enable and no park term, the relock bench gave 0.5696 / 0.5696 / 0.7232 us with two cases at
ff_cold whose flag fell after rising (clean-clone CI run on 3c2b4a1). vtrack's term is still the
nominal droop, while track_droop over 20 mismatch samples reaches 0.772 to 1.045 mV (open).
With the converter's low-vt stages the sweep's first-edge errors at 125 C lie 6 to 23 ps later
than in the CI run on f21fe18 (-49.2 to +28.4 / -22.4 to +55.8 / -60.5 to +16.6 ps).

`tests/cases/model_<corner>.json`, the
parameters that the logic bench reads, are generated by `make model-cases` from the model bench
at each corner (runs of 2026-12-22, schematic).

### Lock window

The window bench drives the detector through kit inverters with the pump as its load and finds,
for each sign of the error, the least error that sets the lock window's flag, on a grid of 1.25 ps
from 30 to 52.5 ps. min_ps is the lesser of the two, and max_ps the widest error accepted on
either side, one step below its edge. The whole search is one transient at the 20 ps step that
pauses after every reference edge, reads the flag and places the next feedback edge. Clear is
pulsed between cycles, so each cycle is judged alone, from the first reference edge at 2 ns. The
race margin of a side's first cycle narrows where the edge can be, a bisection finds it, and an
edge counts once both errors below it are accepted, which is where an upward scan stops.

A side whose flag already sets at 30 ps reads 30 ps as its edge, which fails window_floor, and a
side that never sets reads 52.5 ps as accepted, which fails window_ceiling and lock_window. A flag
still set before an edge, a missed pause or more than 20 judged cycles print no figure. The log
gives each cycle's side, error, margin and decision.

Against the former scan, which ramped the error by 1.25 ps a cycle from 27.5 ps, min_ps and
max_ps of every nominal run and all four figures of four mismatch samples at each corner are
unchanged. At tt and -40 C each side's edge moves by one step, the two sides trading 41.25 and
42.5 ps (`doc/failures.rst`, "Window bench run time"). The full bench at each corner (`signoff sim signoff/miyarc.toml window`,
eb33819, schematic) gives lock_window 47.5 / 52.5 / 43.75 ps, window_floor 36.25 / 42.5 /
33.75 ps and window_ceiling 41.25 / 48.75 / 38.75 ps, as in the CI run above, in 6 to 12 judged
cycles a run and 232.7 / 206.9 / 224.2 s of CPU for its 23 runs.

### CPU

`time taskset -c 0,1 bash .ci/run` on a clean clone of f21fe18 with an empty HOME (2026-12-25,
two of the machine's eight cores, so that signoff runs two benches at a time as on a two-core
machine, with nothing else running): 105 min 13 s of wall time, 197.6 min user and 2.3 min
system, 199.9 core-minutes, green (SIGNOFF OPEN with every failing row on `signoff/pending`) but
over the 100 minutes of the budget (`ci:cpu:benches`); its spec check alone took 97 min. The run
on fb38071 took 104 min 42 s and 200.3 core-minutes. Since then the divider's fmax search stops
at its 8.0 GHz top (8.5 core-minutes against 14.4), the standby deck takes a long step except
near the wake edges (its 63 runs took 3.0 core-minutes, against about 9 at the old step in
`signoff sim` on eight cores), the wake bench finds its band from four probes and the noise
bench leaves out the latency fit; park_offset, park_step and track_droop are now judged over 20
samples at every corner (standby and track 6.5 core-minutes), and the wake runs took 509 to 575 s
a corner against 402 to 458 s on 0f927d7. The same checks on 0f927d7 took 89 min 7 s and 171.0
core-minutes on two cores of an earlier machine, and `time bash .ci/run` on b1a7f45 on all eight
of its cores 36 min 39 s and 220.5 core-minutes. Each bench's share below is the sum over its
runs of the time from its run folder's first file to its last; on two cores, with two runs at a
time, that time is CPU time, and on eight cores it includes some waiting. signoff kept 1.9 cores
busy, so 100 minutes on two cores holds about 190 core-minutes; the last column restates the
architecture's plan from the run on f21fe18 with room for the crossings configuration and the
pick bench's bisection, and each bench over its line must pay for itself before anything is
added. The same run on 3a1984a, which also bisects the lock window in the model's fits and runs their latency at a 7 ps step (`doc/failures.rst`, CI time, attempt 14), took 96 min 53 s, 182.5 min user and 2.2 min system, 184.7 core-minutes, green (SIGNOFF OPEN, tune SIGNOFF PASS): under the 100 minutes, with its spec check in 91 min and the faults check in 325 s. By run folders it gave loop 48.7, wake 23.2, relock 21.7, tuning 13.3, window 11.7, pick 10.6, divider 9.5, osc_wake 9.0, pump 7.4, model 5.5, noise 5.1, flow and logic 4.7 and the small decks 6.3 core-minutes; the wake runs' 23.2 against 29.4 is the machine's load, since their deck did not change, and `ci:cpu:benches` left the open items. The commits after 3a1984a add printed figures and an error message only.

| Bench | Runs | Core-minutes, f21fe18, two cores | fb38071, two cores | 0f927d7, two cores | b1a7f45, eight cores | Restated from f21fe18 |
|---|---|---|---|---|---|---|
| loop, two runs | 3 | 49.8 | 54.6 | 42.5 | 62.5 | 44 |
| wake, restart phase 0 | 3 | 29.4 | 26.2 | 22.0 | 36.0 | 24 |
| relock, with its pick sweep at 125 C | 3 | 24.1 | 23.8 | 21.2 | 27.0 | 18 |
| tuning with drift | 3 | 12.4 | 13.1 | 13.3 | 12.0 | 12 |
| pick, 16 reference phases | 3 | 11.4 | 11.0 | 8.7 | 12.6 | 12, with each pick change bisected |
| window, 20 samples and three temperatures a corner | 69 | 10.8 | 11.2 | 10.1 | 11.6 | 9 |
| osc_wake | 3 | 10.6 | 9.2 | 7.8 | 8.2 | 9 |
| divider | 3 | 8.5 | 14.4 | 12.9 | 13.8 | 8 |
| pump, 20 samples and nominal | 63 | 7.5 | 6.7 | 6.3 | 7.3 | 7 |
| model | 3 | 6.8 | 7.0 | 6.8 | 6.5 | 6 |
| noise, tt | 1 | 6.0 | 6.7 | 5.6 | 6.3 | 5 |
| flow (OpenROAD) and logic (Icarus, Yosys) | 2 | 5.6 | 4.6 | 4.3 | 5.3 | 5 |
| core, output, standby and track with 20 samples a corner, filter | 129 | 7.0 | 1.3 | 1.0 | 1.3 | 7 |
| faults: model at three corners, window at nine runs, logic |  | 447 s of wall time | 457 s of wall time | 439 s of wall time | 336 s of wall time | 9 |
| tune configuration, install and tests |  | about 2 | about 2 | about 2 | about 2 | 2 |
| crossings |  | not in CI | not in CI | not in CI | not in CI | 10 |
| total |  | 199.9 | 200.3 | 171.0 | 220.5 | 187 |

The loop, wake and relock runs keep every step on the 4 ps cap with a looser truncation factor
(an eighth fewer iterations in the loop's runs, 40% fewer in the oscillator wake decks). The load
on the machine moves a bench's CPU far more than that: the ten-cycle run took 260 to 265 s a
corner on two cores and 438 to 488 s on eight on the same tree, and the wake run 402 to 458 s
against 679 to 786 s (`doc/failures.rst`, ci:cpu:benches).

The loop, wake and relock benches are still over their plan. Nearly every step of their
whole-loop runs sits at the 4 ps cap that the tank needs, so their time is set by that step and the
900 devices of the whole loop; the wake's 190 ns of whole loop alone take about 7 core-minutes a
corner against the plan's 4. The attempts at the budget are in `doc/failures.rst` (Rows still open). The
oscillator benches simulate the drawn block's extraction with its parallel fingers merged
(`layout/merge.py`); with Magic's netlist as it stands they ran about 3.5 times slower than the
schematic.

Design failures, the design review table, the logic and loop bring-up are in `doc/failures.rst`,
`doc/design_review.rst`, `doc/logic.rst` and `doc/bringup.rst`.

The plots in `doc/` are written by the loop, tuning and noise benches (`bench/plots.py`) and by
`layout/render.py`, and `make loop`, `make tuning`, `make noise`, `make loop_full` and `make
layout-png` copy them there. Each plot made since 018f935 carries a footer with the run, the
commit and the day that made it. `doc/tuning_tt.png`, `doc/phase_noise_tt.png` (an estimate) and
`doc/lock_settle_tt.png` come from `make tuning`, `make noise` and `make loop` on a fresh clone of
018f935 (2026-12-24), and `doc/layout_vco_tune.png` from `make layout-png` on a fresh clone of
c404b45, whose layout is the same. `doc/lock_transient_<corner>.png` come from `make loop_full`'s
runs on 33ecc03 (2026-12-25), whose circuits are those of 0645cef; their footers name 6416de4,
the commit checked out when each plot was written, which changed only line breaks in the divider
bench. Every
bench run behind these plots simulated the merged extraction of the tuning block.

The block benches at the crossing corners (slow and cold, fast and hot at low supply, passives
against transistors) are run from `crossings/miyarc_crossings.toml` with `signoff sim`, outside CI, and their
figures and misses are in `doc/crossings.rst`.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian, ngspice 45, Icarus Verilog, Yosys with
read_slang, OpenROAD and KLayout, the SKY130 kit under `$PDK_ROOT`, the OpenROAD flow under
`$FLOW_HOME` and the `signoff` command on the PATH):

```
make loop     # installs what it needs, runs the loop bench at tt, writes doc/lock_settle_tt.png
make test     # installs what it needs, runs the tests, signoff on every configuration, prints the open items
```

On a fresh clone `make loop` first draws and extracts the tuning block (`make layout`, about a
minute), because every bench simulates that extraction, and remakes it whenever the extraction
is older than `layout/vco_tune.tcl`, `layout/merge.py`, `spice/vco_tune.spice` or the tune
configuration. `make loop` on a fresh clone of 018f935, with an empty HOME and on one core,
took 15 min 8 s and 900.3 s of user time, the drawing and extraction included. Its log, `build/signoff/miyarc.sim.loop.tt/spec/loop/tt/command.log`,
gets a line as each ngspice run starts and ends, with the run's name, its simulated time and its
CPU time, and `make loop` prints that path. Both commands stop at once, before anything is
removed or simulated, when `PDK_ROOT` holds no sky130A kit.

`make CORNER=ss_hot loop` runs another corner. CORNER must be one of the corners of
`signoff/miyarc.limits.toml` (tt, ss_hot, ff_cold), and any other name stops every target before
it starts. `make tuning`, `make wake`, `make pump`, `make filter`, `make model`, `make relock`,
`make noise`, `make logic`, `make flow` and the other bench names run one bench. `make noise` also
copies the phase noise plot to `doc/phase_noise_tt.png`, `make power` splits the locked loop's
power by block at tt, and `make area` estimates the area of the blocks that are not drawn.
`make wake_all` runs the wake bench at all four restart phases with both /2 states, and `make
model-cases` writes the model parameters of every corner to `tests/cases/` for the logic bench.
`make bringup` repeats the loop's closure with behavioural blocks.

## Sign-off

The project needs the `signoff` command, the sign-off tool that judges every row of the
specification from the project's benches. `signoff/miyarc.toml` is the configuration (kind models),
and `signoff/miyarc.limits.toml` and `signoff/tune.limits.toml` are exact copies of the locked
limits. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means
that everything that fails is on the open-items list, `signoff/pending`, which `make test` prints.

The faults check plants each patch of `tests/faults/` in a copy of the project, remakes what the
patch touches and reruns the check or row below at each of its corners, which must then fail. Each
patch opens by stating that it is a deliberate test bug. The check took 457 s of wall time in the
CI run on fb38071 on two cores, most of it the model bench's three corners under the C1 fault. Three faults are
caught, one of them in the tune configuration; `window_cap_length` is a listed miss on `signoff/pending`,
because window_ceiling fails at ss_hot and -40 C without it. Under the fault the window bench
reads 52.5 ps, the end of its scan, at eight of its nine runs (`signoff run --only faults`,
2026-12-23).

| Patch | Configuration | Slip | Fails |
|---|---|---|---|
| `c1_four_plates` | `miyarc.toml` | four of the eight C1 plates left out of `spice/lf.spice` | peaking (model bench) |
| `window_cap_length` | `miyarc.toml` | dn window capacitor of `spice/lock_window.spice` at 0.84 um gate length | window_ceiling (window bench); a listed miss while window_ceiling fails without it |
| `band_step_reversed` | `miyarc.toml` | band search counts the neighbour on the wrong side (`rtl/band_search.sv`) | logic_bench |
| `plate_via_missing` | `tune.toml` | no via3 under the metal4 extensions of six plate lines (`layout/vco_tune.tcl`), redrawn by `make gds` | LVS |

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the levels `vco` and `pll`, and `behavioural/` (oscillator, divider, detector and pump for loop bring-up, and `pll_settle`, the loop bench's settling level) |
| `bench/` | ngspice decks of the block benches, the Python command benches (`python3 -m bench.NAME`: tuning, divider, loop, wake, model, relock, noise, power, logic, flow, bring-up), the area estimate and their measurement and ngspice code |
| `model/` | the edge-by-edge loop model: parameters, filter, loop, transfer function, spur, cold start, relock, agreement, and the jitter estimate's phase noise and loop shaping |
| `rtl/`, `tb/` | SystemVerilog logic; its cocotb bench and Icarus reset test |
| `flow/` | the logic's OpenROAD settings, constraints and flow script |
| `layout/` | the drawn tuning block's Magic script, its finger merge for simulation and its plot |
| `signoff/` | the configuration, the locked limits' copies and the open items |
| `doc/` | datasheet, design review table, failure notes, crossings, logic, bring-up notes and plots |
| `tests/` | pytest of the measurement code, the model and the logic and flow benches' parsing, with `cases/`, and the planted faults in `faults/` |
