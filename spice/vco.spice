.subckt vco vdd vss tankp tankn vctrl vtrack b0 b1 b2 b3 nb en
xcoil tankp tankn vss coil
xcore vdd vss tankp tankn nb en vco_core
xtune tankp tankn vctrl vtrack b0 b1 b2 b3 vss vco_tune
xwells vctrl vtrack vss vco_wells
.ends vco
