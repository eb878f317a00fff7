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

Loop bring-up
-------------

Behavioural divider upsets the time step
   The first behavioural feedback divider was an XSPICE ``square`` oscillator. With kit devices in
   the same matrix the transient stopped with "timestep too small" near a divider edge at 57 ns.
   Scaling its control node from hertz (1.6e8 V) to gigahertz moved the stop to 124 ns but did not
   cure it. The divider is now a ``d_osc`` through a ``dac_bridge``, which runs the whole microsecond.
