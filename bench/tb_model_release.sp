coot-pointer ring VCO fixed lines' move when the filter bypass opens, for the loop model's release drift

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* point
.param band=21 vctrl=0.33

* the VCO bench's settings, whose looser vntol and smaller gmin help the operating point
.option method=trap chgtol=1e-17 trtol=3 vntol=1e-5 gmin=1e-15

* supplies
Vdd vdd 0 {vdd}

* bias, the other outputs in their receivers' diodes
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
NNcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=4 l=42n

* control and band code
Vctrl vctrl 0 {vctrl}
Vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}

* bypass shorted, as in band search, then opened by alter
Vbypass bypass 0 {vdd}
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 bypass ibn_vco outp outn vco

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* The operating point leaves the ring wherever it settles, which does not matter here because the
* lines sit on the bias chain and the legs' gates alone. Each drop is the line with the bypass shorted
* less the line with it open.
.control
op
let value = v(xvco.vbn)
set closed_n = "$&value"
let value = v(xvco.vbp)
set closed_p = "$&value"
alter vbypass dc=0
op
let value = $closed_n - v(xvco.vbn)
echo drop_n_v = $&value
let value = $closed_p - v(xvco.vbp)
echo drop_p_v = $&value
let value = @r.xvco.rfn[resistance]
echo rfn_ohm = $&value
let value = @c.xvco.cfn[capacitance]
echo cfn_f = $&value
let value = @r.xvco.rfp[resistance]
echo rfp_ohm = $&value
let value = @c.xvco.cfp[capacitance]
echo cfp_f = $&value
rusage time
.endc
.end
