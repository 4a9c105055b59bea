* Oscillator and divider stand-in: d_osc on vctrl counted by loop_logic in d_cosim, which also runs
* coot_accum. The deck defines the models behav_osc_table, behav_logic and behav_div_delay.
.subckt behav_oscdiv vdd vss vctrl rstb div code8 code7 code6 code5 code4 code3 code2 code1 code0
aosc vctrl vco_d behav_osc_table
* The bridge puts an analog breakpoint on every VCO edge. Without it the analog step can pass an
* edge, d_cosim must then cut the step back after the fact, and a rejected step after that cut
* leaves Icarus ahead of ngspice.
avco [vco_d] [vco] behav_oscdiv_out
Rvco vco vss 1meg
arst [rstb] [rstb_d] behav_oscdiv_in
alogic [rstb_d vco_d] [div_d c8 c7 c6 c5 c4 c3 c2 c1 c0] behav_logic
* With its own delay over 1 ps d_cosim stopped the time step, so a d_buffer adds the divider delay
adelay div_d div_e behav_div_delay
* The drivers invert, so the outputs are inverted here. A dac_bridge with its levels swapped
* instead stopped the time step at the first falling divider edge behind kit drivers.
ainv_div_e div_e div_n behav_oscdiv_not
ainv_c8 c8 n8 behav_oscdiv_not
ainv_c7 c7 n7 behav_oscdiv_not
ainv_c6 c6 n6 behav_oscdiv_not
ainv_c5 c5 n5 behav_oscdiv_not
ainv_c4 c4 n4 behav_oscdiv_not
ainv_c3 c3 n3 behav_oscdiv_not
ainv_c2 c2 n2 behav_oscdiv_not
ainv_c1 c1 n1 behav_oscdiv_not
ainv_c0 c0 n0 behav_oscdiv_not
aout [div_n n8 n7 n6 n5 n4 n3 n2 n1 n0] [div_s s8 s7 s6 s5 s4 s3 s2 s1 s0] behav_oscdiv_out
Xdiv vdd vss div_s div behav_drive
X8 vdd vss s8 code8 behav_drive
X7 vdd vss s7 code7 behav_drive
X6 vdd vss s6 code6 behav_drive
X5 vdd vss s5 code5 behav_drive
X4 vdd vss s4 code4 behav_drive
X3 vdd vss s3 code3 behav_drive
X2 vdd vss s2 code2 behav_drive
X1 vdd vss s1 code1 behav_drive
X0 vdd vss s0 code0 behav_drive
.model behav_oscdiv_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model behav_oscdiv_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=25e-12 t_fall=25e-12
.model behav_oscdiv_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.ends behav_oscdiv
