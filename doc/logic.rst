Logic
=====

The logic in ``rtl/`` starts the PLL, chooses its band, closes the loop, qualifies lock and
handles standby and wake. It runs on clk_ref4 (39.06 MHz, the reference divided by four on its
falling edge) and on the register clock (at most 40 MHz). Every signal that crosses between them
passes two flip-flops. The top module is ``pll_logic``.

Ports
-----

========================  =========  ==========================================================
Port                      Direction  Function
========================  =========  ==========================================================
clk_ref4                  in         sequencer clock from ref_div4
pclk                      in         register clock
rst_n                     in         asynchronous reset, released through a synchroniser in each domain
psel penable pwrite       in         APB-style register access, no wait states
paddr[3:0] pwdata[31:0]   in
prdata[31:0]              out        zero unless a read is selected
pready pslverr            out        tied to 1 and 0
tap_i tap_q               in         /128 tap of the feedback divider, quadrature
lock_flag                 in         sticky flag of lock_window
band[3:0]                 out        bank code
vco_en cp_en              out        oscillator and pump enables
hold park cal             out        loop filter switches
div_release               out        divider release to retime (the net ``release`` in ``spice/pll.spice``)
clear                     out        clear of lock_window's flag
track_hold                out        holds vtrack (cal presets it to vmid)
lock                      out        lock flag
========================  =========  ==========================================================

The release is named div_release because ``release`` is a Verilog keyword. The outputs to the
analog blocks all come from flip-flops on the rising clk_ref4 edge, except clear. div_release is
sampled by retime on the next rising reference edge, so its path has 3.2 ns.

Registers
---------

CONTROL (address 0x0, read and write)

=====  =============  =======================================================================
Bits   Field          Function
=====  =============  =======================================================================
0      enable         starts a cold start when set, and turns everything off when cleared
1      standby        writing 1 enters standby once the loop is closed; reads 1 until a wake
2      wake           writing 1 leaves standby; reads 0
3      band_override  skips the search and uses band_value
7:4    band_value     band used with band_override
=====  =============  =======================================================================

Writing 0 to the standby bit does not wake the PLL. Only a wake write or clearing enable ends
standby. band_override and band_value are read 80 clk_ref4 cycles after enable is set.

STATUS (address 0x4, read only)

=====  ==========  ===========================================================================
Bits   Field       Function
=====  ==========  ===========================================================================
3:0    state       sequencer state (table below)
7:4    band        band code driven to the bank
8      lock        lock flag
9      cal_fail    the band search failed
10     lost        lock was lost since the last cold start
=====  ==========  ===========================================================================

STATUS reaches the register clock through two flip-flops and is updated only when two samples in a
row agree, so a read never mixes two states. It lags the clk_ref4 domain by about four register clock cycles.

Sequencer
---------

=====  =======  ======  =====  ====  ====  ===  ===========  ==========  ==============================
State  Name     vco_en  cp_en  hold  park  cal  div_release  track_hold  Leaves after
=====  =======  ======  =====  ====  ====  ===  ===========  ==========  ==============================
0      OFF      0       0      0     0     1    0            1           enable
1      BIAS     0       0      0     0     1    0            1           80 cycles (2.05 us)
2      START    1       0      0     0     1    0            1           8 cycles (0.2 us)
3      SEARCH   1       0      0     0     1    1            1           the band search
4      ALIGN    1       0      0     0     1    0            1           2 cycles
5      TRACK    1       1      0     0     0    1            0           a standby write
6      STANDBY  0       0      1     1     0    0            1           a wake write
7      WAKE     1       1      1     1     0    0            1           4 cycles (16 reference cycles)
8      FAIL     0       0      0     0     1    0            1           enable cleared
=====  =======  ======  =====  ====  ====  ===  ===========  ==========  ==============================

