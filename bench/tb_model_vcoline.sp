coot-pointer ring VCO bias noise on the legs' gate lines, referred to vctrl through each line's gain

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point
.param band=21 vctrl=0.32
.param fstart=1k fstop=100meg

* Each line's share of the ring gain, its frequency gain over Kv. The fixed lines, their
* band-switched copies and the tuning lines drive every stage at once, so the lines' noise is summed
* here with its sign.
.param wvbn=0 wvbp=0 wvtn=0 wvtp=0
.param wgn4=0 wgn3=0 wgn2=0 wgn1=0 wgn0=0
.param wgp4=0 wgp3=0 wgp2=0 wgp1=0 wgp0=0

* the VCO bench's settings, whose looser vntol and smaller gmin help the operating point
.option method=trap chgtol=1e-17 trtol=3 vntol=1e-5 gmin=1e-15

* supplies
Vdd vdd 0 {vdd}
Vvco vdd_vco 0 {vdd}

* bias, the other outputs in their receivers' diodes
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
NNcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n

* control and band code
Vctrl vctrl 0 dc {vctrl} ac 1
Vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}

* fixed-line filters in use, as in lock
Vbypass bypass 0 0
Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco

* loads, the divider's and the post-divider's input stages
Xmmdin1 vdd 0 outp mmd_inb mmd_inv2
Xmmdin2 vdd 0 mmd_inb mmd_ck mmd_inv4
NNmmdck mmd_ckb mmd_ck 0 0 nmos_lvt nfin=9 l=21n
NPmmdck mmd_ckb mmd_ck vdd vdd pmos_lvt nfin=9 l=21n
Cmmdck mmd_ckb 0 {1f*cscale}
Xpdin1 vdd 0 outn pd_inb postdiv_inv2
Xpdin2 vdd 0 pd_inb pd_ck postdiv_inv2
NNpdck pd_ckb pd_ck 0 0 nmos_lvt nfin=5 l=21n
NPpdck pd_ckb pd_ck vdd vdd pmos_lvt nfin=6 l=21n
Cpdck pd_ckb 0 {1f*cscale}

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_mmd_inb mmd_inb 0 {cwire}
Cw_mmd_ck mmd_ck 0 {cwire}
Cw_mmd_ckb mmd_ckb 0 {cwire}
Cw_pd_inb pd_inb 0 {cwire}
Cw_pd_ck pd_ck 0 {cwire}
Cw_pd_ckb pd_ckb 0 {cwire}

* ring held at mid-rail, where every leg conducts
* The lines see only the legs' gates, so the held point sets little more than their load.
Vhp1 xvco.p1 0 {vdd/2}
Vhp2 xvco.p2 0 {vdd/2}
Vhp3 xvco.p3 0 {vdd/2}
Vhp4 xvco.p4 0 {vdd/2}
Vhn1 xvco.n1 0 {vdd/2}
Vhn2 xvco.n2 0 {vdd/2}
Vhn3 xvco.n3 0 {vdd/2}
Vhn4 xvco.n4 0 {vdd/2}

* lines weighted into an equivalent control voltage
Bref ref 0 v={wvbn*v(xvco.vbn)+wvbp*v(xvco.vbp)+wvtn*v(xvco.vtn)+wvtp*v(xvco.vtp)
+ +wgn4*v(xvco.gn4)+wgn3*v(xvco.gn3)+wgn2*v(xvco.gn2)+wgn1*v(xvco.gn1)+wgn0*v(xvco.gn0)
+ +wgp4*v(xvco.gp4)+wgp3*v(xvco.gp3)+wgp2*v(xvco.gp2)+wgp1*v(xvco.gp1)+wgp0*v(xvco.gp0)}
Vfstart pfstart 0 {fstart}
Vfstop pfstop 0 {fstop}

.control
op
let value = v(xvco.vbn)
echo vbn_v = $&value
let value = v(xvco.vbp)
echo vbp_v = $&value
let value = v(xvco.vtn)
echo vtn_v = $&value
let value = v(xvco.vtp)
echo vtp_v = $&value
let value = v(pfstart)
set fstart = "$&value"
let value = v(pfstop)
set fstop = "$&value"
* one summary a point, so every device's own spectrum is kept
noise v(ref) Vctrl dec 5 $fstart $fstop 1
setplot previous
set filetype=ascii
write noise_line.raw
rusage time
.endc
.end
