* behavioural detector and pump, for first loop closure only
.subckt pfd_cp_behavioural ref fb en out vdd vss icp=150e-6 reset_delay=300p
abridge [ref fb en] [dref dfb den] tobits
.model tobits adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
ahigh high_out onebit
.model onebit d_pullup(load=0)
alow low_out zerobit
.model zerobit d_pulldown(load=0)
aup high_out dref low_out rst dup dupb flop
adn high_out dfb low_out rst ddn ddnb flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
aboth [dup ddn] both and2
.model and2 d_and(rise_delay={reset_delay} fall_delay=20p)
aclear [both dennot] rst or2
.model or2 d_or(rise_delay=10p fall_delay=10p)
aen den dennot inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
aout [dup ddn] [up dn] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bpump vss out i = {icp}*(v(up) - v(dn))
.ends pfd_cp_behavioural
