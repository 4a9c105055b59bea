coot-pointer ring VCO at one band and control voltage, for the loop model

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point
.param band=22 vctrl=0.32
.param tstep=27p tstop=7.5n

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
Vctrl vctrl 0 {vctrl}
Vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}

* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco

* loads, the divider's and the post-divider's input stages
* The cells behind them are inverters of the same clock-input size into 1 fF, because their
* dynamic nodes have no DC solution.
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

* kicked start, p1 low and n1 high
.ic v(xvco.p1)=0 v(xvco.n1)={vdd}
.nodeset v(xvco.p2)={vdd} v(xvco.p3)=0 v(xvco.p4)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0

.tran {tstep} {tstop} 0 {tstep}

.control
save v(outp) v(vpre) i(Vvco)
run
let vpre_v = v(vpre)[0]
echo vpre_v = $&vpre_v
wrdata vco.txt v(outp) i(Vvco)
rusage time
.endc
.end
