coot-pointer ring VCO frequency before and after small steps on vctrl and on the legs' gate lines

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point
.param band=21 vctrl=0.32
.param tstep=13p tstop=45n

* Steps of dkv on vctrl, dn on every fixed nmos gate line, dp on every fixed pmos gate line, and dtn
* and dtp on the tuning lines, at the times below. A hold capacitor in series with each line's step source fixes the lines, so that a step on
* one group leaves the other where it was, and a tiny one frees them for the vctrl step. We use
* 10 nF because 1 mF stopped the run on its first time step.
.param hold=1e-18
.param dkv=0 tkv=10n
.param dn=0 tn=20n
.param dp=0 tp=30n
.param dtn=0 ttn=40n
.param dtp=0 ttp=50n
.param rise=20p

* The kit's charges are far below the default chgtol, so the step control would pass over the
* output edges and Newton then fails.
.option method=trap chgtol=1e-17 trtol=3 vntol=1e-5 gmin=1e-15

* supplies
Vdd vdd 0 {vdd}
Vvco vdd_vco 0 {vdd}

* bias, the other outputs in their receivers' diodes
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
NNcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n

* control and band code
Vctrl vctrl 0 pwl(0 {vctrl} {tkv} {vctrl} {tkv+rise} {vctrl+dkv})
Vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}

* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco

* loads, the divider's and the post-divider's input stages
Xmmdin1 vdd 0 outp mmd_inb mmd_inv2
Xmmdin2 vdd 0 mmd_inb mmd_ck mmd_inv4
NNmmdck mmd_ckb mmd_ck 0 0 nmos_lvt nfin=9 l=21n
NPmmdck mmd_ckb mmd_ck vdd vdd pmos_lvt nfin=9 l=21n
Cmmdck mmd_ckb 0 {1f*cscale}
Xpdin1 vdd 0 outn pd_inb postdiv_inv2
Xpdin2 vdd 0 pd_inb pd_ck postdiv_inv2
NNpdck pd_ckb pd_ck 0 0 nmos_lvt nfin=5 l=21n
NPpdck pd_ckb pd_ck vdd vdd pmos_lvt nfin=6 l=21n
Cpdck pd_ckb 0 {1f*cscale}

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_mmd_inb mmd_inb 0 {cwire}
Cw_mmd_ck mmd_ck 0 {cwire}
Cw_mmd_ckb mmd_ckb 0 {cwire}
Cw_pd_inb pd_inb 0 {cwire}
Cw_pd_ck pd_ck 0 {cwire}
Cw_pd_ckb pd_ckb 0 {cwire}

* gate lines, each behind its hold
Vstepn stepn 0 pwl(0 0 {tn} 0 {tn+rise} {dn})
Vstepp stepp 0 pwl(0 0 {tp} 0 {tp+rise} {dp})
Vsteptn steptn 0 pwl(0 0 {ttn} 0 {ttn+rise} {dtn})
Vsteptp steptp 0 pwl(0 0 {ttp} 0 {ttp+rise} {dtp})
Chvbn xvco.vbn stepn {hold}
Chgn4 xvco.gn4 stepn {hold}
Chgn3 xvco.gn3 stepn {hold}
Chgn2 xvco.gn2 stepn {hold}
Chgn1 xvco.gn1 stepn {hold}
Chgn0 xvco.gn0 stepn {hold}
Chvbp xvco.vbp stepp {hold}
Chgp4 xvco.gp4 stepp {hold}
Chgp3 xvco.gp3 stepp {hold}
Chgp2 xvco.gp2 stepp {hold}
Chgp1 xvco.gp1 stepp {hold}
Chgp0 xvco.gp0 stepp {hold}
Chvtn xvco.vtn steptn {hold}
Chvtp xvco.vtp steptp {hold}

* kicked start, p1 low and n1 high
.ic v(xvco.p1)=0 v(xvco.n1)={vdd}
.nodeset v(xvco.p2)={vdd} v(xvco.p3)=0 v(xvco.p4)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0

.tran {tstep} {tstop} 0 {tstep}

.control
save v(outp) v(xvco.vbn) v(xvco.vbp) v(xvco.vtn) v(xvco.vtp)
run
wrdata vcostep.txt v(outp) v(xvco.vbn) v(xvco.vbp) v(xvco.vtn) v(xvco.vtp)
rusage time
.endc
.end
