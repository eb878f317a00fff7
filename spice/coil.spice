.subckt coil tankp tankn vss
lcoil tankp winding 0.994n $ differential inductance, top band near 5.3 GHz at tt with vtrack held at 0.85 V
rcoil winding tankn 3.123 $ q of 10 at 5 GHz
csubp tankp vss 25f $ half the oxide capacitance of the winding to the substrate
csubn tankn vss 25f $ half the oxide capacitance of the winding to the substrate
.ends coil
