coot-pointer supply power at 737.28 MHz, every block on transistors

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* lock conditions
.param band=22 gain=150 icp=10 trim=16 vctrl=0.3107

* timing: reset release, PFD release, first falling reference edge, code and modulus changes
* The reference starts high and stays so until tfall, where the DTC latches the first code, so a
* short run up to the first divider edge is the exact start of the long one.
.param tref=38.4615n edge=25p
.param trel=3n tpfd=20n tfall=1
.param code_first=511 code_next=511 tcode=50n
.param modulus_first=28 modulus_next=28 tmodulus=52n
.param tstep=27p tstop=77.5n

* The kit's charges are far below the default chgtol, so the step would grow through each edge
* until Newton fails. rshunt gives the dividers' dynamic nodes an operating point.
.option method=trap chgtol=1e-17 trtol=3 rshunt=1e10
.option klu

* bench drivers and logic-input loads
.include drive.sp

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vdtc vdd vdd_dtc 0
Vpfd vdd vdd_pfd 0
Vcp vdd vdd_cp 0
Vvco vdd vdd_vco 0
Vmmd vdd vdd_mmd 0
Vpostdiv vdd vdd_postdiv 0
Voutbuf vdd vdd_outbuf 0

* static controls
Ven en 0 {vdd}
Vpreset preset 0 0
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
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0

* resets, the PFD released before the first counted reference edge
Vrst rstb 0 pwl(0 0 {trel} 0 {trel+edge} {vdd})
Vprst pfd_rstb 0 pwl(0 0 {tpfd} 0 {tpfd+edge} {vdd})

* reference, inverted at the source because the driver inverts
Vref ref_s 0 pulse(0 {vdd} {tfall-edge/2} {edge} {edge} {tref/2-edge} {tref})
Xref vdd 0 ref_s ref behav_drive

* DTC code and divider modulus, as the accumulator sets them, through drivers
Vcode8 code8_s 0 pwl(0 {vdd*(1-floor(code_first/256)+2*floor(code_first/512))} {tcode} {vdd*(1-floor(code_first/256)+2*floor(code_first/512))} {tcode+edge} {vdd*(1-floor(code_next/256)+2*floor(code_next/512))})
Xcode8 vdd 0 code8_s code8 behav_drive
Vcode7 code7_s 0 pwl(0 {vdd*(1-floor(code_first/128)+2*floor(code_first/256))} {tcode} {vdd*(1-floor(code_first/128)+2*floor(code_first/256))} {tcode+edge} {vdd*(1-floor(code_next/128)+2*floor(code_next/256))})
Xcode7 vdd 0 code7_s code7 behav_drive
Vcode6 code6_s 0 pwl(0 {vdd*(1-floor(code_first/64)+2*floor(code_first/128))} {tcode} {vdd*(1-floor(code_first/64)+2*floor(code_first/128))} {tcode+edge} {vdd*(1-floor(code_next/64)+2*floor(code_next/128))})
Xcode6 vdd 0 code6_s code6 behav_drive
Vcode5 code5_s 0 pwl(0 {vdd*(1-floor(code_first/32)+2*floor(code_first/64))} {tcode} {vdd*(1-floor(code_first/32)+2*floor(code_first/64))} {tcode+edge} {vdd*(1-floor(code_next/32)+2*floor(code_next/64))})
Xcode5 vdd 0 code5_s code5 behav_drive
Vcode4 code4_s 0 pwl(0 {vdd*(1-floor(code_first/16)+2*floor(code_first/32))} {tcode} {vdd*(1-floor(code_first/16)+2*floor(code_first/32))} {tcode+edge} {vdd*(1-floor(code_next/16)+2*floor(code_next/32))})
Xcode4 vdd 0 code4_s code4 behav_drive
Vcode3 code3_s 0 pwl(0 {vdd*(1-floor(code_first/8)+2*floor(code_first/16))} {tcode} {vdd*(1-floor(code_first/8)+2*floor(code_first/16))} {tcode+edge} {vdd*(1-floor(code_next/8)+2*floor(code_next/16))})
Xcode3 vdd 0 code3_s code3 behav_drive
Vcode2 code2_s 0 pwl(0 {vdd*(1-floor(code_first/4)+2*floor(code_first/8))} {tcode} {vdd*(1-floor(code_first/4)+2*floor(code_first/8))} {tcode+edge} {vdd*(1-floor(code_next/4)+2*floor(code_next/8))})
Xcode2 vdd 0 code2_s code2 behav_drive
Vcode1 code1_s 0 pwl(0 {vdd*(1-floor(code_first/2)+2*floor(code_first/4))} {tcode} {vdd*(1-floor(code_first/2)+2*floor(code_first/4))} {tcode+edge} {vdd*(1-floor(code_next/2)+2*floor(code_next/4))})
Xcode1 vdd 0 code1_s code1 behav_drive
Vcode0 code0_s 0 pwl(0 {vdd*(1-floor(code_first/1)+2*floor(code_first/2))} {tcode} {vdd*(1-floor(code_first/1)+2*floor(code_first/2))} {tcode+edge} {vdd*(1-floor(code_next/1)+2*floor(code_next/2))})
Xcode0 vdd 0 code0_s code0 behav_drive
Vp4 p4_s 0 pwl(0 {vdd*(1-floor(modulus_first/16)+2*floor(modulus_first/32))} {tmodulus} {vdd*(1-floor(modulus_first/16)+2*floor(modulus_first/32))} {tmodulus+edge} {vdd*(1-floor(modulus_next/16)+2*floor(modulus_next/32))})
Xp4 vdd 0 p4_s p4 behav_drive
Vp3 p3_s 0 pwl(0 {vdd*(1-floor(modulus_first/8)+2*floor(modulus_first/16))} {tmodulus} {vdd*(1-floor(modulus_first/8)+2*floor(modulus_first/16))} {tmodulus+edge} {vdd*(1-floor(modulus_next/8)+2*floor(modulus_next/16))})
Xp3 vdd 0 p3_s p3 behav_drive
Vp2 p2_s 0 pwl(0 {vdd*(1-floor(modulus_first/4)+2*floor(modulus_first/8))} {tmodulus} {vdd*(1-floor(modulus_first/4)+2*floor(modulus_first/8))} {tmodulus+edge} {vdd*(1-floor(modulus_next/4)+2*floor(modulus_next/8))})
Xp2 vdd 0 p2_s p2 behav_drive
Vp1 p1_s 0 pwl(0 {vdd*(1-floor(modulus_first/2)+2*floor(modulus_first/4))} {tmodulus} {vdd*(1-floor(modulus_first/2)+2*floor(modulus_first/4))} {tmodulus+edge} {vdd*(1-floor(modulus_next/2)+2*floor(modulus_next/4))})
Xp1 vdd 0 p1_s p1 behav_drive
Vp0 p0_s 0 pwl(0 {vdd*(1-floor(modulus_first/1)+2*floor(modulus_first/2))} {tmodulus} {vdd*(1-floor(modulus_first/1)+2*floor(modulus_first/2))} {tmodulus+edge} {vdd*(1-floor(modulus_next/1)+2*floor(modulus_next/2))})
Xp0 vdd 0 p0_s p0 behav_drive

