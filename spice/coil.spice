.subckt coil tankp tankn vss
lcoil tankp winding 1.15n $ differential inductance, centres the bands between the fast hot and slow cold crossings
rcoil winding tankn 3.613 $ q of 10 at 5 GHz
csubp tankp vss 25f $ half the oxide capacitance of the winding to the substrate
csubn tankn vss 25f $ half the oxide capacitance of the winding to the substrate
.ends coil
