coot-pointer PFD and pump on a skew sweep, for the loop model

* corner and cells
.include header.spice
.include cells.spice
.include drive.sp
.param mc=0

* pump codes and the held control voltage
.param icp=10 trim=16 vctrl=0.32

* One pair of edges a cycle. The first two cycles are aligned and give the reset pulse, the rest
* sweep the skew (divider edge less reference edge) for the arbiter and the pump's balance point.
.param tstart=4n cycle=2n edge=25p tstop=24n
.param skew0=0 skew1=0
.param skew2=-16p skew3=-8p skew4=-4p skew5=-1p skew6=0 skew7=0.5p skew8=1p skew9=4p

* The 10 Gohm shunts let the flops' operating point converge at the fast corner. The PFD bench needs
* chgtol=1e-18 there to keep clear of step failures, and this deck runs at 1e-17 first because that
* costs two thirds as much and moved the balance point by 0.24 ps at tt.
.option method=trap rshunt=1e10 chgtol=1e-17

* supplies and bias
Vdd vdd 0 {vdd}
Vpfd vdd vdd_pfd 0
Ven en 0 {vdd}
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=8 l=42n
NNvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=8 l=42n

* clocks and reset through drivers, inverted at the sources because the drivers invert
Vrefsrc refs 0 pulse({vdd} 0 {tstart-edge/2} {edge} {edge} {cycle/2-edge} {cycle})
Vdivsrc divs 0 pwl(0 {vdd}
+ {tstart+0*cycle+skew0-edge/2} {vdd} {tstart+0*cycle+skew0+edge/2} 0 {tstart+0*cycle+skew0+cycle/2-edge/2} 0 {tstart+0*cycle+skew0+cycle/2+edge/2} {vdd}
+ {tstart+1*cycle+skew1-edge/2} {vdd} {tstart+1*cycle+skew1+edge/2} 0 {tstart+1*cycle+skew1+cycle/2-edge/2} 0 {tstart+1*cycle+skew1+cycle/2+edge/2} {vdd}
+ {tstart+2*cycle+skew2-edge/2} {vdd} {tstart+2*cycle+skew2+edge/2} 0 {tstart+2*cycle+skew2+cycle/2-edge/2} 0 {tstart+2*cycle+skew2+cycle/2+edge/2} {vdd}
+ {tstart+3*cycle+skew3-edge/2} {vdd} {tstart+3*cycle+skew3+edge/2} 0 {tstart+3*cycle+skew3+cycle/2-edge/2} 0 {tstart+3*cycle+skew3+cycle/2+edge/2} {vdd}
+ {tstart+4*cycle+skew4-edge/2} {vdd} {tstart+4*cycle+skew4+edge/2} 0 {tstart+4*cycle+skew4+cycle/2-edge/2} 0 {tstart+4*cycle+skew4+cycle/2+edge/2} {vdd}
+ {tstart+5*cycle+skew5-edge/2} {vdd} {tstart+5*cycle+skew5+edge/2} 0 {tstart+5*cycle+skew5+cycle/2-edge/2} 0 {tstart+5*cycle+skew5+cycle/2+edge/2} {vdd}
+ {tstart+6*cycle+skew6-edge/2} {vdd} {tstart+6*cycle+skew6+edge/2} 0 {tstart+6*cycle+skew6+cycle/2-edge/2} 0 {tstart+6*cycle+skew6+cycle/2+edge/2} {vdd}
+ {tstart+7*cycle+skew7-edge/2} {vdd} {tstart+7*cycle+skew7+edge/2} 0 {tstart+7*cycle+skew7+cycle/2-edge/2} 0 {tstart+7*cycle+skew7+cycle/2+edge/2} {vdd}
+ {tstart+8*cycle+skew8-edge/2} {vdd} {tstart+8*cycle+skew8+edge/2} 0 {tstart+8*cycle+skew8+cycle/2-edge/2} 0 {tstart+8*cycle+skew8+cycle/2+edge/2} {vdd}
+ {tstart+9*cycle+skew9-edge/2} {vdd} {tstart+9*cycle+skew9+edge/2} 0 {tstart+9*cycle+skew9+cycle/2-edge/2} 0 {tstart+9*cycle+skew9+cycle/2+edge/2} {vdd})
Vrstsrc rsts 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)
Xdrefd vdd 0 refs refd behav_drive
Xddiv vdd 0 divs div behav_drive
Xdrst vdd 0 rsts rstb behav_drive

* PFD and pump into the held control voltage
Xpfd vdd_pfd 0 refd div rstb up upb dn dnb lead wide pfd
Xlead vdd 0 lead behav_load
Xwide vdd 0 wide behav_load
Vpreset preset 0 0
Vicp4 icp4 0 {vdd*(floor(icp/16)-2*floor(icp/32))}
Vicp3 icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
Vicp2 icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
Vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
Vicp0 icp0 0 {vdd*(floor(icp/1)-2*floor(icp/2))}
Vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vc vctrl 0 {vctrl}
Xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibn_cp preset vpre vctrl cp

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_refd refd 0 {cwire}
Cw_div div 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_lead lead 0 {cwire}
Cw_wide wide 0 {cwire}

.tran 1p {tstop} 0 10p

.control
save v(refd) v(div) v(up) v(dn) v(lead) i(Vc)
run
wrdata pfd.txt v(refd) v(div) v(up) v(dn) v(lead) i(Vc)
rusage time
.endc
.end
