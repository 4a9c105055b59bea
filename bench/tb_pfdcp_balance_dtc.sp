* coot-pointer PFD and pump balance point with refd from the DTC, as in the loop

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
.option method=trap rshunt=1e10 chgtol=1e-18

* held control voltage, the settling run's lock voltage at ss
.param vctrl=0.3257

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en vdd 0

* bias, its VCO output into a diode and its DTC output into the DTC
XB vdd vss en ibcp ibdtc ibvco vpre ok bias
NLVCO ibvco ibvco vss vss nmos_lvt nfin=8 l=42n delvtrand={mc*agauss(0,sigvt,1)/sqrt(8)}

* clocks, one pair of edges every 4 ns from 12 ns
* The DTC at gain 195 and code 0 delays ref by about 273 ps at ss, so div's source edges come
* 268.5 ps after ref's. Two cycles settle the pump, then div's source moves by -3, -1.5, 0, 1.5 and
* 3 ps, which puts refd less div at about 4, 2.5, 1, -0.5 and -2 ps at the PFD inputs. At another
* corner or gain, move div's edges by the change of the DTC's delay.
Vrefsrc refsrc 0 pwl(0 {vdd}
+ 12.0000n {vdd} 12.0250n 0 14.0000n 0 14.0250n {vdd}
+ 16.0000n {vdd} 16.0250n 0 18.0000n 0 18.0250n {vdd}
+ 20.0000n {vdd} 20.0250n 0 22.0000n 0 22.0250n {vdd}
+ 24.0000n {vdd} 24.0250n 0 26.0000n 0 26.0250n {vdd}
+ 28.0000n {vdd} 28.0250n 0 30.0000n 0 30.0250n {vdd}
+ 32.0000n {vdd} 32.0250n 0 34.0000n 0 34.0250n {vdd}
+ 36.0000n {vdd} 36.0250n 0 38.0000n 0 38.0250n {vdd})
Vdivsrc divsrc 0 pwl(0 {vdd}
+ 12.2685n {vdd} 12.2935n 0 14.2685n 0 14.2935n {vdd}
+ 16.2685n {vdd} 16.2935n 0 18.2685n 0 18.2935n {vdd}
+ 20.2655n {vdd} 20.2905n 0 22.2655n 0 22.2905n {vdd}
+ 24.2670n {vdd} 24.2920n 0 26.2670n 0 26.2920n {vdd}
+ 28.2685n {vdd} 28.2935n 0 30.2685n 0 30.2935n {vdd}
+ 32.2700n {vdd} 32.2950n 0 34.2700n 0 34.2950n {vdd}
+ 36.2715n {vdd} 36.2965n 0 38.2715n 0 38.2965n {vdd})
Vrstsrc rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)

* drivers, 500 ohm into a kit inverter without mismatch: 4 fins on ref as the bench's logic
* driver, 2 fins on div and rstb as in the balance testbench
RDR refsrc DR_in 500
NDRP ref DR_in vdd vdd pmos_lvt nfin=4 l=21n delvtrand=0
NDRN ref DR_in vss vss nmos_lvt nfin=4 l=21n delvtrand=0
Cw_DR_in DR_in vss {cwire}
Cw_ref ref vss {cwire}
RDD divsrc DD_in 500
NDDP div DD_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDDN div DD_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0
RDS rstsrc DS_in 500
NDSP rstb DS_in vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NDSN rstb DS_in vss vss nmos_lvt nfin=2 l=21n delvtrand=0

* DTC at gain 195 and code 0, its tap16 into a logic input
Vgain7 gain7 vss {vdd}
Vgain6 gain6 vss {vdd}
Vgain5 gain5 vss 0
Vgain4 gain4 vss 0
Vgain3 gain3 vss 0
Vgain2 gain2 vss 0
Vgain1 gain1 vss {vdd}
Vgain0 gain0 vss {vdd}
Vcode8 code8 vss 0
Vcode7 code7 vss 0
Vcode6 code6 vss 0
Vcode5 code5 vss 0
Vcode4 code4 vss 0
Vcode3 code3 vss 0
Vcode2 code2 vss 0
Vcode1 code1 vss 0
Vcode0 code0 vss 0
XD vdd vss ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdtc rstb refd tap16 dtc
Cw_refd refd vss {cwire}
NTLP tapl tap16 vdd vdd pmos_lvt nfin=2 l=21n delvtrand=0
NTLN tapl tap16 vss vss nmos_lvt nfin=2 l=21n delvtrand=0
Cw_tapl tapl vss {cwire}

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

* Each cycle gives its charge, refd less div at vdd/2, rclk less dclk inside the PFD, and the
* 20 to 80 % times of refd and div. The balance is where the charge crosses zero.
.control
tran 1p 40n 0 5p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let cycle = 0
while cycle < 5
  let from = 19n + 4n * cycle
  let to = from + 4n
  meas tran charge integ i(Vc) from=$&from to=$&to
  meas tran skew trig v(div) val=$&half rise=1 td=$&from targ v(refd) val=$&half rise=1 td=$&from
  meas tran inner trig v(xp.dclk) val=$&half rise=1 td=$&from targ v(xp.rclk) val=$&half rise=1 td=$&from
  meas tran refd_rise trig v(refd) val=$&low rise=1 td=$&from targ v(refd) val=$&high rise=1 td=$&from
  meas tran div_rise trig v(div) val=$&low rise=1 td=$&from targ v(div) val=$&high rise=1 td=$&from
  echo cycle $&cycle charge = $&charge skew = $&skew inner = $&inner refd_rise = $&refd_rise div_rise = $&div_rise
  let cycle = cycle + 1
end
rusage all
.endc
.end
