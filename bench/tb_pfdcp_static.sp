* coot-pointer pump currents at fixed control voltages

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
* The 10 Gohm shunts let the operating point of the flops converge at the fast corner.
.option method=trap rshunt=1e10 chgtol=1e-18

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vbias vddb vdd 0
Vcp vddc vdd 0
Vss vss 0 0
Ven en vddb 0

* bias, its DTC and VCO outputs into diodes
XB vddb vss en ibcp ibdtc ibvco vpre ok bias
NLDTC ibdtc ibdtc vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NLVCO ibvco ibvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* switches and codes, each set by alter at every point
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0
Vpreset preset vss 0
Vicp4 icp4 0 0
Vicp3 icp3 0 0
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* pump into a held control voltage, whose source reads the pump current
Vc vctrl 0 0.32
XC vddc vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibcp preset vpre vctrl cp

.control
op
let vh = v(vdd)
echo vdd_v = $&vh
set vhigh = "$&vh"
* The bench adds one operating point a sweep point here: the control voltage, the switches set for
* UP alone or DN alone, the trim and icp codes, then op and the echoed currents.
.endc
.end
