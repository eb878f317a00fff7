# Miyarc

Miyarc is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock of a
serial-link PHY that parks its lanes between bursts. A 156.25 MHz reference is multiplied by 32
with a complementary NMOS/PMOS LC oscillator, tuned by a 4-bit switched MIM bank and a pfet_01v8
accumulation varactor. In standby the band code stays in its register, the hold switch isolates the
filter's C1, and the pump's buffer parks vctrl on the held voltage. On wake a transistor retiming
flop releases a preset feedback divider on a reference edge, so the loop restarts close to lock
without a cycle slip.

Every circuit is hand-written SPICE for ngspice 45 on the kit's devices, one block a file in
`spice/`. The logic, the loop model and the drawn bank are not built yet; `signoff/pending` lists every open item.

## Block diagram

```
 ref ──┬────────────────────► pfd ──up/dn──► cp ──► lf ──vctrl──► vco ──► outbuf ──► clk_outp/n
       │                       ▲   │          ▲      ▲ hold park cal  │ tankp/n
       │                       fb  └─► lock_window   vmid             ▼
       │                       │                                   div2_cml
       │                   tspc_div16 ◄──────────── cml2cmos ◄────────┘
       │                    ▲      │
       │     release ──► retime    └─► tspc_div4 ──► tap_i/q ──► logic
       └──► ref_div4 (falling edge) ──► clk_ref4 ──────────────► logic
 bias ──► every analog block      logic ──► band[3:0] vco_en cp_en hold park cal release clear
```

| Block | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | beta multiplier, vmid divider, pump reference forcing a share of vdd across res_high_po units of the filter's type |
| oscillator | `spice/vco.spice` | `coil` (pi model, 1.15 nH, Q = 10), `vco_core`, `vco_varactor`, `vco_bank` |
| feedback divider | `spice/div2_cml.spice`, `cml2cmos`, `tspc_div16`, `tspc_div4` | CML /2, converter, preset TSPC /16, Johnson /4 tap |
| retiming | `spice/retime.spice` | one reference flop, then two flops on clk2 |
| detector and pump | `spice/pfd.spice`, `cp`, `lf`, `lock_window` | tri-state PFD of kit flip-flops, current-steering pump with a parking buffer, passive filter with hold, park and calibration switches |
| reference divider | `spice/ref_div4.spice` | Johnson /4 on the falling reference edge |
| output | `spice/outbuf.spice` | CML buffer into the serializer load |
| top level | `spice/pll.spice` | the blocks above with estimated wire loads |

## Results

Every figure below comes from the schematic (no block is drawn yet), from one whole run of
`signoff run signoff/miyarc.toml` by `.ci/run` on a clean clone. Where a row is judged at three corners
the figures are given as tt / ss_hot / ff_cold. The loop model, the noise estimate and the logic
are not built yet, so their rows are open.

| Row | Limit | Figure, tt / ss_hot / ff_cold | Source | Bench | Status |
|---|---|---|---|---|---|
| band_low | at most 4.9 GHz | 4.695 / 4.595 / 4.785 GHz (margin 205 / 305 / 115 MHz) | schematic | tuning | met |
| band_high | at least 5.1 GHz | 5.461 / 5.403 / 5.455 GHz (margin 361 / 303 / 355 MHz) | schematic | tuning | met |
| band_overlap | at least 10% | 75.7 / 66.4 / 76.1% | schematic | tuning | met |
| startup_margin | at least 3 | 4.68 / 3.51 / 5.68 | schematic | core | met |
| current_limited | above 0 mV, ff_cold | 325 mV (tt 160, ss_hot 7.9, not judged) | schematic | core | met |
| divider_range | at least 5.5 GHz | 8.7 / 6.9 / 9.0 GHz (9.0 is the top of the sweep) | schematic | divider | met |
| output_swing | at least 400 mV | 1132 / 1014 / 1228 mV | schematic | output | met |
| static_phase_error | within 40 ps, 20 mismatch samples | -40.7 to +18.7 / -40.1 to +51.4 / -44.1 to -1.6 ps | schematic | pump | open |
| lock_window | under 50 ps | 38.75 / 37.5 / 38.75 ps (min_ps 37.5 / 35 / 38.75) | schematic | window | met |
| cold_start | under 40 us | not built | model | model | open |
| relock | under 1 us at 125 C | not built | model | relock | open |
| relock_fast (stretch) | under 0.5 us at 125 C | not built | model | relock | printed |
| bandwidth | 2 to 5 MHz | not built | model | model | open |
| peaking | under 2 dB | not built | model | model | open |
| jitter | under 1.5 ps rms, tt, estimate | not built | model | noise | open |
| jitter_low (stretch) | under 1.2 ps rms, tt, estimate | not built | model | noise | printed |
| reference_spur | under -40 dBc | not built | model | model | open |
| lock_typical | within 50 ps, tt | -33.6 ps settled, 7.4 ps spread, after a -187 ps step | schematic | loop | met |
| lock_corners | within 50 ps | -33.6 / -20.7 / +172.3 ps (ff_cold not locked) | schematic | loop | open |
| model_agreement | under 20% | not built | model and schematic | loop | open |
| power | under 36 mW, tt | 19.0 mW (ss_hot 16.0, ff_cold 20.8) | schematic | loop | met |
| wake | under 800 ps | 324 / 354 / 1033 ps | schematic | wake | open |
| logic_bench, logic_cases, logic_reset | 0 failures, 6 cases, 0 unknowns | not built | logic | logic | open |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | not built | flow | flow | open |
| drift_margin (project) | at least 0 mV | -1611 / -1340 / -1522 mV | schematic | tuning | open |
| hold_droop (project) | under 20 mV after 100 us at 125 C | 0.126 / 0.104 / 0.157 mV | schematic | standby | met |
| park_offset (project) | within 10 mV at 125 C | +6.2 / +4.0 / +9.1 mV | schematic | standby | met |

