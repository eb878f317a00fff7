.subckt vco_wells vctrl vtrack vss

* varactor wells to substrate
* the pfet model has no well junction and Magic's extraction draws none, so the drawn wells of
* vco_tune are carried here with their extracted area and perimeter (the tune configuration's
* wells bench compares them)
xwellctrl vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=224.6 perim=147 $ the loop set's six wells with their taps
xwelltrack vss vtrack sky130_fd_pr__model__parasitic__diode_pd2nw area=823.6 perim=539 $ the tracking set's 22 wells with their taps
.ends vco_wells
