coot-pointer datasheet
======================

coot-pointer is a fractional-N clock synthesiser for the ADC and DAC clocks of a multi-standard GSM/UMTS
handset transceiver. It runs from the handset's 26 MHz crystal and sets a ring VCO to 491.52, 614.4 or
737.28 MHz. A post-divider by 1, 2, 4, 8 or 16 then gives the converter clock, for example 61.44 MHz
(491.52/8) or 30.72 MHz (491.52/16). The design is pre-layout, on ASAP7 low-threshold FinFETs at
0.7 V ±5 % from -40 to 125 °C.

How it works
------------

A first-order accumulator with a 20-bit fraction swings the multi-modulus divider between N and N+1.
On its own this leaves a sawtooth of phase error at the PFD: after each divider edge the residue r
(a fraction of one VCO period) says how early that edge is. We delay the reference by (1 - r)·Tvco
with a digital-to-time converter, so the PFD sees two aligned edges and the fractional error never
reaches the charge pump.

The DTC is the delay-line phase pointer of *Applications of delay-locked loops to frequency synthesis
in circuits for mobile communications* (Susplugas, 2003, chapter 5, section 5.2.1). In the thesis a
pointer picked one tap of a DLL-locked delay line every cycle, open loop, to build the output phase
directly. Two things change here:

- The pointer sits in the reference path of a closed PLL. It only has to cancel the divider's known
  error, so its errors are filtered by the loop and the VCO sets the output noise.
- A DLL would lock the line to one reference period, but the DTC must span one VCO period, which
  changes with the channel and the corner. Its gain is set instead by a bias DAC that a sign-LMS loop
  trims: the PFD's arbiter tells whether the reference arrived early or late, and the correlation of
  that sign with the code says whether the gain is too high or too low.

Frequency plan
--------------

.. list-table::
   :header-rows: 1

   * - Output
     - N
     - F (20 bits)
     - Error
     - Tvco
   * - 491.52 MHz
     - 18
     - 948558
     - +0.5 Hz
     - 2.035 ns
   * - 614.4 MHz
     - 23
     - 661409
     - -12 Hz
     - 1.628 ns
   * - 737.28 MHz
     - 28
     - 374261
     - +0.7 Hz
     - 1.356 ns

Pipeline
--------

The accumulator register is clocked by the divider output. The addition at divider edge j gives the
residue r_j and the carry c_j. The modulus N + c_j reaches the divider combinationally and sets the
cycle that ends at edge j+1, because the 2/3 cells sample their modulus bit near the end of their
cycle. Edge j+1 is then early by r_j·Tvco. The DTC's retime flops take code_j = 511 - r_j[19:11] on the
falling edge of the line's last tap after reference edge j, when every tap is low, so reference edge
j+1 is delayed by code_j. The code never wraps: r = 0 gives 511, the longest delay.

For example, at 737.28 MHz (N = 28, F = 374261) the residue steps by 0.357 a cycle. An edge with
r = 0.60 arrives 0.81 ns early, and the reference is delayed by code 204, 0.54 ns, against the
1.35 ns for code 511. The PFD sees the same offset on every edge.

Blocks
------

Each block is a hand-written subcircuit in ``spice/``, one a file, with its sizes explained beside
the devices. Buses are flattened with the most significant bit first (``band4`` to ``band0``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Design
   * - bias
     - vdd vss en ibn_cp ibn_dtc ibn_vco vpre ok
     - Self-biased reference on a resistor, with start-up. Three outputs of 10.6 µA at tt and ff
       and 11.6 µA at ss, ``ok`` after 1.28 µs at tt (1.60 at ss, 1.05 at ff), all from the
       ``pfdcp`` bench in the sign-off (transistors); ``vpre`` is designed for 0.32 V, the filter
       preset.
   * - pfd
     - vdd vss refd div rstb up upb dn dnb lead wide
     - Tristate PFD of resettable flops with an RC reset delay (reset pulse 86.0, 110.5 and
       69.8 ps at tt, ss and ff, ``pfdcp`` bench in the sign-off, transistors), a symmetric arbiter
       for ``lead``, and a window detector for ``wide`` designed for about 0.4 ns (the bench checks
       0.3 ns low and 0.5 ns high).
   * - cp
     - vdd vss up upb dn dnb icp4..icp0 trim4..trim0 ibn preset vpre vctrl
     - Current steering with a dummy branch and a replica that holds the up and down currents
       equal from 0.20 to 0.45 V (worst mismatch -0.67, -2.16 and -0.41 % at tt, ss and ff,
       ``pfdcp`` bench in the sign-off, transistors). Icp is (code + 1) × 10 µA. The trim adds or removes up to 6 % of
       Icp on the UP source, only while UP flows.
   * - lf
     - vctrl vss
     - R1 2.5 kΩ in series with C1 390 pF, and C2 26 pF.
   * - vco
     - vdd vss vctrl band4..band0 ibn outp outn
     - Four pseudo-differential starved stages with cross-coupled latches, 32 bands of starving
       legs, a degenerated V-to-I from vctrl, rail-to-rail output buffers.
   * - mmd
     - vdd vss in p4..p0 rstb out
     - Four TSPC 2/3 cells in a Vaucher chain, modulus 16 to 31 on p4..p0.
   * - dtc
     - vdd vss ref gain7..gain0 code8..code0 ibn rstb out tap16
     - Sixteen current-starved cells, a one-hot pointer on code8..code5, a 5-bit fine stage of
       switched loads on a copy of the cell node, an 8-bit bias DAC for the gain, and nine retime
       flops clocked by the falling edge of tap16.
   * - postdiv
     - vdd vss in sel2 sel1 sel0 rstb out
     - Divides by 1, 2, 4, 8 or 16 with a 50 % duty cycle.
   * - outbuf
     - vdd vss in en out
     - Drives the 250 fF converter clock pin.

The level above, ``spice/coot_top.sp``, wires the blocks for the benches.

Results
-------

The measured figures, each with the run that made it and whether it came from transistors or a
behavioural stand-in, are tabulated in the README. The open rows are in ``signoff/pending``.