Clearing enable returns every state to OFF. A cold start runs OFF, BIAS, START, SEARCH, ALIGN and
TRACK. The divider runs free through the search with the pump off and vctrl tied to vmid, then is
held in ALIGN and released again, so that retime aligns it to the reference as the loop closes.
With band_override set, START goes straight to ALIGN. A standby write is taken in TRACK, and a
wake leaves hold and park high with the oscillator and pump enabled for four cycles. hold and park
then fall on the same edge as div_release rises, so C1 is connected before retime lets the first
detector edge through. The band code is kept through standby.

Band search
-----------

The /128 tap runs at clk_ref4's rate when the oscillator is at 5.0 GHz. Its two phases give its
position in quarter cycles, and clk_ref4 samples it on the falling edge after two flip-flops. The
quarter cycles gained or lost between samples are summed, so a count over 64 cycles reads 256 at
5.0 GHz and one count is 19.5 MHz. This holds while the oscillator lies within 25% of 5.0 GHz.

Four binary trials from code 8 each count for 64 cycles after 8 cycles of settling. A trial that
counts 256 or more keeps its bit, because the bands fall as the code rises. The chosen code is
then counted for 128 cycles (9.8 MHz a count), and its neighbour on the side of 5.0 GHz is counted
the same way. The nearer of the two is kept. The search takes about 565 cycles (14.5 us).

cal_fail is set and the sequencer stops in FAIL when any of these holds:

- the nearer band is more than four final counts (39 MHz) from 5.0 GHz, which happens when
  5.0 GHz lies above code 0 or below code 15;
- the tap did not toggle in a count (the tap is also sampled on the rising edge, and while it runs
  the two samples half a cycle apart always differ);
- the tap moved half a cycle between two samples.

Lock detection
--------------

clear is high for the first half of every clk_ref4 cycle, so lock_window's flag collects the
detector edges of the second half. The flag is read through two flip-flops on the next rising
edge. The first two samples after the loop closes are dropped. Lock is set after 16 clean cycles
in a row, or 8 after a wake, and is cleared after 4 dirty cycles in a row.

A loss of lock leaves the loop closed, and lock is qualified again after 16 clean cycles. STATUS
keeps lost until the next cold start. A new search needs enable cleared and set.

Verification
------------

``python3 -m bench.logic`` checks that Yosys reads ``rtl/`` with read_slang and synthesises
pll_logic without latches, runs the reset test in Icarus, and runs the cocotb cases against the
loop model in Icarus. The reset test holds the analog inputs unknown and prints every output of
pll_logic that is unknown in or after reset.

The cocotb bench calls the model once a reference period (6.4 ns) with the logic's outputs, and
drives tap_i and tap_q at the edge times that it returns. The period's lock_flag is driven 1 ns
after the reference edge, and clk_ref4 changes 3.2 ns after it. Model parameters are read from
``tests/cases/model_<corner>.json``.

=======================  =======================================================================
Case                     Pass condition
=======================  =======================================================================
cold_start_<corner>      lock within 40 us of the enable write at tt, ss_hot and ff_cold, on the
                         band nearest 5.0 GHz or one within a final count of it, held for 2 us
bands_above_target       cal_fail and state FAIL with code 15 three bands above 5.0 GHz, and
                         vco_en, cp_en, div_release and lock low
bands_below_target       the same with code 0 three bands below 5.0 GHz
oscillator_dead          the same with an oscillator that does not start
crossing_below           band 7 when it lies 8 MHz below 5.0 GHz and band 6 39 MHz above
crossing_above           band 7 when it lies 8 MHz above 5.0 GHz and band 8 39 MHz below
standby_wake             standby outputs and band held for 20 us, lock under 1 us after the
                         wake write and no fall in the next 5 us, release 102.4 ns after the
                         oscillator with hold and park falling on the same edge
loss_of_lock             lock falls within 1 us of a 1 ns reference jump, STATUS shows lost in
                         TRACK, and lock returns within 10 us
restart_during_search    enable cleared in the search turns everything off, and a new cold start
                         locks on the right band
