.subckt vco vdd vss tankp tankn vctrl b0 b1 b2 b3 nb en
xcoil tankp tankn vss coil
xcore vdd vss tankp tankn nb en vco_core
xvaractor tankp tankn vctrl vss vco_varactor
xbank tankp tankn b0 b1 b2 b3 vss vco_bank
.ends vco
