* behavioural oscillator and feedback divider, fitted per corner from the tuning and divider benches
.subckt vco_div_behavioural vctrl b0 b1 b2 b3 fb vss f_vmid=5.0e9 kvco=200e6 vmid=0.85 band_step=47e6 code_ref=7 ratio=32 init_phase=0 vhigh=1.8
* feedback frequency in GHz, kept near 0.16 V so the node does not upset the time step
bctl ctl vss v = (f_vmid + kvco*(v(vctrl)-vmid) - band_step*(8*(v(b3)>0.9) + 4*(v(b2)>0.9) + 2*(v(b1)>0.9) + (v(b0)>0.9) - code_ref)) / ratio / 1e9
afb ctl fbdigital fbosc
.model fbosc d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase={init_phase} rise_delay=1e-12 fall_delay=1e-12)
abridge [fbdigital] [fbraw] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vhigh} t_rise=40p t_fall=40p)
rfb fbraw fb 1k
cfb fb vss 5f
.ends vco_div_behavioural
