* coot-pointer divider chain at 737.28 MHz

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
* A source that feeds only gates carries nothing but gate current, which chatters by more than
* the default 1 pA between iterations, and ngspice then stops on that branch.
.option abstol=1e-10

* time step and end of the run
.param tstep=2p tstop=164.404n

* Supplies, one a block, and static inputs ramp up from zero and the transient starts from zero
* (uic), because at ff (-40 C) ngspice finds no operating point for these decks.
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vdd_mmd vdd_mmd 0 pwl(0 0 0.5n {vdd})
Vdd_pd vdd_pd 0 pwl(0 0 0.5n {vdd})
Vdd_ob vdd_ob 0 pwl(0 0 0.5n {vdd})

* reset, released at 3 ns, and the buffer enabled 20 periods later
Vrst rstb 0 pwl(0 0 3e-09 0 3.03e-09 {vdd})
Ven en 0 pwl(0 0 3.013e-08 0 3.016e-08 {vdd})
Cw_rstb rstb 0 {cwire}
Cw_en en 0 {cwire}

* 737.28 MHz clock with real edges behind 200 ohm into a kit inverter, as the VCO output
Vvco vco_src 0 pulse(0 {vdd} 2e-10 2.5e-11 2.5e-11 6.53168e-10 1.35634e-09)
Rvco vco_src vco_g 200
Cw_vco_g vco_g 0 {cwire}
NPvco vco vco_g vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NMvco vco vco_g 0 0 nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cw_vco vco 0 {cwire}

* divider, loaded by the PFD input and the logic clock
Xmmd vdd_mmd 0 vco p4 p3 p2 p1 p0 rstb out mmd
NPlo out_b out vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NMlo out_b out 0 0 nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cw_out_b out_b 0 {cwire}
Cw_out out 0 {cwire}
Cl_out out 0 1f

* modulus: p4 a static 1, p3 to p0 from a state machine clocked by out, as the accumulator
* The state file holds one state a cycle, with the bits inverted for the kit inverters behind them.
Vp4 p4 0 pwl(0 0 0.5n {vdd})
Aout [out] [out_d] mmd_adc
.model mmd_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Aone one mmd_one
.model mmd_one d_pullup(load=1f)
Azero zero mmd_zero
.model mmd_zero d_pulldown(load=1f)
Aseq [one] out_d zero [pd3 pd2 pd1 pd0] mmd_seq
.model mmd_seq d_state(clk_delay=3e-10 reset_delay=1p state_file="pair.in" reset_state=0)
.model mmd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p)

* each modulus bit through 200 ohm into a kit inverter
Adac3 [pd3] [pa3] mmd_dac
Rp3 pa3 pg3 200
Cw_pg3 pg3 0 {cwire}
NPp3 p3 pg3 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NMp3 p3 pg3 0 0 nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Adac2 [pd2] [pa2] mmd_dac
Rp2 pa2 pg2 200
Cw_pg2 pg2 0 {cwire}
NPp2 p2 pg2 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NMp2 p2 pg2 0 0 nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Adac1 [pd1] [pa1] mmd_dac
Rp1 pa1 pg1 200
Cw_pg1 pg1 0 {cwire}
NPp1 p1 pg1 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NMp1 p1 pg1 0 0 nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Adac0 [pd0] [pa0] mmd_dac
Rp0 pa0 pg0 200
Cw_pg0 pg0 0 {cwire}
NPp0 p0 pg0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
NMp0 p0 pg0 0 0 nmos_lvt nfin=2 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(2)}
Cw_p4 p4 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p0 p0 0 {cwire}

* post-divider by 1 and the buffer into the converter's clock pin
Xpd vdd_pd 0 vco 0 0 0 rstb pd_out postdiv
Cw_pd_out pd_out 0 {cwire}
Xob vdd_ob 0 pd_out en pin outbuf
Cpin pin 0 250f

.tran {tstep} {tstop} uic

.control
save v(vco) v(out) v(p3) v(p2) v(p1) v(p0) v(pin) i(Vdd_mmd) i(Vdd_pd) i(Vdd_ob)
run
rusage time
wrdata chain.dat v(vco) v(out) v(p3) v(p2) v(p1) v(p0) v(pin) i(Vdd_mmd) i(Vdd_pd) i(Vdd_ob)
.endc
.end
