coot-pointer divider delay, for the loop model

* corner and cells
.include header.spice
.include cells.spice
.include drive.sp
.param mc=0

* input clock at the channel's VCO frequency, and the modulus
.param fvco=737.28meg modulus=16
.param edge=25p trel=0.5n tstop=24n

* The mmd ran at a 100 ps largest step at tt and ss, and at ff it needed 20 ps.
.option method=trap chgtol=1e-17 trtol=7 rshunt=1e10

Vdd vdd 0 {vdd}

* clock and reset through drivers, inverted at the sources because the drivers invert
Vinsrc ins 0 pulse({vdd} 0 0.2n {edge} {edge} {0.5/fvco-edge} {1/fvco})
Xdin vdd 0 ins in behav_drive
Vrstsrc rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
Xdrst vdd 0 rsts rstb behav_drive

* modulus
Vp4 p4 0 {vdd*(floor(modulus/16)-2*floor(modulus/32))}
Vp3 p3 0 {vdd*(floor(modulus/8)-2*floor(modulus/16))}
Vp2 p2 0 {vdd*(floor(modulus/4)-2*floor(modulus/8))}
Vp1 p1 0 {vdd*(floor(modulus/2)-2*floor(modulus/4))}
Vp0 p0 0 {vdd*(floor(modulus)-2*floor(modulus/2))}

* divider, loaded by the PFD input and the logic
Xmmd vdd 0 in p4 p3 p2 p1 p0 rstb out mmd
Xpfdin out pfd_y vdd 0 pfd_inv
Xlogic vdd 0 out behav_load

* wire loads
Cw_in in 0 {cwire}
Cw_out out 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_pfd_y pfd_y 0 {cwire}

.tran 1p {tstop} 0 20p

.control
save v(in) v(out)
run
wrdata div.txt v(in) v(out)
rusage time
.endc
.end
