* coot-pointer DTC delay at one gain, from code 0 to code 511

* corner and cells
.include header.spice
.param mc=0
.include cells.spice
* The kit's device charges are far below the default chgtol, so the step would grow through each
* edge until Newton fails.
.option method=trap chgtol=1e-17 trtol=3 rshunt=1e10 klu

* gain code, largest time step and end of the run
.param gain=150 tstep=2.713e-11 tstop=20.5125n

* supply
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.include tb_cycles_parts.sp

* bias, its pump and VCO outputs into diodes
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NMibn_cp ibn_cp ibn_cp 0 0 nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NMibn_vco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* gain code, one bit a source
Vgain7 gain7 0 {vdd*(floor(gain/128)-2*floor(gain/256))}
Vgain6 gain6 0 {vdd*(floor(gain/64)-2*floor(gain/128))}
Vgain5 gain5 0 {vdd*(floor(gain/32)-2*floor(gain/64))}
Vgain4 gain4 0 {vdd*(floor(gain/16)-2*floor(gain/32))}
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}

* code 0 for the first counted edge and 511 for the second, set through drivers 1 ns before the
* falling reference edge that latches it (levels inverted, because the drivers invert)
Vc8 c8_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc8 vdd 0 c8_s code8 cycles_drive
Vc7 c7_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc7 vdd 0 c7_s code7 cycles_drive
Vc6 c6_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc6 vdd 0 c6_s code6 cycles_drive
Vc5 c5_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc5 vdd 0 c5_s code5 cycles_drive
Vc4 c4_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc4 vdd 0 c4_s code4 cycles_drive
Vc3 c3_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc3 vdd 0 c3_s code3 cycles_drive
Vc2 c2_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc2 vdd 0 c2_s code2 cycles_drive
Vc1 c1_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc1 vdd 0 c1_s code1 cycles_drive
Vc0 c0_s 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.2025e-08 0)
Xc0 vdd 0 c0_s code0 cycles_drive

* reset, and the reference rising every 8 ns from 1 ns through the bench driver
Vrst rstb 0 pwl(0 0 0.5n 0 0.525n {vdd})
Vref src 0 pulse({vdd} 0 1e-09 2.5e-11 2.5e-11 3.975e-09 8e-09)
Xref vdd 0 src ref cycles_drive

* DTC, loaded by the PFD
Xdtc vdd 0 ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn_dtc rstb refd tap16 dtc
Vdiv div 0 0
Vprst prstb 0 0
Xpfd vdd 0 refd div prstb up upb dn dnb lead wide pfd

* loads
Xtap vdd 0 tap16 cycles_load
Xok vdd 0 ok cycles_load
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_refd refd 0 {cwire}
Cw_tap16 tap16 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_lead lead 0 {cwire}
Cw_wide wide 0 {cwire}
Cw_code8 code8 0 {cwire}
Cw_code7 code7 0 {cwire}
Cw_code6 code6 0 {cwire}
Cw_code5 code5 0 {cwire}
Cw_code4 code4 0 {cwire}
Cw_code3 code3 0 {cwire}
Cw_code2 code2 0 {cwire}
Cw_code1 code1 0 {cwire}
Cw_code0 code0 0 {cwire}

.tran 1p {tstop} 0 {tstep}

.control
save v(refd)
run
rusage all
option numdgt=15
wrdata dtc.txt v(refd)
.endc
.end