The loop bench presets the band and vctrl from its own runs at its corner: the tuning sweep picks
the band nearest 5.0 GHz at vmid, and two 50 ns open-loop runs of the whole netlist place vctrl. It
then releases the divider at 30 ns, extends one reference period by 200 ps at 60 ns and runs 0.9 us
past the step at a 4 ps step with trap integration. The settled error is the mean of the last
100 ns. At tt the loop took 1365 to 1562 s of ngspice CPU on one core for about 240,000 steps in three
runs, against a budget of 20 minutes, and the spec check of the sign-off run took 2808 and 2847 s (47 minutes) on 8 cores in two runs, against an aim of
30 minutes. Both overruns stand in the open items.

![lock transient at tt](doc/lock_transient_tt.png)

The wake bench starts the loop in standby with C1 at the preset voltage, wakes it at 40 ns, kicks
the tank at four restart phases 50 ps apart, releases the divider 16 reference cycles later and
measures the first ten reference cycles. The first-edge errors at tt were -56, +4, -137 and -76 ps,
and the largest error in the ten cycles 324 ps.

The tuning bench sweeps every band over vctrl 0.40 to 1.30 V in one ngspice session with the
divider and output buffer as loads. At tt the bands step by 39 MHz at vmid, the narrowest band
spans 154 MHz and Kvco at vmid is 210 MHz/V (206 at ss_hot, 177 at ff_cold).

![tuning curves at tt](doc/tuning_tt.png)

The plots in `doc/` are generated: the loop and tuning benches write them through `model/plots.py`,
and `make loop` and `make tuning` copy them there. `doc/lock_transient_ss_hot.png` is the same plot
from the ss_hot loop run. Loop bring-up, design failures and the design review table are in
`doc/bringup.rst`, `doc/failures.rst` and `doc/design_review.rst`.

## Set-up and use

Two commands set up a fresh machine of this kind (Debian, ngspice 45, the SKY130 kit under
`$PDK_ROOT` and the `signoff` command on the PATH):

```
make loop     # installs the Python packages, runs the transistor loop at tt, writes doc/lock_transient_tt.png
make test     # installs the Python packages, runs the tests, signoff on every configuration, prints the open items
```

`make CORNER=ss_hot loop` runs another corner, and `make tuning`, `make wake`, `make pump` and the
other bench names run one bench. `make bringup` repeats the loop's closure with behavioural blocks.

## Sign-off

The project needs the `signoff` command, the sign-off tool that judges every row of the
specification from the project's benches. `signoff/miyarc.toml` is the configuration (kind models),
and `signoff/miyarc.limits.toml` is an exact copy of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that fails is on
the open-items list, `signoff/pending`, which `make test` prints.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the levels `vco` and `pll`, and `behavioural/` (oscillator, divider, detector and pump for loop bring-up) |
| `bench/` | ngspice decks of the block benches |
| `model/` | the command benches (tuning, loop, wake, bring-up) and the measurement code |
| `signoff/` | the configuration, the locked limits' copy and the open items |
| `doc/` | design review table, failure notes, bring-up notes and plots |
| `tests/` | pytest of the measurement code, with `cases/` |
