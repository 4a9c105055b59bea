* coot-pointer DTC span testbench: code 0, then full code, at one gain code

* The including deck sets the seed option, includes the corner header and the netlist, and gives
* gain and tstop. The span is the delay of the second edge (code 511) less that of the first (code 0).
.param mc=1
* the shunt and step control of the DTC testbench
.option method=trap chgtol=1e-16 trtol=3 rshunt=1e8

* reference
* 8 ns high lets the rising edge pass tap16 at full code of the slowest gain code, and 2.5 ns low lets
* the falling edge reach tap16 and the flops load full code.
.param t0=0.5n high=8n low=2.5n edge=25p
.include tb_dtc_fixture.sp

* codes: 0 for the first edge, then 511
Vcode8 code8 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode7 code7 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode6 code6 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode5 code5 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode4 code4 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode3 code3 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode2 code2 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode1 code1 0 pwl(0 0 0.55n 0 0.57n {vdd})
Vcode0 code0 0 pwl(0 0 0.55n 0 0.57n {vdd})

.tran 20p {tstop} 0 6p
