coot-pointer post-divider at 1 and output buffer, stage by stage, for the noise budget

* corner and cells
.include header.spice
.include cells.spice
.param mc=0
.option method=trap chgtol=1e-17 abstol=1e-10 rshunt=1e10

* VCO clock, run length and noise band
.param fvco=737.28meg edge=25p trel=1n tstop=4.2n tstep=20p
.param fstart=1k fstop=100meg

* held=0 runs the transient, held=1 holds each stage at the levels the transient gave
.param held=0
* input level of each stage when its output crosses vdd/2, from the transient
.param v1=0.35 v2=0.35 v3=0.35 v4=0.35 v5=0.35 v6=0.35 v7=0.35 v8=0.35 v9=0.35 v10=0.35

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock with real edges behind 200 ohm into a kit inverter, as the VCO output
Vvco vco_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fvco-edge} {1/fvco})
Rvco vco_src vco_g 200
Cw_vco_g vco_g 0 {cwire}
NPvco vco vco_g vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
NMvco vco vco_g 0 0 nmos_lvt nfin=4 l=21n delvtrand={mc*agauss(0,sigvt,1)/sqrt(4)}
Cw_vco vco 0 {cwire}

* post-divider at 1, released from reset, into the buffer and the 250 fF converter pin
Vrst rstb 0 pwl(0 0 {trel} 0 {trel+edge} {vdd})
Xpd vdd 0 vco 0 0 0 rstb pd_out postdiv
Xbuf vdd 0 pd_out en clk_out outbuf
Cpin clk_out 0 250f
Cw_rstb rstb 0 {cwire}
Cw_pd_out pd_out 0 {cwire}
Cw_clk_out clk_out 0 {cwire}

* Each stage of the rising output edge on its own, its input at the level it has when its output
* crosses vdd/2 and its output held there, so the hold carries the stage's charging current and
* device noise. The gates' other inputs sit at their enabling levels, and the buffer's stages are
* held at their internal nodes.
Xe1 vdd 0 a1 y1 postdiv_inv2
Va1 a1 0 {v1}
Vh1 y1 0 dc {vdd/2} ac 1
H1 i1 0 Vh1 1
Xe2 vdd 0 a2 y2 postdiv_inv2
Va2 a2 0 {v2}
Vh2 y2 0 dc {vdd/2} ac 1
H2 i2 0 Vh2 1
Xe3 vdd 0 a3 vdd y3 postdiv_nand2
Va3 a3 0 {v3}
Vh3 y3 0 dc {vdd/2} ac 1
H3 i3 0 Vh3 1
Xe4 vdd 0 a4 vdd vdd y4 postdiv_nand3
Va4 a4 0 {v4}
Vh4 y4 0 dc {vdd/2} ac 1
H4 i4 0 Vh4 1
Xe5 vdd 0 a5 0 y5 postdiv_nor2
Va5 a5 0 {v5}
Vh5 y5 0 dc {vdd/2} ac 1
H5 i5 0 Vh5 1
Xe6 vdd 0 a6 0 y6 postdiv_nor2
Va6 a6 0 {v6}
Vh6 y6 0 dc {vdd/2} ac 1
H6 i6 0 Vh6 1
Xe7 vdd 0 a7 vdd o7 outbuf
Va7 a7 0 {v7}
Vh7 xe7.x 0 dc {vdd/2} ac 1
H7 i7 0 Vh7 1
Xe8 vdd 0 0 vdd o8 outbuf
Va8 xe8.x 0 {v8}
Vh8 xe8.y 0 dc {vdd/2} ac 1
H8 i8 0 Vh8 1
Xe9 vdd 0 0 vdd o9 outbuf
Va9 xe9.y 0 {v9}
Vh9 xe9.z 0 dc {vdd/2} ac 1
H9 i9 0 Vh9 1
Xe10 vdd 0 0 vdd y10 outbuf
Va10 xe10.z 0 {v10}
Vh10 y10 0 dc {vdd/2} ac 1
H10 i10 0 Vh10 1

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
* A noise analysis leaves its integrated plot current, so the spectrum is the one before it.
noise v(i1) Vh1 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge1.txt onoise_spectrum
noise v(i2) Vh2 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge2.txt onoise_spectrum
noise v(i3) Vh3 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge3.txt onoise_spectrum
noise v(i4) Vh4 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge4.txt onoise_spectrum
noise v(i5) Vh5 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge5.txt onoise_spectrum
noise v(i6) Vh6 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge6.txt onoise_spectrum
noise v(i7) Vh7 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge7.txt onoise_spectrum
noise v(i8) Vh8 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge8.txt onoise_spectrum
noise v(i9) Vh9 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge9.txt onoise_spectrum
noise v(i10) Vh10 dec 2 $fstart $fstop
setplot previous
wrdata noise_outedge10.txt onoise_spectrum
else
save v(vco) v(xpd.inb) v(xpd.ck) v(xpd.a0) v(xpd.o1) v(xpd.mb) v(pd_out) v(xbuf.x) v(xbuf.y) v(xbuf.z) v(clk_out)
run
wrdata outedge.txt v(vco) v(xpd.inb) v(xpd.ck) v(xpd.a0) v(xpd.o1) v(xpd.mb) v(pd_out) v(xbuf.x) v(xbuf.y) v(xbuf.z) v(clk_out)
end
rusage time
.endc
.end
