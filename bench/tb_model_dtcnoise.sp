coot-pointer DTC cell and bias noise at the ramp's bias point, for the noise budget

* corner and cells
.include header.spice
.include cells.spice
.param mc=0

* gain code, the ramp node's held level, and the noise band
.param gain=150 vramp=0.35
.param fstart=1k fstop=100meg

* At ff the floating pointer nodes leave no operating point without a shunt.
.option rshunt=1e8

* supply and bias, the other two bias outputs in their blocks' diodes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en ibn_cp ibn_dtc ibn_vco vpre ok bias
NNlcp ibn_cp ibn_cp 0 0 nmos_lvt nfin=4 l=42n
NNlvco ibn_vco ibn_vco 0 0 nmos_lvt nfin=4 l=42n

* DTC idle, reference low, code 0 and the retime flops in reset, which gives their latches a
* state (the operating point failed at ff, -40 C with them released)
Vref ref 0 0
Vrst rstb 0 0
Vgain7 gain7 0 {vdd*(floor(gain/128)-2*floor(gain/256))}
Vgain6 gain6 0 {vdd*(floor(gain/64)-2*floor(gain/128))}
Vgain5 gain5 0 {vdd*(floor(gain/32)-2*floor(gain/64))}
Vgain4 gain4 0 {vdd*(floor(gain/16)-2*floor(gain/32))}
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}
Vcode8 code8 0 0
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdtc vdd 0 ref gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibn_dtc rstb out tap16 dtc
Xpfd1 out pfd1 vdd 0 pfd_inv

* A lone cell with its input high and its ramp node held at mid-ramp, its gate line at the DTC's
* vbn from a quiet source, so that its noise is the cell's own. The full DTC has no operating point
* with its reference held high.
Vin in_high 0 {vdd}
Vgate vbn_quiet 0 0.4
Xcell in_high cell_out vbn_quiet vdd 0 dtc_cell
Vhold xcell.s 0 dc {vramp} ac 1
Cw_cell_out cell_out 0 {cwire}

* the cell's current read as a voltage for the noise analysis
Hcell cell 0 Vhold 1
Vfstart pfstart 0 {fstart}
Vfstop pfstop 0 {fstop}

* wire loads
Cw_ibn_cp ibn_cp 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_ok ok 0 {cwire}
Cw_out out 0 {cwire}
Cw_tap16 tap16 0 {cwire}
Cw_pfd1 pfd1 0 {cwire}

.control
op
let value = v(xdtc.vbn)
echo vbn_v = $&value
set vbn = "$&value"
let value = v(xdtc.vbn) + 1m
set vbn_up = "$&value"
let value = v(pfstart)
set fstart = "$&value"
let value = v(pfstop)
set fstop = "$&value"

* gate line, common to every cell, with the gain DAC and its reference behind it
* A noise analysis leaves its integrated plot current, so the spectrum is the one before it.
noise v(xdtc.vbn) Vhold dec 2 $fstart $fstop
setplot previous
wrdata noise_dtc_vbn.txt onoise_spectrum

* the lone cell at the DTC's gate voltage, then 1 mV above it for its gm
alter Vgate dc = $vbn
op
let value = -i(Vhold)
echo cell_a = $&value
set cell = "$&value"
noise v(cell) Vhold dec 2 $fstart $fstop
setplot previous
wrdata noise_dtc_cell.txt onoise_spectrum
alter Vgate dc = $vbn_up
op
let value = (-i(Vhold) - $cell) / 1m
echo cell_gm_a_per_v = $&value
rusage time
.endc
.end
