* coot-pointer PFD arbiter offset with mismatch

* ngspice keeps the first seed option it reads, and the corner header sets one, so the seed goes
* first
.option seed=1

* corner and cells, with mismatch drawn
.include header.spice
.include cells.spice
.param mc=1
* The 10 Gohm shunts let the operating point of the flops converge at the fast corner, and the
* tight charge tolerance keeps the transient clear of the step failures met there.
.option method=trap rshunt=1e10 chgtol=1e-18

* end of the run
.param tstop=34n

* The supply ramps up because the flops with mismatch have no reliable operating point.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0

* clocks, one pair of edges every 2 ns from 12 ns, div behind refd by -4 to 4 ps in 1 ps steps
* Each source falls at its edge and rises 1 ns later, so the driver output rises at the edge.
Vrefsrc refsrc 0 pwl(0.000000e+00 {vdd}
+ 1.200000e-08 {vdd} 1.202500e-08 0.0 1.300000e-08 0.0 1.302500e-08 {vdd}
+ 1.400000e-08 {vdd} 1.402500e-08 0.0 1.500000e-08 0.0 1.502500e-08 {vdd}
+ 1.600000e-08 {vdd} 1.602500e-08 0.0 1.700000e-08 0.0 1.702500e-08 {vdd}
+ 1.800000e-08 {vdd} 1.802500e-08 0.0 1.900000e-08 0.0 1.902500e-08 {vdd}
+ 2.000000e-08 {vdd} 2.002500e-08 0.0 2.100000e-08 0.0 2.102500e-08 {vdd}
+ 2.200000e-08 {vdd} 2.202500e-08 0.0 2.300000e-08 0.0 2.302500e-08 {vdd}
+ 2.400000e-08 {vdd} 2.402500e-08 0.0 2.500000e-08 0.0 2.502500e-08 {vdd}
+ 2.600000e-08 {vdd} 2.602500e-08 0.0 2.700000e-08 0.0 2.702500e-08 {vdd}
+ 2.800000e-08 {vdd} 2.802500e-08 0.0 2.900000e-08 0.0 2.902500e-08 {vdd})
Vdivsrc divsrc 0 pwl(0.000000e+00 {vdd}
+ 1.199600e-08 {vdd} 1.202100e-08 0.0 1.299600e-08 0.0 1.302100e-08 {vdd}
+ 1.399700e-08 {vdd} 1.402200e-08 0.0 1.499700e-08 0.0 1.502200e-08 {vdd}
+ 1.599800e-08 {vdd} 1.602300e-08 0.0 1.699800e-08 0.0 1.702300e-08 {vdd}
+ 1.799900e-08 {vdd} 1.802400e-08 0.0 1.899900e-08 0.0 1.902400e-08 {vdd}
+ 2.000000e-08 {vdd} 2.002500e-08 0.0 2.100000e-08 0.0 2.102500e-08 {vdd}
+ 2.200100e-08 {vdd} 2.202600e-08 0.0 2.300100e-08 0.0 2.302600e-08 {vdd}
+ 2.400200e-08 {vdd} 2.402700e-08 0.0 2.500200e-08 0.0 2.502700e-08 {vdd}
+ 2.600300e-08 {vdd} 2.602800e-08 0.0 2.700300e-08 0.0 2.702800e-08 {vdd}
+ 2.800400e-08 {vdd} 2.802900e-08 0.0 2.900400e-08 0.0 2.902900e-08 {vdd})
Vrstsrc rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)

* drivers, 500 ohm into a kit inverter without mismatch, so the run measures the PFDs alone
RDR refsrc DR_in 500
NDRP refd DR_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDRN refd DR_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0
RDD divsrc DD_in 500
NDDP div DD_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDDN div DD_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0
RDS rstsrc DS_in 500
NDSP rstb DS_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDSN rstb DS_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0

* two PFD samples on the same clocks, each with the synchroniser inputs on lead and wide and the
* gates of the pump switches as load
XP1 vdd vss refd div rstb up1 upb1 dn1 dnb1 lead1 wide1 pfd
NLL1P LL1_out lead1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLL1N LL1_out lead1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLW1P LW1_out wide1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLW1N LW1_out wide1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLUP1 vdd up1 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLUPB1 vdd upb1 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLDN1 vss dn1 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLDNB1 vss dnb1 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
XP2 vdd vss refd div rstb up2 upb2 dn2 dnb2 lead2 wide2 pfd
NLL2P LL2_out lead2 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLL2N LL2_out lead2 vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLW2P LW2_out wide2 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLW2N LW2_out wide2 vss vss nmos_lvt nfin=1 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(1)}
NLUP2 vdd up2 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLUPB2 vdd upb2 vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLDN2 vss dn2 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}
NLDNB2 vss dnb2 vss vss nmos_lvt nfin=32 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(32)}

.tran 1p {tstop} 0 5p

.control
run
wrdata lead.txt v(vdd) v(lead1) v(lead2)
.endc
.end
