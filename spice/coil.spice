.subckt coil tankp tankn vss
lcoil tankp winding 0.934n $ differential inductance, top band near 5.25 GHz at tt with the tracking integrator's capacitor on vtrack and the drawn block's wiring
rcoil winding tankn 2.934 $ q of 10 at 5 GHz
csubp tankp vss 25f $ half the oxide capacitance of the winding to the substrate
csubn tankn vss 25f $ half the oxide capacitance of the winding to the substrate
.ends coil
