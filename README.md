# Miyarc

Miyarc is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock of a
serial-link PHY that parks its lanes between bursts. A 156.25 MHz reference is multiplied by 32
with a complementary NMOS/PMOS LC oscillator, tuned by a 4-bit switched MIM bank and a pfet_01v8
accumulation varactor. In standby the band code stays in its register, the hold switch isolates the
filter's C1, and the pump's buffer parks vctrl on the held voltage. On wake a transistor retiming
flop releases a preset feedback divider on a reference edge, so the loop restarts close to lock
without a cycle slip.

Every circuit is hand-written SPICE for ngspice 45 on the kit's devices, one block a file in
`spice/`. The logic, the loop model and the drawn bank are not built yet (see Open items).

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
| oscillator | `spice/vco.spice` | `coil` (pi model, 1.2 nH, Q = 10), `vco_core`, `vco_varactor`, `vco_bank` |
| feedback divider | `spice/div2_cml.spice`, `cml2cmos`, `tspc_div16`, `tspc_div4` | CML /2, converter, preset TSPC /16, Johnson /4 tap |
| retiming | `spice/retime.spice` | one reference flop, then two flops on clk2 |
| detector and pump | `spice/pfd.spice`, `cp`, `lf`, `lock_window` | tri-state PFD of kit flip-flops, current-steering pump with a parking buffer, passive filter with hold, park and calibration switches |
| reference divider | `spice/ref_div4.spice` | Johnson /4 on the falling reference edge |
| output | `spice/outbuf.spice` | CML buffer into the serializer load |
| top level | `spice/pll.spice` | the blocks above with estimated wire loads |

RESULTS_TABLE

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
