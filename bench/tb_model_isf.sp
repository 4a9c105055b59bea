coot-pointer ring VCO impulse sensitivity from charge kicks into p1, for the noise budget

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point
.param band=22 vctrl=0.32
.param tstep=7p tstop=90n

* kicks into p1: charge q in a trapezoid of the given width and edges, at the times below
.param q=20f width=10p rise=2p amp={q/(width+rise)}
.param kick0=4.0n kick1=8.1n kick2=12.2n kick3=16.3n kick4=20.4n
.param kick5=24.5n kick6=28.6n kick7=32.7n kick8=36.8n kick9=40.9n
.param kick10=45.0n kick11=49.1n kick12=53.2n kick13=57.3n kick14=61.4n
.param kick15=65.5n kick16=69.6n kick17=73.7n kick18=77.8n kick19=81.9n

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

* charge kicks
Ikick 0 xvco.p1 pwl(0 0
+ {kick0} 0 {kick0+rise} {amp} {kick0+rise+width} {amp} {kick0+2*rise+width} 0
+ {kick1} 0 {kick1+rise} {amp} {kick1+rise+width} {amp} {kick1+2*rise+width} 0
+ {kick2} 0 {kick2+rise} {amp} {kick2+rise+width} {amp} {kick2+2*rise+width} 0
+ {kick3} 0 {kick3+rise} {amp} {kick3+rise+width} {amp} {kick3+2*rise+width} 0
+ {kick4} 0 {kick4+rise} {amp} {kick4+rise+width} {amp} {kick4+2*rise+width} 0
+ {kick5} 0 {kick5+rise} {amp} {kick5+rise+width} {amp} {kick5+2*rise+width} 0
+ {kick6} 0 {kick6+rise} {amp} {kick6+rise+width} {amp} {kick6+2*rise+width} 0
+ {kick7} 0 {kick7+rise} {amp} {kick7+rise+width} {amp} {kick7+2*rise+width} 0
+ {kick8} 0 {kick8+rise} {amp} {kick8+rise+width} {amp} {kick8+2*rise+width} 0
+ {kick9} 0 {kick9+rise} {amp} {kick9+rise+width} {amp} {kick9+2*rise+width} 0
+ {kick10} 0 {kick10+rise} {amp} {kick10+rise+width} {amp} {kick10+2*rise+width} 0
+ {kick11} 0 {kick11+rise} {amp} {kick11+rise+width} {amp} {kick11+2*rise+width} 0
+ {kick12} 0 {kick12+rise} {amp} {kick12+rise+width} {amp} {kick12+2*rise+width} 0
+ {kick13} 0 {kick13+rise} {amp} {kick13+rise+width} {amp} {kick13+2*rise+width} 0
+ {kick14} 0 {kick14+rise} {amp} {kick14+rise+width} {amp} {kick14+2*rise+width} 0
+ {kick15} 0 {kick15+rise} {amp} {kick15+rise+width} {amp} {kick15+2*rise+width} 0
+ {kick16} 0 {kick16+rise} {amp} {kick16+rise+width} {amp} {kick16+2*rise+width} 0
+ {kick17} 0 {kick17+rise} {amp} {kick17+rise+width} {amp} {kick17+2*rise+width} 0
+ {kick18} 0 {kick18+rise} {amp} {kick18+rise+width} {amp} {kick18+2*rise+width} 0
+ {kick19} 0 {kick19+rise} {amp} {kick19+rise+width} {amp} {kick19+2*rise+width} 0)

.tran {tstep} {tstop} 0 {tstep}

.control
save v(outp) v(xvco.p1) v(xvco.p2) v(xvco.p3) v(xvco.p4) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.n4)
run
wrdata isf.txt v(outp) v(xvco.p1) v(xvco.p2) v(xvco.p3) v(xvco.p4) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.n4)
rusage time
.endc
.end
