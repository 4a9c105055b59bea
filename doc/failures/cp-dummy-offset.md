# Charge pump: dummy-node offset moved the balance with vctrl

## Seen
With the pump's DC mismatch flattened (a copy of the middle trim in the replica, see the static-offset note), the
balance point of the `pfdcp` balance testbench still ran +1.48, -1.62 and -3.42 ps at 0.20, 0.32
and 0.45 V at ss. Waveforms at ss showed the source nodes jump at every steering edge: nsp rose
from 0.31 to 0.40 V at 0.20 V, nsn fell from 0.36 to 0.21 V at 0.45 V. Complementary switches,
slvt switches, a make-before-break drive and smaller switches all left the spread at 5 ps or more.

## Cause
The dummy buffer held vdum 7.6 mV above vctrl at 0.20 V and 4.3 mV below it at 0.45 V (ss, idle
pump, DC operating point). Where a steering switch sits in triode (the NMOS pair at low vctrl, the
PMOS pair at high vctrl) its source node follows the drain. So each steering edge carries the
source node's capacitance times that offset between vdum and vctrl, about 0.3 ps of balance a
millivolt at ss. The old buffer was two five-transistor followers in parallel. At either end of the
range one pair runs out of headroom, and the other has a mirror whose two drains sit at different
voltages, so the offset changes sign over the range.

With vdum from an ideal follower the same copy gave -0.64, -1.96 and -2.07 ps at ss, -1.04,
-1.53 and -1.92 ps at tt and +0.09, -0.59 and -0.87 ps at ff.

## Fix
Each input pair of the buffer now drives its own output device, the NMOS pair a PMOS source and the
PMOS pair an NMOS sink, each sized at the current density of the diode in its pair's mirror. Each
mirror then works at equal drain voltages wherever its pair has the loop. The offset is now -2.2
to +1.5 mV at ss and -1.3 to +0.8 mV at tt, and the balance of that copy was -1.18, -1.91 and
-1.62 ps at ss. Runs: the `pfdcp` balance testbench on copies of the pump at ss (transistors), and
DC operating points of the pump with vctrl held. The `pfdcp` bench on the finished pump (with the
trim copy's centring) is in the static-offset note, which also says why this pump is not yet in the
product.

The buffer now also supplies the DN current while only UP flows. In that state at tt (DC
operating point) the old buffer let vdum fall to 0.02 to 0.06 V over 0.20 to 0.45 V, and the new
one holds it within 4 mV of vctrl. The static bench reads that current as pump power. `cp_power_uw` rose from 128.9 to 169.1 uW at tt, and
it is 171.3 uW at ss (the `pfdcp` bench, transistors).

In the rebuilt pump (commit 8241c3b) the output devices are 16 fins, against the 8-fin diodes of the
mirrors. With 8 fins vdum fell 14.6 mV (tt) to 100 mV (ss) below vctrl at 0.45 V while only UP
flowed, and with 16 fins it stays within 3.7 mV at tt and 19.7 mV at ss (DC operating points). The
idle offset is -1.32 to +0.78 mV at tt, -2.20 to +1.54 mV at ss and -1.06 to +0.44 mV at ff. The
16-fin buffer is lightly damped: in a hand transient at tt and 0.45 V vdum overshoots about 8 mV
when UP stops and rings at about 1.1 GHz, halving each period and within 0.5 mV after about 1.8 ns,
worst at ss and 0.20 V. The balance figures show no harm from it, but a compensation capacitor
inside the buffer has not been tried.
