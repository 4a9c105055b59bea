coot-pointer bias start from a cold supply ramp, for the loop model

* corner and cells
.include header.spice
.include cells.spice
.include drive.sp
.param mc=0

* supply ramp and run length
.param tramp=1u tstop=4u

* The kit's charges are far below the default chgtol, so the step control would pass over the
* ok edge and Newton then fails. Steps of 2 ns stopped on the time step when ok switched, and trap
* rang by 5 % on the bias currents from one step to the next, so this deck uses Gear.
.option method=gear chgtol=1e-18 rshunt=1e10

Vdd vdd 0 pwl(0 0 {tramp} {vdd})

* Enable is held asserted through a logic driver from the start, so it follows the supply up as at a
* cold start, and the settling counts the ramp.
Vensrc ens 0 0
Xden vdd 0 ens en behav_drive

* bias, each current output into a receiver's diode through an ammeter
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
Vmcp ibn_cp lcp 0
Vmdtc ibn_dtc ldtc 0
Vmvco ibn_vco lvco 0
NNcp lcp lcp 0 0 nmos_lvt nfin=8 l=42n
NNdtc ldtc ldtc 0 0 nmos_lvt nfin=4 l=42n
NNvco lvco lvco 0 0 nmos_lvt nfin=8 l=42n
Cpre vpre 0 1p
Xok vdd 0 ok behav_load

* wire loads
Cw_en en 0 {cwire}
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}

.tran 1n {tstop} 0 0.2n

.control
save v(en) v(ok) v(vpre) i(Vmcp) i(Vmdtc) i(Vmvco)
run
wrdata bias.txt v(en) v(ok) v(vpre) i(Vmcp) i(Vmdtc) i(Vmvco)
rusage time
.endc
.end
