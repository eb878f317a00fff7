oscillator core: start-up margin at the lowest band, tail headroom at the highest band
.include $ROOT/spice/vco.spice

* oscillator with its loads
vddosc vddosc 0 {vdd}
vdd vdd 0 {vdd}
xbias vdd 0 nb_vco nb_cml nb_out nb_cp nb_win vmid bias
xvco vddosc 0 tankp tankn vctrl vtrack b0 b1 b2 b3 nb_vco en vco
* tracking integrator preset to vmid on its capacitor
xtrack vctrl vmid vtrack en en en nb_cml vdd 0 track
cwire_vtrack vtrack 0 35f
xdivider tankp tankn div2p div2n div2qp div2qn nb_cml en vdd 0 div2_cml
xoutput tankp tankn clk_outp clk_outn nb_out en vdd 0 outbuf
cdiv2p div2p 0 6f
cdiv2n div2n 0 6f
cdiv2qp div2qp 0 6f
cdiv2qn div2qn 0 6f
cloadp clk_outp 0 120f
cloadn clk_outn 0 120f
cwirep tankp 0 18f
cwiren tankn 0 18f
ikick 0 tankp pulse(0 2m 20p 10p 10p 20p 1)

* lowest band at the bottom of the vctrl window
ven en_drive 0 {vdd}
ren en_drive en 200
vvctrl vctrl 0 0.4
vb0 b0_drive 0 {vdd}
vb1 b1_drive 0 {vdd}
vb2 b2_drive 0 {vdd}
vb3 b3_drive 0 {vdd}
rb0 b0_drive b0 200
rb1 b1_drive b1 200
rb2 b2_drive b2 200
rb3 b3_drive b3 200

* core alone, driven differentially at the running common mode
vcorep corep 0 dc 1.0 ac 0.5
vcoren coren 0 dc 1.0 ac 0.5 180
xcore vdd 0 corep coren nb_vco en vco_core

* tank alone with the same loads, driven the same way
vtankp tankp2 0 dc 1.0 ac 0.5
vtankn tankn2 0 dc 1.0 ac 0.5 180
xcoil2 tankp2 tankn2 0 coil
xtune2 tankp2 tankn2 vctrl vtrack b0 b1 b2 b3 0 vco_tune
xdivider2 tankp2 tankn2 div2p2 div2n2 div2qp2 div2qn2 nb_cml en vdd 0 div2_cml
xoutput2 tankp2 tankn2 clk_outp2 clk_outn2 nb_out en vdd 0 outbuf
cdiv2p2 div2p2 0 6f
cdiv2n2 div2n2 0 6f
cdiv2qp2 div2qp2 0 6f
cdiv2qn2 div2qn2 0 6f
cloadp2 clk_outp2 0 120f
cloadn2 clk_outn2 0 120f
cwirep2 tankp2 0 18f
cwiren2 tankn2 0 18f

.options method=trap
.save v(tankp) v(tankn) v(vddosc) v(xvco.xcore.sink) i(vddosc) i(vcorep) i(vcoren) i(vtankp) i(vtankn) @m.xvco.xcore.xtail.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* running common mode
op
let common = v(tankp)
echo "tank_common_mode_v = $&common"
alter vcorep dc = $&common
alter vcoren dc = $&common
alter vtankp dc = $&common
alter vtankn dc = $&common

* admittances, each as the differential current over a 1 V differential drive
ac lin 601 3.5e9 6.5e9
let gcore = real(i(vcoren) - i(vcorep)) / 2
let gtank = real(i(vtankn) - i(vtankp)) / 2
let btotal = imag(i(vcoren) - i(vcorep) + i(vtankn) - i(vtankp)) / 2
meas ac resonance_hz when btotal=0
meas ac core_g find gcore at=resonance_hz
meas ac tank_g find gtank at=resonance_hz
let ratio = -core_g / tank_g
echo "gm_ratio = $&ratio"
let resonance = resonance_hz / 1e9
echo "lowest_band_ghz = $&resonance"
let tank_ms = tank_g * 1e3
echo "tank_conductance_ms = $&tank_ms"

* highest band at the top of the vctrl window
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vvctrl dc = 1.3
tran 4p 6n 0 4p
let margin = v(xvco.xcore.sink) - @m.xvco.xcore.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let swing = v(tankp) - v(tankn)
meas tran margin_min min margin from=4n to=6n
meas tran margin_mean avg margin from=4n to=6n
meas tran swing_pp pp swing from=4n to=6n
meas tran current avg i(vddosc) from=4n to=6n
meas tran supply avg v(vddosc) from=4n to=6n
let headroom = margin_min * 1e3
let headroom_mean = margin_mean * 1e3
let supply_ma = -current * 1e3
let power = -current * supply * 1e3
echo "headroom_mv = $&headroom"
echo "headroom_mean_mv = $&headroom_mean"
echo "swing_highest_band_vpp = $&swing_pp"
echo "core_current_ma = $&supply_ma"
echo "core_power_mw = $&power"
.endc
.end
