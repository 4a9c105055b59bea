* coot-pointer DTC testbench

* The including deck sets the seed option, includes the corner header and the netlist, and gives
* gain (the gain code) and tstop. The first reference edge runs at code 0 and the second at full code.
.param mc=1
* At ff the floating pointer nodes leave no operating point without a shunt. 100 Mohm draws under
* 10 nA a node. The including deck adds KLU where the operating point allows it.
.option method=trap chgtol=1e-16 trtol=3 rshunt=1e8

* reference through 200 ohm and a kit inverter
* 3.1 ns high lets the rising edge pass tap16 at the longest code, and 1.6 ns low lets the falling
* edge reach tap16, the flops load the next code and the fine stage settle.
.param t0=0.5n high=3.1n low=1.6n edge=25p
.include tb_dtc_fixture.sp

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

.tran 20p {tstop} 0 6p