* the IP, wired as coot_top with a supply of its own for each block
Xbias vdd_bias 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
Xdtc vdd_dtc 0 ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn_dtc rstb refd tap16 dtc
Xpfd vdd_pfd 0 refd div pfd_rstb up upb dn dnb lead wide pfd
Xcp vdd_cp 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0
+ ibn_cp preset vpre vctrl cp
Xlf vctrl 0 lf
* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
Xmmd vdd_mmd 0 outp p4 p3 p2 p1 p0 rstb div mmd
Xpostdiv vdd_postdiv 0 outn sel2 sel1 sel0 rstb postdiv_out postdiv
Xoutbuf vdd_outbuf 0 postdiv_out en clk_out outbuf

* converter clock pin
Cpin clk_out 0 250f

* logic inputs that read lead, wide, ok, tap16 and div
Xlead vdd 0 lead behav_load
Xwide vdd 0 wide behav_load
Xok vdd 0 ok behav_load
Xtap16 vdd 0 tap16 behav_load
Xdiv vdd 0 div behav_load

* wire loads on the nets between blocks
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_refd refd 0 {cwire}
Cw_div div 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_lead lead 0 {cwire}
Cw_wide wide 0 {cwire}
Cw_tap16 tap16 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_postdiv_out postdiv_out 0 {cwire}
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

* kicked ring and the filter at the lock voltage
Ikick xvco.p1 xvco.n1 pwl(0 0 10p 20m 60p 20m 70p 0)
.ic v(vctrl)={vctrl} v(xlf.nz)={vctrl}

.tran {tstep} {tstop} 0 {tstep}

.control
save v(outp) v(div) v(refd) v(ref) v(clk_out) v(vctrl) i(Vdd) i(Vbias) i(Vdtc) i(Vpfd) i(Vcp) i(Vvco) i(Vmmd) i(Vpostdiv) i(Voutbuf)
run
wrdata power.txt v(outp) v(div) v(refd) v(clk_out) v(vctrl) i(Vbias) i(Vdtc) i(Vpfd) i(Vcp) i(Vvco) i(Vmmd) i(Vpostdiv) i(Voutbuf)
rusage time
.endc
.end
