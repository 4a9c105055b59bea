coot-pointer ring VCO stage device noise into p1 with the ring held at one point of its cycle

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point, and the ring's node voltages at one instant of its cycle
.param band=22 vctrl=0.32
.param vp1=0.35 vp2=0.35 vp3=0.35 vp4=0.35 vn1=0.35 vn2=0.35 vn3=0.35 vn4=0.35
.param fstart=1k fstop=100meg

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
* The cells behind them are inverters of the same clock-input size into 1 fF, because their
* dynamic nodes have no DC solution.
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

* ring held, the current into p1 read as a voltage
Vhp1 xvco.p1 0 {vp1}
Vhp2 xvco.p2 0 {vp2}
Vhp3 xvco.p3 0 {vp3}
Vhp4 xvco.p4 0 {vp4}
Vhn1 xvco.n1 0 {vn1}
Vhn2 xvco.n2 0 {vn2}
Vhn3 xvco.n3 0 {vn3}
Vhn4 xvco.n4 0 {vn4}
Hsense sense 0 Vhp1 1

* gate lines held for AC
* Every device outside the stages reaches all four stages at once through these lines, so the line
* deck takes that noise through the lines' gains instead. Here only the ring's own devices reach p1.
Caclvbn xvco.vbn 0 1
Caclvbp xvco.vbp 0 1
Caclgn4 xvco.gn4 0 1
Caclgn3 xvco.gn3 0 1
Caclgn2 xvco.gn2 0 1
Caclgn1 xvco.gn1 0 1
Caclgn0 xvco.gn0 0 1
Caclgp4 xvco.gp4 0 1
Caclgp3 xvco.gp3 0 1
Caclgp2 xvco.gp2 0 1
Caclgp1 xvco.gp1 0 1
Caclgp0 xvco.gp0 0 1
Caclvtn xvco.vtn 0 1
Caclvtp xvco.vtp 0 1
Vfstart pfstart 0 {fstart}
Vfstop pfstop 0 {fstop}

.control
op
let value = i(Vhp1)
echo ip1_a = $&value
let value = v(pfstart)
set fstart = "$&value"
let value = v(pfstop)
set fstop = "$&value"
* the noise analysis leaves its integrated plot current, so the spectrum is the one before it
noise v(sense) Vctrl dec 2 $fstart $fstop
setplot previous
wrdata noise_vco.txt onoise_spectrum
rusage time
.endc
.end
