* coot-pointer ten reference cycles from lock

* corner and cells, with the reference path and filter of coot_top_core
.include header.spice
.param mc=0
.include cells.spice
.include coot_top.sp
* The kit's device charges are far below the default chgtol, so the step would grow through each
* edge until Newton fails. rshunt gives the divider's dynamic nodes an operating point.
.option method=trap chgtol=1e-17 trtol=3 rshunt=1e10 klu

* lock point: VCO band, filter voltage, DTC gain, pump and trim codes
.param band=21 vctrl=0.327770 gain=150 icp=5 trim=16

* supply
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.include tb_cycles_parts.sp

* static codes, one bit a source
Vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vgain7 gain7 0 {vdd*(floor(gain/128)-2*floor(gain/256))}
Vgain6 gain6 0 {vdd*(floor(gain/64)-2*floor(gain/128))}
Vgain5 gain5 0 {vdd*(floor(gain/32)-2*floor(gain/64))}
Vgain4 gain4 0 {vdd*(floor(gain/16)-2*floor(gain/32))}
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}
Vicp4 icp4 0 {vdd*(floor(icp/16)-2*floor(icp/32))}
Vicp3 icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
Vicp2 icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
Vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
Vicp0 icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
Vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vpreset preset 0 0

* resets: the dividers leave reset at 15 ns, the PFD three VCO periods later, at the pause
Vrst rstb 0 pwl(0 0 1.5e-08 0 1.5025e-08 {vdd})
Vprst prstb 0 pwl(0 0 1.9069e-08 0 1.9094e-08 {vdd})

* reference, held high until the run places it at the pause
Vref src 0 pulse(0 {vdd} 4.22615e-07 2.5e-11 2.5e-11 1.92058e-08 3.84615385e-08)
Xref vdd 0 src ref cycles_drive

* the IP as coot_top wires it, the post-divider's input stages standing for the output path
Xcore vdd 0 en ref rstb prstb preset gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ div ibn_vco vctrl ok lead wide tap16 coot_top_core
* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
Xmmd vdd 0 outp p4 p3 p2 p1 p0 rstb div mmd

* post-divider input stages and the inverters behind them
* The post-divider and buffer are left out, because their 160 devices would switch at the VCO rate
* in every time step.
Xpd_in1 vdd 0 outn pd_inb postdiv_inv2
Xpd_in2 vdd 0 pd_inb pd_ck postdiv_inv2
NPpd_ck pd_ck_y pd_ck vdd vdd pmos_lvt nfin=6 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(6)}
NNpd_ck pd_ck_y pd_ck 0 0 nmos_lvt nfin=5 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(5)}
Cw_pd_ck_y pd_ck_y 0 {cwire}
Cw_pd_inb pd_inb 0 {cwire}
Cw_pd_ck pd_ck 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* a charge kick that starts the ring
Ikick xvco.p1 xvco.n1 pwl(0 0 10p 20m 60p 20m 70p 0)

* accumulator, coot_accum in Icarus behind d_cosim, clocked by the transistor divider
arst [rstb] [rstb_d] cycles_in
adiv [div] [div_d] cycles_in
alogic [rstb_d div_d] [p4_d p3_d p2_d p1_d p0_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] cycles_logic
aout [p4_d p3_d p2_d p1_d p0_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [p4_s p3_s p2_s p1_s p0_s c8_s c7_s c6_s c5_s c4_s c3_s c2_s c1_s c0_s] cycles_out
Xp4 vdd 0 p4_s p4 cycles_drive
Xp3 vdd 0 p3_s p3 cycles_drive
Xp2 vdd 0 p2_s p2 cycles_drive
Xp1 vdd 0 p1_s p1 cycles_drive
Xp0 vdd 0 p0_s p0 cycles_drive
Xc8 vdd 0 c8_s code8 cycles_drive
Xc7 vdd 0 c7_s code7 cycles_drive
Xc6 vdd 0 c6_s code6 cycles_drive
Xc5 vdd 0 c5_s code5 cycles_drive
Xc4 vdd 0 c4_s code4 cycles_drive
Xc3 vdd 0 c3_s code3 cycles_drive
Xc2 vdd 0 c2_s code2 cycles_drive
Xc1 vdd 0 c1_s code1 cycles_drive
Xc0 vdd 0 c0_s code0 cycles_drive
.model cycles_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model cycles_logic d_cosim simulation="ivlng" sim_args=["cycles_logic"] delay=1e-12
* inverted levels, because the drivers invert
.model cycles_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=2.5e-11 t_fall=2.5e-11

* loads
Xok vdd 0 ok cycles_load
Xlead vdd 0 lead cycles_load
Xwide vdd 0 wide cycles_load
Xtap vdd 0 tap16 cycles_load
Cw_ref ref 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_prstb prstb 0 {cwire}
Cw_div div 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_lead lead 0 {cwire}
Cw_wide wide 0 {cwire}
Cw_tap16 tap16 0 {cwire}
Cw_code8 code8 0 {cwire}
Cw_code7 code7 0 {cwire}
Cw_code6 code6 0 {cwire}
Cw_code5 code5 0 {cwire}
Cw_code4 code4 0 {cwire}
Cw_code3 code3 0 {cwire}
Cw_code2 code2 0 {cwire}
Cw_code1 code1 0 {cwire}
Cw_code0 code0 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p0 p0 0 {cwire}

.ic v(vctrl)={vctrl} v(xcore.xlf.nz)={vctrl}

.control
save v(outp) v(div) v(xcore.refd) v(vctrl) v(p0)
set xtrtol=3
* The bench adds the run here: a pause after the first divider edge, the placement of the reference
* from that edge and the VCO period measured up to it, and the rest of the run.
rusage all
option numdgt=15
wrdata cycles.txt v(outp) v(div) v(xcore.refd) v(vctrl) v(p0)
.endc
.end
