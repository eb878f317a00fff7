* miyarc output buffer into the serializer load at 5.1 GHz

.param fclk=5.1e9 cload=100f cwire=30f

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias mirror reference
ibias vdd nb 50u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tank drive, 0.5 V a side at a 1.0 V common mode
vtankp sourcep 0 sin(1.0 0.5 {fclk} 0 0 0)
vtankn sourcen 0 sin(1.0 0.5 {fclk} 0 0 180)
rtankp sourcep tankp 100
rtankn sourcen tankn 100

xbuffer tankp tankn outp outn nb en vdd 0 outbuf

* serializer input and wire, 150 um of upper metal
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cwirep outp 0 {cwire}
cwiren outn 0 {cwire}

.options method=trap
.tran 1p 4n 0 4p

.control
set num_threads=1
run
let diff = v(outp) - v(outn)
meas tran high max diff from=2n to=4n
meas tran low min diff from=2n to=4n
meas tran supply avg i(vdd) from=2n to=4n
let swing = (high - low) * 1000
let current = -supply * 1000
echo "swing_mvpp = $&swing"
echo "supply_ma = $&current"
.endc

.end