register_readback        CONTROL and STATUS read back, standby semantics, an unmapped address
                         reads 0, and lock on an override band
=======================  =======================================================================

Flow
----

``flow/run.sh`` takes ``rtl/`` through the stock OpenROAD flow under ``$FLOW_HOME`` (platform
sky130hd) to a routed and filled layout, in ``build/flow/work`` or the folder that it is given.
``flow/config.mk`` holds the flow's settings and ``flow/pll_logic.sdc`` the constraints. Yosys reads
the RTL with read_slang. The flow repairs setup and hold at two corners of the PDK's Liberty, with
a hold margin of 0.1 ns:

======  ======================  ==========================================================
Corner  Liberty                 Note
======  ======================  ==========================================================
slow    ss_100C_1v60            the library has no view at 125 C, and 1.60 V lies below the
                                supply's 1.71 V
fast    ff_n40C_1v95            1.95 V lies above the supply's 1.89 V
======  ======================  ==========================================================

Both clocks have 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and net has a 5%
derate, early and late. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 10 fF.

==========  ========  ===========================================
Clock       Period    Source
==========  ========  ===========================================
clk_ref4    25.6 ns   ref_div4, the reference divided by four
pclk        25.0 ns   register bus, at most 40 MHz
==========  ========  ===========================================

Port delays count from the clock ports, not from the tree's mean arrival, so the constraints are
the same before and after the clock tree and the flow's own repair after the tree is kept.

======================================  ========  ==================================================
Ports                                   Clock     Budget
======================================  ========  ==================================================
psel penable pwrite paddr pwdata        pclk      input delay 10 ns (40% of the period), 0 ns min
prdata pready pslverr                   pclk      output delay 10 ns, 0 ns min
band vco_en cp_en hold park cal clear   clk_ref4  output delay 7.68 ns (30% of the period), 0 ns min
track_hold lock
div_release                             clk_ref4  3.2 ns from the clk_ref4 port, less the uncertainty
tap_i tap_q lock_flag rst_n             none      2 ns to the first flip-flop, no hold check
======================================  ========  ==================================================

Every asynchronous input reaches only synchronisers: the tap flip-flops of band_search,
flag_synchroniser and the two reset_sync instances. The two words that cross between the clocks
each pass a sync2, control_synchroniser (pclk to clk_ref4, 7 bits) and
registers.status_synchroniser (clk_ref4 to pclk, 11 bits). Paths into their first stage have a
5 ns maximum delay without clock latency and no hold check, which keeps the skew between the bits
of a word far under either period. Every other path between the clocks is timed as if the clocks
were related, so a crossing without a synchroniser shows as a failing path. The SDC stops with an
error when either first stage is missing from the netlist.

``python3 -m bench.flow`` (``make flow``) runs the flow, then reads ``6_final.odb`` and the
flow's extracted SPEF into one OpenROAD session for each corner, with the same SDC. The SPEF comes
from the platform's nominal extraction rules at both corners. The bench prints the worst slack of
each corner and of both, the violations left by detailed routing and check_antennas, and the
logic cells (fill, tap and antenna cells left out) with their area. It fails when any step fails
or any figure can't be read, and when check_setup reports an unconstrained or unclocked path.

The figures below come from ``signoff sim signoff/miyarc.toml flow`` of 2026-12-22.

============================  ========  ========
Figure                        slow      fast
============================  ========  ========
worst setup slack             0.731 ns  1.786 ns
worst hold slack              0.295 ns  0.101 ns
============================  ========  ========

The same run left no detailed-routing or antenna violations, with 965 logic cells of 10,279 um2,
and took 265 s of CPU. The worst setup path is div_release at the slow corner, 2.27 ns from the
clk_ref4 port against 3.0 ns. The worst hold check is the removal of clk_ref4's synchronised reset
at the fast corner, where the flow stopped at its 0.1 ns margin.
