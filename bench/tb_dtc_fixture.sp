* coot-pointer DTC testbench fixture: supply, bias, reference driver, gain bits and the PFD load
* The including deck sets t0, high, low and edge, and drives code8..code0.

* supply and bias, with the other two bias outputs loaded like their blocks
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NNlcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNlvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* reference through 200 ohm and a kit inverter
Vref refs 0 pulse({vdd} 0 {t0-edge} {edge} {edge} {high-edge} {high+low})
Rref refs refi 200
NPref ref refi vdd vdd pmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NNref ref refi 0 0 nmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}

* reset
Vrst rstb 0 pwl(0 0 0.02n {vdd})

* gain code, one bit a source
Vgain0 gain0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain4 gain4 0 {vdd*(floor(gain/16)-2*floor(gain/32))}
Vgain5 gain5 0 {vdd*(floor(gain/32)-2*floor(gain/64))}
Vgain6 gain6 0 {vdd*(floor(gain/64)-2*floor(gain/128))}
Vgain7 gain7 0 {vdd*(floor(gain/128)-2*floor(gain/256))}

* DTC loaded by the PFD's input stage
Xdtc vdd 0 ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn_dtc rstb out tap16 dtc
Xpfd1 out pfd1 vdd 0 pfd_inv
Xpfd2 pfd1 pfd2 vdd 0 pfd_inv4

* wire loads on ports
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_refi refi 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_out out 0 {cwire}
Cw_tap16 tap16 0 {cwire}
Cw_pfd1 pfd1 0 {cwire}
Cw_pfd2 pfd2 0 {cwire}
Cw_code0 code0 0 {cwire}
Cw_code1 code1 0 {cwire}
Cw_code2 code2 0 {cwire}
Cw_code3 code3 0 {cwire}
Cw_code4 code4 0 {cwire}
Cw_code5 code5 0 {cwire}
Cw_code6 code6 0 {cwire}
Cw_code7 code7 0 {cwire}
Cw_code8 code8 0 {cwire}
Cw_gain0 gain0 0 {cwire}
Cw_gain1 gain1 0 {cwire}
Cw_gain2 gain2 0 {cwire}
Cw_gain3 gain3 0 {cwire}
Cw_gain4 gain4 0 {cwire}
Cw_gain5 gain5 0 {cwire}
Cw_gain6 gain6 0 {cwire}
Cw_gain7 gain7 0 {cwire}

