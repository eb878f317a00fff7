Loop bring-up
=============

The loop was first closed with behavioural blocks, then swapped to transistors one group at a time.
Each stage runs at tt from the same preset (band and vctrl measured at the start of the run), takes a
200 ps reference phase step at 60 ns, and runs 0.9 us past the step at a 4 ps maximum step with trap
integration. The settled error is the mean over the last 100 ns, the spread is its maximum less its
minimum there, and the step error is the largest error after the step.

The behavioural oscillator and divider (``spice/behavioural/vco_div.spice``) are an XSPICE ``d_osc`` at
the feedback rate, fitted at the run's corner to the tuning of the preset band. The behavioural
detector and pump (``spice/behavioural/pfd_cp.spice``) are XSPICE flip-flops with a 300 ps reset delay
and a 150 uA current. They are kept for the two-run form of the corner lock, and appear in no
transistor bench.

.. list-table::
   :header-rows: 1

   * - Stage
     - On transistors
     - Band, Kvco
     - Step error
     - Settled error
     - Spread
     - Run
   * - behavioural
     - filter only
     - 8, 204 MHz/V
     - -222.3 ps
     - +9.4 ps
     - 1.0 ps
     - ``make bringup``, stage ``bringup_behavioural``, tt, schematic
   * - pump
     - bias, detector, pump, filter
     - 8, 204 MHz/V
     - -215.4 ps
     - +21.8 ps
     - 1.2 ps
     - ``make bringup``, stage ``bringup_pump``, tt, schematic
   * - whole loop
     - every block
     - 8, 210 MHz/V
     - -187.0 ps
     - -33.6 ps
     - 7.4 ps
     - the loop bench in ``signoff run`` by ``.ci/run``, tt, schematic

What each swap moved:

- Detector, pump and bias on transistors moved the settled error by 12 ps and the step error by
  7 ps. The detector's reset pulse (about 350 ps at tt) and the pump's finite switch edges add an
  offset that the behavioural pump, with ideal currents, does not have.
- Oscillator and dividers on transistors exposed two faults that the behavioural blocks hid: the
  detector enable from ``retime`` was inverted, which ran vctrl to 1.6 V before release, and a preset
  taken from the tuning bench's 4.4 ns transients lay 26 to 77 mV of vctrl from the loop's own lock
  point. The filter's zero then left a slow tail, and one run ended at -86 ps. The loop bench now
  refines its preset with two 50 ns open-loop runs of the whole netlist.
- The whole loop settles more slowly than the pump stage: at 0.9 us it still drifts by about
  5 ps in 100 ns, and vctrl ends 38 mV below the open-loop preset, so part of the -33.6 ps is the tail
  of that frequency offset through the filter's zero. vctrl carries 26 mV peak to peak of ripple over
  the last 100 ns, against the 8 mV peak of the reference-ripple budget; the spur row is not built
  yet.
