* coot-pointer PFD and pump into the loop filter

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
* The 10 Gohm shunts let the operating point of the flops converge at the fast corner, and the
* tight charge tolerance keeps the transient clear of the step failures met there.
.option method=trap rshunt=1e10 chgtol=1e-18

* filter voltage at the start, and the end of the run
.param vctrl=0.32 tstop=80n

* supplies, one ammeter a block
Vdd vdd 0 {vdd}
Vbias vddb vdd 0
Vpfd vddp vdd 0
Vcp vddc vdd 0
Vss vss 0 0
Ven en vddb 0

* bias, its DTC and VCO outputs into diodes
XB vddb vss en ibcp ibdtc ibvco vpre ok bias
NLDTC ibdtc ibdtc vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}
NLVCO ibvco ibvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* clocks, one pair of edges every 4 ns from 12 ns
* Each source falls at its edge and rises 2 ns later, so the driver output rises at the edge. Three
* aligned cycles come first, then div behind refd by -0.5, -0.3, 0.3 and 0.5 ns for wide, then by
* -2, -1, -0.5, -0.25, 0, 0.25, 0.5, 1 and 2 ps for lead.
* The times keep the bench's six-decimal spelling, because ngspice reads 12n and 1.200000e-08 as
* doubles one bit apart, and that alone moved the reset figure by 0.006 ps.
Vrefsrc refsrc 0 pwl(0.000000e+00 {vdd}
+ 1.200000e-08 {vdd} 1.202500e-08 0.0 1.400000e-08 0.0 1.402500e-08 {vdd}
+ 1.600000e-08 {vdd} 1.602500e-08 0.0 1.800000e-08 0.0 1.802500e-08 {vdd}
+ 2.000000e-08 {vdd} 2.002500e-08 0.0 2.200000e-08 0.0 2.202500e-08 {vdd}
+ 2.400000e-08 {vdd} 2.402500e-08 0.0 2.600000e-08 0.0 2.602500e-08 {vdd}
+ 2.800000e-08 {vdd} 2.802500e-08 0.0 3.000000e-08 0.0 3.002500e-08 {vdd}
+ 3.200000e-08 {vdd} 3.202500e-08 0.0 3.400000e-08 0.0 3.402500e-08 {vdd}
+ 3.600000e-08 {vdd} 3.602500e-08 0.0 3.800000e-08 0.0 3.802500e-08 {vdd}
+ 4.000000e-08 {vdd} 4.002500e-08 0.0 4.200000e-08 0.0 4.202500e-08 {vdd}
+ 4.400000e-08 {vdd} 4.402500e-08 0.0 4.600000e-08 0.0 4.602500e-08 {vdd}
+ 4.800000e-08 {vdd} 4.802500e-08 0.0 5.000000e-08 0.0 5.002500e-08 {vdd}
+ 5.200000e-08 {vdd} 5.202500e-08 0.0 5.400000e-08 0.0 5.402500e-08 {vdd}
+ 5.600000e-08 {vdd} 5.602500e-08 0.0 5.800000e-08 0.0 5.802500e-08 {vdd}
+ 6.000000e-08 {vdd} 6.002500e-08 0.0 6.200000e-08 0.0 6.202500e-08 {vdd}
+ 6.400000e-08 {vdd} 6.402500e-08 0.0 6.600000e-08 0.0 6.602500e-08 {vdd}
+ 6.800000e-08 {vdd} 6.802500e-08 0.0 7.000000e-08 0.0 7.002500e-08 {vdd}
+ 7.200000e-08 {vdd} 7.202500e-08 0.0 7.400000e-08 0.0 7.402500e-08 {vdd})
Vdivsrc divsrc 0 pwl(0.000000e+00 {vdd}
+ 1.200000e-08 {vdd} 1.202500e-08 0.0 1.400000e-08 0.0 1.402500e-08 {vdd}
+ 1.600000e-08 {vdd} 1.602500e-08 0.0 1.800000e-08 0.0 1.802500e-08 {vdd}
+ 2.000000e-08 {vdd} 2.002500e-08 0.0 2.200000e-08 0.0 2.202500e-08 {vdd}
+ 2.350000e-08 {vdd} 2.352500e-08 0.0 2.550000e-08 0.0 2.552500e-08 {vdd}
+ 2.770000e-08 {vdd} 2.772500e-08 0.0 2.970000e-08 0.0 2.972500e-08 {vdd}
+ 3.230000e-08 {vdd} 3.232500e-08 0.0 3.430000e-08 0.0 3.432500e-08 {vdd}
+ 3.650000e-08 {vdd} 3.652500e-08 0.0 3.850000e-08 0.0 3.852500e-08 {vdd}
+ 3.999800e-08 {vdd} 4.002300e-08 0.0 4.199800e-08 0.0 4.202300e-08 {vdd}
+ 4.399900e-08 {vdd} 4.402400e-08 0.0 4.599900e-08 0.0 4.602400e-08 {vdd}
+ 4.799950e-08 {vdd} 4.802450e-08 0.0 4.999950e-08 0.0 5.002450e-08 {vdd}
+ 5.199975e-08 {vdd} 5.202475e-08 0.0 5.399975e-08 0.0 5.402475e-08 {vdd}
+ 5.600000e-08 {vdd} 5.602500e-08 0.0 5.800000e-08 0.0 5.802500e-08 {vdd}
+ 6.000025e-08 {vdd} 6.002525e-08 0.0 6.200025e-08 0.0 6.202525e-08 {vdd}
+ 6.400050e-08 {vdd} 6.402550e-08 0.0 6.600050e-08 0.0 6.602550e-08 {vdd}
+ 6.800100e-08 {vdd} 6.802600e-08 0.0 7.000100e-08 0.0 7.002600e-08 {vdd}
+ 7.200200e-08 {vdd} 7.202700e-08 0.0 7.400200e-08 0.0 7.402700e-08 {vdd})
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

* PFD, with kit inverters for the synchroniser inputs on lead and wide
XP vddp vss refd div rstb up upb dn dnb lead wide pfd
NLLP LL_out lead vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLLN LL_out lead vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLWP LW_out wide vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLWN LW_out wide vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}

* pump at icp code 5 and trim code 16, into the filter
Vpreset preset vss 0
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
XC vddc vss up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibcp preset vpre vctrl cp
XL vctrl vss lf
.ic v(vctrl)={vctrl} v(XL.nz)={vctrl}

.tran 1p {tstop} 0 5p

.control
run
wrdata pfd.txt v(refd) v(div) v(up) v(dn) v(lead) v(wide) v(vctrl) i(Vpfd) v(vdd)
.endc
.end
