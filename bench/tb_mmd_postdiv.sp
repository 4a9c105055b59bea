* coot-pointer post-divider select sweep

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
* A source that feeds only gates carries nothing but gate current, which chatters by more than
* the default 1 pA between iterations, and ngspice then stops on that branch.
.option abstol=1e-10

* time step and end of the run
.param tstep=2p tstop=137.5n

* The supply ramps up from zero and the transient starts from zero (uic), because at ff (-40 C)
* ngspice finds no operating point for these decks.
Vdd vdd 0 pwl(0 0 0.5n {vdd})

* Select steps through ratios 1, 2, 4, 8 and 16, each window opening at a reset release: the
* windows start at 3, 11, 22.75, 42 and 76.25 ns. Reset is asserted 2 ns ahead of each window and
* the select changes 1 ns ahead of it.
Vrst rstb 0 pwl(0 0 3e-09 0 3.025e-09 {vdd} 9e-09 {vdd} 9.025e-09 0 1.0975e-08 0 1.1e-08 {vdd}
+ 2.075e-08 {vdd} 2.0775e-08 0 2.2725e-08 0 2.275e-08 {vdd} 4e-08 {vdd} 4.0025e-08 0 4.1975e-08 0
+ 4.2e-08 {vdd} 7.425e-08 {vdd} 7.4275e-08 0 7.6225e-08 0 7.625e-08 {vdd})
Cw_rstb rstb 0 {cwire}

* 800 MHz clock with real edges behind 200 ohm into a kit inverter, as the VCO output
Vvco vco_src 0 pulse(0 {vdd} 2e-10 2.5e-11 2.5e-11 6e-10 1.25e-09)
Rvco vco_src vco_g 200
Cw_vco_g vco_g 0 {cwire}
NPvco vco vco_g vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NMvco vco vco_g 0 0 nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cw_vco vco 0 {cwire}

* select
Vsel2 sel2 0 pwl(0 0 7.525e-08 0 7.5275e-08 {vdd})
Cw_sel2 sel2 0 {cwire}
Vsel1 sel1 0 pwl(0 0 2.175e-08 0 2.1775e-08 {vdd} 7.525e-08 {vdd} 7.5275e-08 0)
Cw_sel1 sel1 0 {cwire}
Vsel0 sel0 0 pwl(0 0 1e-08 0 1.0025e-08 {vdd} 2.175e-08 {vdd} 2.1775e-08 0 4.1e-08 0 4.1025e-08 {vdd}
+ 7.525e-08 {vdd} 7.5275e-08 0)
Cw_sel0 sel0 0 {cwire}

* post-divider, loaded by a kit inverter
Xpd vdd 0 vco sel2 sel1 sel0 rstb pd_out postdiv
NPlo pd_b pd_out vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NMlo pd_b pd_out 0 0 nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Cw_pd_out pd_out 0 {cwire}
Cw_pd_b pd_b 0 {cwire}

.tran {tstep} {tstop} uic

.control
save v(vco) v(pd_out)
run
rusage time
wrdata postdiv.dat v(vco) v(pd_out)
.endc
.end
