coot-pointer divider output edge, stage by stage, for the noise budget

* corner and cells
.include header.spice
.include cells.spice
.include drive.sp
.param mc=0

* input clock at the channel's VCO frequency, the modulus, and the run
.param fvco=737.28meg modulus=16
* The run ends just after the second output edge, as the first one comes out of reset.
.param edge=25p trel=0.5n tstop=22.3n tstep=20p
.param fstart=1k fstop=100meg

* held=0 runs the transient, held=1 holds each stage at the levels the transient gave
.param held=0
* input level of each stage when its output crosses vdd/2, from the transient
.param v1=0.35 v2=0.35 v3=0.35 v4=0.35 v5=0.35 v6=0.35 v7=0.35 v8=0.35 v9=0.35 v10=0.35 v11=0.35 v12=0.35 v13=0.35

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

* Each stage of the rising output edge on its own, and the PFD's input inverter after it, its input
* at the level it has when its output crosses vdd/2 and its output held there, so the hold carries
* the stage's charging current and device noise. A flop's other nodes sit at the levels of that
* moment (n1 low, rstb high, and q low while qb falls, or ck high while q rises).
Xe1 vdd 0 a1 y1 mmd_inv2
Va1 a1 0 {v1}
Vh1 y1 0 dc {vdd/2} ac 1
H1 i1 0 Vh1 1
Xe2 vdd 0 a2 y2 mmd_inv4
Va2 a2 0 {v2}
Vh2 y2 0 dc {vdd/2} ac 1
H2 i2 0 Vh2 1
Xe3 vdd 0 0 a3 vdd q3 y3 mmd_back
Vq3 q3 0 0
Va3 a3 0 {v3}
Vh3 y3 0 dc {vdd/2} ac 1
H3 i3 0 Vh3 1
Xe4 vdd 0 0 vdd vdd y4 a4 mmd_back
Va4 a4 0 {v4}
Vh4 y4 0 dc {vdd/2} ac 1
H4 i4 0 Vh4 1
Xe5 vdd 0 0 a5 vdd q5 y5 mmd_back
Vq5 q5 0 0
Va5 a5 0 {v5}
Vh5 y5 0 dc {vdd/2} ac 1
H5 i5 0 Vh5 1
Xe6 vdd 0 0 vdd vdd y6 a6 mmd_back
Va6 a6 0 {v6}
Vh6 y6 0 dc {vdd/2} ac 1
H6 i6 0 Vh6 1
Xe7 vdd 0 0 a7 vdd q7 y7 mmd_back
Vq7 q7 0 0
Va7 a7 0 {v7}
Vh7 y7 0 dc {vdd/2} ac 1
H7 i7 0 Vh7 1
Xe8 vdd 0 0 vdd vdd y8 a8 mmd_back
Va8 a8 0 {v8}
Vh8 y8 0 dc {vdd/2} ac 1
H8 i8 0 Vh8 1
Xe9 vdd 0 0 a9 vdd q9 y9 mmd_back
Vq9 q9 0 0
Va9 a9 0 {v9}
Vh9 y9 0 dc {vdd/2} ac 1
H9 i9 0 Vh9 1
Xe10 vdd 0 0 vdd vdd y10 a10 mmd_back
Va10 a10 0 {v10}
Vh10 y10 0 dc {vdd/2} ac 1
H10 i10 0 Vh10 1
Xe11 vdd 0 a11 y11 mmd_inv2
Va11 a11 0 {v11}
Vh11 y11 0 dc {vdd/2} ac 1
H11 i11 0 Vh11 1
Xe12 vdd 0 a12 y12 mmd_inv4
Va12 a12 0 {v12}
Vh12 y12 0 dc {vdd/2} ac 1
H12 i12 0 Vh12 1
Xe13 a13 y13 vdd 0 pfd_inv
Va13 a13 0 {v13}
Vh13 y13 0 dc {vdd/2} ac 1
H13 i13 0 Vh13 1

* run selection and noise band, readable from the control section
Vheld pheld 0 {held}
Vfstart pfstart 0 {fstart}
Vfstop pfstop 0 {fstop}

.tran 1p {tstop} 0 {tstep}

.control
op
let value = v(pfstart)
set fstart = "$&value"
let value = v(pfstop)
set fstop = "$&value"
let sel = v(pheld)
if sel > 0.5
* stage currents, then the noise of each
let value = i(Vh1)
echo i1_a = $&value
let value = i(Vh2)
echo i2_a = $&value
let value = i(Vh3)
echo i3_a = $&value
let value = i(Vh4)
echo i4_a = $&value
let value = i(Vh5)
echo i5_a = $&value
let value = i(Vh6)
echo i6_a = $&value
let value = i(Vh7)
echo i7_a = $&value
let value = i(Vh8)
echo i8_a = $&value
let value = i(Vh9)
echo i9_a = $&value
let value = i(Vh10)
echo i10_a = $&value
let value = i(Vh11)
echo i11_a = $&value
let value = i(Vh12)
echo i12_a = $&value
let value = i(Vh13)
echo i13_a = $&value
* A noise analysis leaves its integrated plot current, so the spectrum is the one before it.
noise v(i1) Vh1 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge1.txt onoise_spectrum
noise v(i2) Vh2 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge2.txt onoise_spectrum
noise v(i3) Vh3 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge3.txt onoise_spectrum
noise v(i4) Vh4 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge4.txt onoise_spectrum
noise v(i5) Vh5 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge5.txt onoise_spectrum
noise v(i6) Vh6 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge6.txt onoise_spectrum
noise v(i7) Vh7 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge7.txt onoise_spectrum
noise v(i8) Vh8 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge8.txt onoise_spectrum
noise v(i9) Vh9 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge9.txt onoise_spectrum
noise v(i10) Vh10 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge10.txt onoise_spectrum
noise v(i11) Vh11 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge11.txt onoise_spectrum
noise v(i12) Vh12 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge12.txt onoise_spectrum
noise v(i13) Vh13 dec 2 $fstart $fstop
setplot previous
wrdata noise_divedge13.txt onoise_spectrum
else
save v(in) v(xmmd.inb) v(xmmd.ck0) v(xmmd.xc0.fob) v(xmmd.ck1) v(xmmd.xc1.fob) v(xmmd.ck2) v(xmmd.xc2.fob) v(xmmd.ck3) v(xmmd.xc3.fob) v(xmmd.last) v(xmmd.lastb) v(out) v(pfd_y)
run
wrdata divedge.txt v(in) v(xmmd.inb) v(xmmd.ck0) v(xmmd.xc0.fob) v(xmmd.ck1) v(xmmd.xc1.fob) v(xmmd.ck2) v(xmmd.xc2.fob) v(xmmd.ck3) v(xmmd.xc3.fob) v(xmmd.last) v(xmmd.lastb) v(out) v(pfd_y)
end
rusage time
.endc
.end
