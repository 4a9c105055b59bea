coot-pointer bias output currents with mismatch, one seed a run

* ngspice keeps the first seed option it reads and the header sets one, so the seed goes first.
* Change it here to draw another die.
.option seed=1

* corner and cells, as a signoff run leaves them in its spec folder
.include header.spice
.include cells.spice
.param mc=1

Vdd vdd 0 {vdd}

* bias enabled
Xbias vdd 0 vdd ibn_cp ibn_dtc ibn_vco vpre ok bias
Cpre vpre 0 1p

* The receivers' diodes (pump NDIO, DTC NNib, VCO NNibn) carry no mismatch here, so the spread
* read is the bias block's own.
Vmcp ibn_cp lcp 0
Vmdtc ibn_dtc ldtc 0
Vmvco ibn_vco lvco 0
NNcp lcp lcp 0 0 nmos_lvt nfin=8 l=42n
NNdtc ldtc ldtc 0 0 nmos_lvt nfin=640 l=42n
NNvco lvco lvco 0 0 nmos_lvt nfin=4 l=42n

.control
op
let icp = i(Vmcp)
let idtc = i(Vmdtc)
let ivco = i(Vmvco)
let supply = -i(Vdd)
let vpre = v(vpre)
let ok = v(ok)
echo ibn_cp_a = $&icp
echo ibn_dtc_a = $&idtc
echo ibn_vco_a = $&ivco
echo supply_a = $&supply
echo vpre_v = $&vpre
echo ok_v = $&ok
.endc
.end
