coot-pointer charge pump currents, filter values and pump noise, for the loop model

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* pump codes, and the control voltages of the current points besides vpre
.param icp=10 trim=16
.param vlow=0.20 vhigh=0.45
.param fstart=1k fstop=100meg

* The 10 Gohm shunts let the operating point of the pump's switches converge at the fast corner.
.option method=trap rshunt=1e10

* supplies and bias, the other bias outputs in their receivers' diodes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NNdtc ibn_dtc ibn_dtc 0 0 nmos_lvt nfin=8 l=42n
NNvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=8 l=42n

* pump inputs, set from the control section
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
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

* pump into a held control voltage, its current read as a voltage for .noise
Vc vctrl 0 dc 0.32 ac 1
Xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 ibn_cp preset vpre vctrl cp
Hsense isense 0 Vc 1

* loop filter on its own, its port open
Ilf 0 lfin dc 0 ac 1
Xlf lfin 0 lf

* the control voltages, readable from the control section
Vlow plow 0 {vlow}
Vhigh phigh 0 {vhigh}
Vfstart pfstart 0 {fstart}
Vfstop pfstop 0 {fstop}

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}

.control
op
* values as variables, because each analysis opens a new plot
let vh = v(vdd)
set on = "$&vh"
let value = v(plow)
set vlow = "$&value"
let value = v(vpre)
set vmid = "$&value"
let value = v(phigh)
set vhigh = "$&value"
let value = v(pfstart)
set fstart = "$&value"
let value = v(pfstop)
set fstop = "$&value"
let value = v(vpre)
echo vpre_v = $&value
let value = v(vdd)
echo vdd_v = $&value
let value = @r.xlf.r1[resistance]
echo r1_ohm = $&value
let value = @c.xlf.c1[capacitance]
echo c1_f = $&value
let value = @c.xlf.c2[capacitance]
echo c2_f = $&value

* UP alone and DN alone at three control voltages
alter Vc dc = $vlow
alter Vup dc = $on
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $on
op
let value = i(Vc)
echo iup_low = $&value
alter Vup dc = 0
alter Vupb dc = $on
alter Vdn dc = $on
alter Vdnb dc = 0
op
let value = -i(Vc)
echo idn_low = $&value
alter Vc dc = $vmid
alter Vup dc = $on
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $on
op
let value = i(Vc)
echo iup_mid = $&value
alter Vup dc = 0
alter Vupb dc = $on
alter Vdn dc = $on
alter Vdnb dc = 0
op
let value = -i(Vc)
echo idn_mid = $&value
alter Vc dc = $vhigh
alter Vup dc = $on
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $on
op
let value = i(Vc)
echo iup_high = $&value
alter Vup dc = 0
alter Vupb dc = $on
alter Vdn dc = $on
alter Vdnb dc = 0
op
let value = -i(Vc)
echo idn_high = $&value

* current codes at the preset level
alter Vc dc = $vmid
alter Vicp4 dc = 0
alter Vicp3 dc = 0
alter Vicp2 dc = 0
alter Vicp1 dc = 0
alter Vicp0 dc = 0
op
let value = -i(Vc)
echo idn_code0 = $&value
alter Vicp4 dc = $on
alter Vicp3 dc = $on
alter Vicp2 dc = $on
alter Vicp1 dc = $on
alter Vicp0 dc = $on
op
let value = -i(Vc)
echo idn_code31 = $&value
alter Vicp4 dc = 0
alter Vicp3 dc = $on
alter Vicp2 dc = 0
alter Vicp1 dc = $on
alter Vicp0 dc = 0

* trim one step either side of its middle
alter Vup dc = $on
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $on
alter Vtrim4 dc = 0
alter Vtrim3 dc = $on
alter Vtrim2 dc = $on
alter Vtrim1 dc = $on
alter Vtrim0 dc = $on
op
let value = i(Vc)
echo iup_trim15 = $&value
alter Vtrim4 dc = $on
alter Vtrim3 dc = 0
alter Vtrim2 dc = 0
alter Vtrim1 dc = 0
alter Vtrim0 dc = $on
op
let value = i(Vc)
echo iup_trim17 = $&value
alter Vtrim4 dc = $on
alter Vtrim3 dc = 0
alter Vtrim2 dc = 0
alter Vtrim1 dc = 0
alter Vtrim0 dc = 0

* output current noise with both sources on, as during the reset pulse, then both off
* A noise analysis leaves its integrated plot current, so the spectrum is the one before it.
alter Vup dc = $on
alter Vupb dc = 0
alter Vdn dc = $on
alter Vdnb dc = 0
noise v(isense) Vc dec 2 $fstart $fstop
setplot previous
wrdata noise_cp_on.txt onoise_spectrum
alter Vup dc = 0
alter Vupb dc = $on
alter Vdn dc = 0
alter Vdnb dc = $on
noise v(isense) Vc dec 2 $fstart $fstop
setplot previous
wrdata noise_cp_off.txt onoise_spectrum

* filter noise at its open port
noise v(lfin) Ilf dec 2 $fstart $fstop
setplot previous
wrdata noise_lf.txt onoise_spectrum
rusage time
.endc
.end
