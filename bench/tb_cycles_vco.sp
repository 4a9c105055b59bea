* coot-pointer VCO at fixed control voltages

* corner and cells
.include header.spice
.param mc=0
.include cells.spice
* The kit's device charges are far below the default chgtol, so the step would grow through each
* edge until Newton fails.
.option method=trap chgtol=1e-17 trtol=3 rshunt=1e10 klu

* supply
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.include tb_cycles_parts.sp

* bias, its pump and DTC outputs into diodes
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NMibn_cp ibn_cp ibn_cp 0 0 nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NMibn_dtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}

* control voltage and band, which every run point sets by alter
Vctrl vctrl 0 0.32
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* VCO and the mmd's input stages
* The clock input behind the input stages is an inverter of the same gate size. A bare gate pair
* (drain, source and body on one rail) sits at zero drain voltage, where the kit card stalls the
* time step.
* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco
Xmmd_in1 vdd 0 outp mmd_inb mmd_inv2
Xmmd_in2 vdd 0 mmd_inb mmd_ck mmd_inv4
NPmmd_ck mmd_ck_y mmd_ck vdd vdd pmos_lvt nfin=9 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(9)}
NNmmd_ck mmd_ck_y mmd_ck 0 0 nmos_lvt nfin=9 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(9)}
Cw_mmd_ck_y mmd_ck_y 0 {cwire}
Cw_mmd_inb mmd_inb 0 {cwire}
Cw_mmd_ck mmd_ck 0 {cwire}

* post-divider input stages and the inverters behind them
* The post-divider and buffer are left out, because their 160 devices would switch at the VCO rate
* in every time step.
Xpd_in1 vdd 0 outn pd_inb postdiv_inv2
Xpd_in2 vdd 0 pd_inb pd_ck postdiv_inv2
NPpd_ck pd_ck_y pd_ck vdd vdd pmos_lvt nfin=6 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(6)}
NNpd_ck pd_ck_y pd_ck 0 0 nmos_lvt nfin=5 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(5)}
Cw_pd_ck_y pd_ck_y 0 {cwire}
Cw_pd_inb pd_inb 0 {cwire}
Cw_pd_ck pd_ck 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* a charge kick that starts the ring
Ikick xvco.p1 xvco.n1 pwl(0 0 10p 20m 60p 20m 70p 0)

* loads
Xok vdd 0 ok cycles_load
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}

.control
save v(outp)
option numdgt=15
* The bench adds one run a point here: band and vctrl by alter, a transient and its wrdata.
rusage all
.endc
.end
