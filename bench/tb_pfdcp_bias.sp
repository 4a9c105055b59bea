* coot-pointer bias start-up from a cold supply, with the pump and filter as load

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
* The 10 Gohm shunts let the operating point of the flops converge at the fast corner, and the
* tight charge tolerance keeps the transient clear of the step failures met there.
.option method=trap rshunt=1e10 chgtol=1e-18

* supplies, one ammeter a block
Vramp vdd 0 pwl(0 0 1u {vdd})
Vbias vddb vdd 0
Vcp vddc vdd 0
Vss vss 0 0
Ven en vddb 0

* bias, its DTC and VCO outputs into diodes
XB vddb vss en ibcp ibdtc ibvco vpre ok bias
Vmcp ibcp ibcpx 0
Vmdtc ibdtc ldtc 0
Vmvco ibvco lvco 0
NLDTC ldtc ldtc vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NLVCO lvco lvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* pump switched off and preset, icp code 5 and trim code 16
Vup up vss 0
Vupb upb vddc 0
Vdn dn vss 0
Vdnb dnb vddc 0
Vpreset preset vddc 0
Vicp4 icp4 vss 0
Vicp3 icp3 vss 0
Vicp2 icp2 vddc 0
Vicp1 icp1 vss 0
Vicp0 icp0 vddc 0
Vtrim4 trim4 vddc 0
Vtrim3 trim3 vss 0
Vtrim2 trim2 vss 0
Vtrim1 trim1 vss 0
Vtrim0 trim0 vss 0
XC vddc vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibcpx preset vpre vctrl cp
XL vctrl vss lf

* a second reference held off
XB2 vddb vss vss ofcp ofdtc ofvco ofpre okoff bias
Vmof ofcp ofcpl 0
NOF1 ofcpl ofcpl vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NOF2 ofdtc ofdtc vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NOF3 ofvco ofvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

.tran 1n 6u 0 2n

.control
run
wrdata bias.txt v(vdd) i(Vmcp) i(Vmdtc) i(Vmvco) v(vpre) v(vctrl) v(ok) i(Vbias) v(okoff) i(Vcp)
meas tran ibn_off_a find i(Vmof) at=5.9u
.endc
.end
