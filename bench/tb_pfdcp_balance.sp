* coot-pointer PFD and pump balance point into a held vctrl

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
.option method=trap rshunt=1e10 chgtol=1e-18

* held control voltage
.param vctrl=0.32

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en vdd 0

* bias, its DTC and VCO outputs into diodes
XB vdd vss en ibcp ibdtc ibvco vpre ok bias
NLDTC ibdtc ibdtc vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NLVCO ibvco ibvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* clocks, one pair of edges every 4 ns from 12 ns
* Two aligned cycles settle the pump, then div follows refd by -8, -4, 0, 4 and 8 ps. The charge of
* each cycle is read from 1 ns before its edges to 3 ns after them.
Vrefsrc refsrc 0 pwl(0.000000e+00 {vdd}
+ 1.200000e-08 {vdd} 1.202500e-08 0.0 1.400000e-08 0.0 1.402500e-08 {vdd}
+ 1.600000e-08 {vdd} 1.602500e-08 0.0 1.800000e-08 0.0 1.802500e-08 {vdd}
+ 2.000000e-08 {vdd} 2.002500e-08 0.0 2.200000e-08 0.0 2.202500e-08 {vdd}
+ 2.400000e-08 {vdd} 2.402500e-08 0.0 2.600000e-08 0.0 2.602500e-08 {vdd}
+ 2.800000e-08 {vdd} 2.802500e-08 0.0 3.000000e-08 0.0 3.002500e-08 {vdd}
+ 3.200000e-08 {vdd} 3.202500e-08 0.0 3.400000e-08 0.0 3.402500e-08 {vdd}
+ 3.600000e-08 {vdd} 3.602500e-08 0.0 3.800000e-08 0.0 3.802500e-08 {vdd})
Vdivsrc divsrc 0 pwl(0.000000e+00 {vdd}
+ 1.200000e-08 {vdd} 1.202500e-08 0.0 1.400000e-08 0.0 1.402500e-08 {vdd}
+ 1.600000e-08 {vdd} 1.602500e-08 0.0 1.800000e-08 0.0 1.802500e-08 {vdd}
+ 1.999200e-08 {vdd} 2.001700e-08 0.0 2.199200e-08 0.0 2.201700e-08 {vdd}
+ 2.399600e-08 {vdd} 2.402100e-08 0.0 2.599600e-08 0.0 2.602100e-08 {vdd}
+ 2.800000e-08 {vdd} 2.802500e-08 0.0 3.000000e-08 0.0 3.002500e-08 {vdd}
+ 3.200400e-08 {vdd} 3.202900e-08 0.0 3.400400e-08 0.0 3.402900e-08 {vdd}
+ 3.600800e-08 {vdd} 3.603300e-08 0.0 3.800800e-08 0.0 3.803300e-08 {vdd})
Vrstsrc rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)

* drivers, 500 ohm into a kit inverter without mismatch
RDR refsrc DR_in 500
NDRP refd DR_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDRN refd DR_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0
RDD divsrc DD_in 500
NDDP div DD_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDDN div DD_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0
RDS rstsrc DS_in 500
NDSP rstb DS_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDSN rstb DS_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0

* PFD and pump at icp code 5 and trim code 16
XP vdd vss refd div rstb up upb dn dnb lead wide pfd
Vpreset preset vss 0
Vicp4 icp4 vss 0
Vicp3 icp3 vss 0
Vicp2 icp2 vdd 0
Vicp1 icp1 vss 0
Vicp0 icp0 vdd 0
Vtrim4 trim4 vdd 0
Vtrim3 trim3 vss 0
Vtrim2 trim2 vss 0
Vtrim1 trim1 vss 0
Vtrim0 trim0 vss 0
XC vdd vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibcp preset vpre vctrl cp

* vctrl held, its source reads the pump's charge
Vc vctrl vss {vctrl}

.control
tran 1p 40n 0 5p
meas tran charge_m8 integ i(Vc) from=19n to=23n
meas tran charge_m4 integ i(Vc) from=23n to=27n
meas tran charge_0 integ i(Vc) from=27n to=31n
meas tran charge_p4 integ i(Vc) from=31n to=35n
meas tran charge_p8 integ i(Vc) from=35n to=39n
echo charge_m8 = $&charge_m8
echo charge_m4 = $&charge_m4
echo charge_0 = $&charge_0
echo charge_p4 = $&charge_p4
echo charge_p8 = $&charge_p8
rusage
.endc
.end
