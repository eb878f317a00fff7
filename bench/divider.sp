* miyarc feedback divider from the tank to the /128 tap

.param fin=5e9 delay=0 window=12n

vdd vdd 0 {vdd}
ven en 0 {vdd}

* block supplies
vmeter_half vdd supply_half 0
vmeter_convert vdd supply_convert 0
vmeter_div16 vdd supply_div16 0
vmeter_div4 vdd supply_div4 0
vmeter_retime vdd supply_retime 0
vmeter_ref4 vdd supply_ref4 0

* bias mirror reference
ibias vdd nb 50u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tank drive, 0.5 V a side at a 1.0 V common mode
vtankp sourcep 0 sin(1.0 0.5 {fin} {delay} 0 0)
vtankn sourcen 0 sin(1.0 0.5 {fin} {delay} 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100

* chain
xhalf tankp tankn halfp halfn nb en supply_half 0 div2_cml
xconvert halfp halfn clk2 en supply_convert 0 cml2cmos
xdiv16 clk2 rst_n fb supply_div16 0 tspc_div16
xdiv4 fb rst_n tap_i tap_q supply_div4 0 tspc_div4

* reference, first rising edge at 3.2 ns
vref refsource 0 pulse(0 {vdd} 3.15n 100p 100p 3.1n 6.4n)
rref refsource refpad 50
xrefbuffer refpad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xref4 ref clk_ref4 supply_ref4 0 ref_div4

* release from the logic
vrelease releasesource 0 pwl(0 0 1.5n 0 1.6n {vdd})
xreleasebuffer releasesource 0 0 vdd vdd release sky130_fd_sc_hd__buf_1
xretime ref clk2 release rst_n pfd_en supply_retime 0 retime

* detector and logic loads
xdetectref ref vdd pfd_en 0 0 vdd vdd upflag sky130_fd_sc_hd__dfrtp_1
xdetectfb fb vdd pfd_en 0 0 vdd vdd downflag sky130_fd_sc_hd__dfrtp_1
xsync_i clk_ref4 tap_i 0 0 vdd vdd sync_i sky130_fd_sc_hd__dfxtp_1
xsync_q clk_ref4 tap_q 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1

* wire estimates
cwire_half_p halfp 0 5f
cwire_half_n halfn 0 5f
cwire_clk2 clk2 0 10f
cwire_fb fb 0 20f
cwire_ref ref 0 20f
cwire_rst rst_n 0 5f
cwire_tap_i tap_i 0 10f
cwire_tap_q tap_q 0 10f
cwire_ref4 clk_ref4 0 10f

.options method=trap

.control
set num_threads=1

* first edge after release, eight phases of the restarted oscillator
let phases = vector(8) * 50e-12
let first = vector(8)
let latency = vector(8)
let index = 0
while index lt 8
  let shift = phases[index]
  alterparam delay = $&shift
  reset
  tran 1p 12.202n 0 4p

  * count edges first, so that no measure can fail
  let above = v(fb) gt 0.9
  let size = length(above)
  let last = size - 1
  let prior = size - 2
  let fb_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  let above = v(rst_n) gt 0.9
  let rst_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  set stash_first = 1e6
  set stash_latency = 1e6
  if (fb_edges gt 0.5) * (rst_edges gt 0.5)
    meas tran ref_edge when v(ref)=0.9 rise=2
    meas tran fb_edge when v(fb)=0.9 rise=1
    meas tran release_edge when v(rst_n)=0.9 rise=1
    let start = release_edge - 400p
    meas tran clock_edge when v(clk2)=0.9 rise=1 from=$&start
    let value = (fb_edge - ref_edge) * 1e12
    set stash_first = "$&value"
    let value = (fb_edge - clock_edge) * 1e12
    set stash_latency = "$&value"
  else
    echo "no release at phase $&shift"
  end

  * block currents at 5 GHz
  if index = 0
    meas tran half_supply avg i(vmeter_half) from=8n to=12n
    meas tran convert_supply avg i(vmeter_convert) from=8n to=12n
    meas tran div16_supply avg i(vmeter_div16) from=8n to=12n
    meas tran retime_supply avg i(vmeter_retime) from=8n to=12n
    meas tran ref4_supply avg i(vmeter_ref4) from=8n to=12n
    let value = half_supply * 1e3
    set stash_half = "$&value"
    let value = convert_supply * 1e3
    set stash_convert = "$&value"
    let value = div16_supply * 1e6
    set stash_div16 = "$&value"
    let value = retime_supply * 1e6
    set stash_retime = "$&value"
    let value = ref4_supply * 1e6
    set stash_ref4 = "$&value"
  end

  setplot const
  let first[index] = $stash_first
  let latency[index] = $stash_latency
  destroy all
  let index = index + 1
end

* highest frequency divided by 32 and 128, coarse steps then fine
alterparam delay = 0
let fmax = 0
let trial = 4.5e9
let step = 0.5e9
let refine = 0
let finish = 0
let ratio = 0
while finish = 0
  alterparam fin = $&trial
  reset
  let tstop = 10.002n + 2.3 * 128 / trial
  tran 1p $&tstop 0 4p

  let above = v(fb) gt 0.9
  let size = length(above)
  let last = size - 1
  let prior = size - 2
  let fb_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  let above = v(tap_i) gt 0.9
  let tap_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  let above = v(tap_q) gt 0.9
  let quad_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  let above = v(clk_ref4) gt 0.9
  let ref4_edges = mean((above[1,$&last] - above[0,$&prior]) gt 0.5) * last
  set stash_good = 0
  set stash_ratio = 0
  if (fb_edges gt 5.5) * (tap_edges gt 1.5) * (quad_edges gt 1.5)
    meas tran fb2 when v(fb)=0.9 rise=2
    meas tran fb3 when v(fb)=0.9 rise=3
    meas tran fb4 when v(fb)=0.9 rise=4
    meas tran fb5 when v(fb)=0.9 rise=5
    meas tran fb6 when v(fb)=0.9 rise=6
    meas tran tap1 when v(tap_i)=0.9 rise=1
    meas tran tap2 when v(tap_i)=0.9 rise=2
    meas tran quad1 when v(tap_q)=0.9 rise=1
    meas tran quad2 when v(tap_q)=0.9 rise=2
    let miss = abs((fb3 - fb2) * trial - 32) + abs((fb4 - fb3) * trial - 32)
    let miss = miss + abs((fb5 - fb4) * trial - 32) + abs((fb6 - fb5) * trial - 32)
    let miss = miss + abs((tap2 - tap1) * trial - 128) + abs((quad2 - quad1) * trial - 128)
    let good = miss lt 0.5
    set stash_good = "$&good"
  end
  if ref4_edges gt 1.5
    meas tran ref4_1 when v(clk_ref4)=0.9 rise=1
    meas tran ref4_2 when v(clk_ref4)=0.9 rise=2
    let value = (ref4_2 - ref4_1) / 6.4n
    set stash_ratio = "$&value"
  end

  setplot const
  let good = $stash_good
  if trial = 5e9
    let ratio = $stash_ratio
  end
  if good
    let fmax = trial
  else
    if refine
      let finish = 1
    else
      let refine = 1
      let trial = fmax
      let step = 0.1e9
    end
  end
  if fmax = 0
    let finish = 1
  end
  let trial = trial + step
  if trial gt 9.05e9
    let finish = 1
  end
  destroy all
end

* figures
let first_edge_ps = mean(first)
let first_edge_min_ps = vecmin(first)
let first_edge_max_ps = vecmax(first)
let latency_ps = mean(latency)
let fmax_ghz = fmax / 1e9
let ref_div_ratio = ratio
echo "fmax_ghz = $&fmax_ghz"
echo "first_edge_ps = $&first_edge_ps"
echo "first_edge_min_ps = $&first_edge_min_ps"
echo "first_edge_max_ps = $&first_edge_max_ps"
echo "latency_ps = $&latency_ps"
echo "ref_div_ratio = $&ref_div_ratio"
echo "half_ma = $stash_half"
echo "convert_ma = $stash_convert"
echo "div16_ua = $stash_div16"
echo "retime_ua = $stash_retime"
echo "ref4_ua = $stash_ref4"
.endc

.end
