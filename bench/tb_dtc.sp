* coot-pointer DTC testbench

* The including deck sets the seed option, includes the corner header and the netlist, and gives
* gain (the gain code) and tstop. The first reference edge runs at code 0 and the second at full code.
.param mc=1
* At ff the floating pointer nodes leave no operating point without a shunt. 100 Mohm draws under
* 10 nA a node. The including deck adds KLU where the operating point allows it.
.option method=trap chgtol=1e-16 trtol=3 rshunt=1e8

* supply and bias, with the other two bias outputs loaded like their blocks
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NNlcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NNlvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* reference through 200 ohm and a kit inverter
* 3.1 ns high lets the rising edge pass tap16 at the longest code, and 1.6 ns low lets the falling
* edge reach tap16, the flops load the next code and the fine stage settle.
.param t0=0.5n high=3.1n low=1.6n edge=25p
Vref refs 0 pulse({vdd} 0 {t0-edge} {edge} {edge} {high-edge} {high+low})
Rref refs refi 200
NPref ref refi vdd vdd pmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}
NNref ref refi 0 0 nmos_lvt nfin=20 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(20)}

* reset
Vrst rstb 0 pwl(0 0 0.02n {vdd})

* codes, each set 50 ps after the edge before its own
* 0, 511, then 32 * (k mod 16) + k for k = 1 to 30: every fine code once and every tap twice
Vcode0 code0 0 pwl(0 0 0.55n 0 0.57n {vdd} 9.95n {vdd} 9.97n 0 14.65n 0
+ 14.67n {vdd} 19.35n {vdd} 19.37n 0 24.05n 0 24.07n {vdd} 28.75n {vdd}
+ 28.77n 0 33.45n 0 33.47n {vdd} 38.15n {vdd} 38.17n 0 42.85n 0 42.87n {vdd}
+ 47.55n {vdd} 47.57n 0 52.25n 0 52.27n {vdd} 56.95n {vdd} 56.97n 0 61.65n 0
+ 61.67n {vdd} 66.35n {vdd} 66.37n 0 71.05n 0 71.07n {vdd} 75.75n {vdd}
+ 75.77n 0 80.45n 0 80.47n {vdd} 85.15n {vdd} 85.17n 0 89.85n 0 89.87n {vdd}
+ 94.55n {vdd} 94.57n 0 99.25n 0 99.27n {vdd} 103.95n {vdd} 103.97n 0
+ 108.65n 0 108.67n {vdd} 113.35n {vdd} 113.37n 0 118.05n 0 118.07n {vdd}
+ 122.75n {vdd} 122.77n 0 127.45n 0 127.47n {vdd} 132.15n {vdd} 132.17n 0
+ 136.85n 0 136.87n {vdd} 141.55n {vdd} 141.57n 0)
Vcode1 code1 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 9.95n 0
+ 9.97n {vdd} 19.35n {vdd} 19.37n 0 28.75n 0 28.77n {vdd} 38.15n {vdd}
+ 38.17n 0 47.55n 0 47.57n {vdd} 56.95n {vdd} 56.97n 0 66.35n 0 66.37n {vdd}
+ 75.75n {vdd} 75.77n 0 85.15n 0 85.17n {vdd} 94.55n {vdd} 94.57n 0 103.95n 0
+ 103.97n {vdd} 113.35n {vdd} 113.37n 0 122.75n 0 122.77n {vdd} 132.15n {vdd}
+ 132.17n 0 141.55n 0 141.57n {vdd})
Vcode2 code2 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 19.35n 0
+ 19.37n {vdd} 38.15n {vdd} 38.17n 0 56.95n 0 56.97n {vdd} 75.75n {vdd}
+ 75.77n 0 94.55n 0 94.57n {vdd} 113.35n {vdd} 113.37n 0 132.15n 0
+ 132.17n {vdd})
Vcode3 code3 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 38.15n 0
+ 38.17n {vdd} 75.75n {vdd} 75.77n 0 113.35n 0 113.37n {vdd})
Vcode4 code4 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 75.75n 0
+ 75.77n {vdd})
Vcode5 code5 0 pwl(0 0 0.55n 0 0.57n {vdd} 9.95n {vdd} 9.97n 0 14.65n 0
+ 14.67n {vdd} 19.35n {vdd} 19.37n 0 24.05n 0 24.07n {vdd} 28.75n {vdd}
+ 28.77n 0 33.45n 0 33.47n {vdd} 38.15n {vdd} 38.17n 0 42.85n 0 42.87n {vdd}
+ 47.55n {vdd} 47.57n 0 52.25n 0 52.27n {vdd} 56.95n {vdd} 56.97n 0 61.65n 0
+ 61.67n {vdd} 66.35n {vdd} 66.37n 0 71.05n 0 71.07n {vdd} 75.75n {vdd}
+ 75.77n 0 80.45n 0 80.47n {vdd} 85.15n {vdd} 85.17n 0 89.85n 0 89.87n {vdd}
+ 94.55n {vdd} 94.57n 0 99.25n 0 99.27n {vdd} 103.95n {vdd} 103.97n 0
+ 108.65n 0 108.67n {vdd} 113.35n {vdd} 113.37n 0 118.05n 0 118.07n {vdd}
+ 122.75n {vdd} 122.77n 0 127.45n 0 127.47n {vdd} 132.15n {vdd} 132.17n 0
+ 136.85n 0 136.87n {vdd} 141.55n {vdd} 141.57n 0)
Vcode6 code6 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 9.95n 0
+ 9.97n {vdd} 19.35n {vdd} 19.37n 0 28.75n 0 28.77n {vdd} 38.15n {vdd}
+ 38.17n 0 47.55n 0 47.57n {vdd} 56.95n {vdd} 56.97n 0 66.35n 0 66.37n {vdd}
+ 75.75n {vdd} 75.77n 0 85.15n 0 85.17n {vdd} 94.55n {vdd} 94.57n 0 103.95n 0
+ 103.97n {vdd} 113.35n {vdd} 113.37n 0 122.75n 0 122.77n {vdd} 132.15n {vdd}
+ 132.17n 0 141.55n 0 141.57n {vdd})
Vcode7 code7 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 19.35n 0
+ 19.37n {vdd} 38.15n {vdd} 38.17n 0 56.95n 0 56.97n {vdd} 75.75n {vdd}
+ 75.77n 0 94.55n 0 94.57n {vdd} 113.35n {vdd} 113.37n 0 132.15n 0
+ 132.17n {vdd})
Vcode8 code8 0 pwl(0 0 0.55n 0 0.57n {vdd} 5.25n {vdd} 5.27n 0 38.15n 0
+ 38.17n {vdd} 75.75n {vdd} 75.77n 0 113.35n 0 113.37n {vdd})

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

.tran 20p {tstop} 0 6p
