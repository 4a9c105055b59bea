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

Conditions and inputs
---------------------

.. list-table::
   :header-rows: 1

   * - Condition or input
     - Value
   * - Supply
     - 0.7 V ±5 %
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 26 MHz crystal oscillator
   * - Reference phase-noise floor that the jitter figure assumes
     - -150 dBc/Hz at 26 MHz, flat (not simulated), 0.34 ps of the jitter at tt (model bench, whole
       sign-off from a clean clone of commit 0b2feaf)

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
       and 11.6 µA at ss (``pfdcp`` bench), ``ok`` after 1.28 µs at tt (1.60 at ss, 1.05 at ff;
       ``model`` bench), both in the whole sign-off from a clean clone of commit 0b2feaf
       (transistors). ``vpre`` is designed for 0.32 V, the filter preset.
   * - pfd
     - vdd vss refd div rstb up upb dn dnb lead wide
     - Tristate PFD of resettable flops with an RC reset delay (reset pulse 84.3, 111.6 and
       66.4 ps at tt, ss and ff, ``pfdcp`` bench in the whole sign-off from a clean clone of commit 0b2feaf, transistors), a symmetric arbiter
       for ``lead``, and a window detector for ``wide`` designed for about 0.4 ns (the bench checks
       0.3 ns low and 0.5 ns high). A pass gate on each true output matches the flop's output
       inverter, and weak cross-coupled inverters hold up with upb and dn with dnb, because any skew
       within a pair moves the pump's balance by about as much.
   * - cp
     - vdd vss up upb dn dnb icp4..icp0 trim4..trim0 ibn preset vpre vctrl
     - Current steering with a dummy branch and a replica that holds the up and down currents
       equal from 0.20 to 0.45 V (worst mismatch 0.70, 1.90 and 0.90 % at tt, ss and ff at pump
       code 5, ``pfdcp`` bench in the whole sign-off from a clean clone of commit 0b2feaf, transistors). The replica carries a copy of
       the middle trim, so the balance stays flat over vctrl, and each input pair of the dummy
       buffer drives its own output device, which holds the dummy node within about 2 mV of vctrl.
       Icp is (code + 1) × 10 µA. The trim adds or removes up to 6 % of Icp on the UP source, only
       while UP flows.
   * - lf
     - vctrl vss
     - R1 2.5 kΩ in series with C1 390 pF, and C2 26 pF.
   * - vco
     - vdd vss vctrl band4..band0 bypass ibn outp outn
     - Four pseudo-differential starved stages with cross-coupled latches. Each stage has 32 bands
       of fixed starving legs on low-pass filtered, buffered bias lines and one tuning leg a side
       fed by a degenerated, band-switched V-to-I from vctrl. ``bypass`` shorts the filters'
       resistors. Rail-to-rail output buffers.
   * - mmd
     - vdd vss in p4..p0 rstb out
     - Four TSPC 2/3 cells in a Vaucher chain, modulus 16 to 31 on p4..p0.
   * - dtc
     - vdd vss ref gain7..gain0 code8..code0 ibn rstb out tap16
     - Sixteen current-starved cells, a one-hot pointer on code8..code5, a 5-bit fine stage of
       switched loads on a copy of the cell node, an 8-bit bias DAC for the gain on a reference of
       the block's own, and nine retime flops clocked by the falling edge of tap16. ``ibn`` only
       biases the reference's amplifier.
   * - postdiv
     - vdd vss in sel2 sel1 sel0 rstb out
     - Divides by 1, 2, 4, 8 or 16 with a 50 % duty cycle.
   * - outbuf
     - vdd vss in en out
     - Drives the 250 fF converter clock pin.

The level above, ``spice/coot_top.sp``, wires the blocks for the benches.

Ring oscillator bias
~~~~~~~~~~~~~~~~~~~~

Every starving leg of the ring is split in two. The fixed part of each leg (a base leg of 21 units
and the band's legs of 1 to 16 units, 32 pmos and 16 nmos fins a unit) sits on two bias lines, vbn
and vbp. They are copied from a fixed current of about 240 µA through 20- and 40-fin diodes and then
low-passed by 50 kΩ and 400 pF each, a pole near 8 kHz. Each capacitor returns to the rail that its
line's devices reference (vbp's to vdd), so supply noise does not reach their gate drive. The kit
has no capacitor device, so the netlist uses ideal capacitors that stand for metal ones. At an
assumed 2 fF/µm² for a stacked finger capacitor on the lower metals, the two take about 0.4 mm².
MOS capacitors of that size would leak more at 125 °C than the legs do.

The tuning part is one leg a side in each stage (448 pmos and 224 nmos fins) on lines of its own,
vtp and vtn. They carry only the current of a degenerated V-to-I from vctrl, whose legs follow the
band's legs (21 plus the band code, in units of 4 fins and 8 kΩ), so the gain grows with the band's
frequency and the loop's bandwidth holds over the channels. The V-to-I's own 80-fin pmos diode is
vtp. The band switches that connect each band's legs to vbn and vbp have 64-fin pass devices, so
their channel resistance adds little noise.

The sequencer's ``bypass`` output shorts both filter resistors from enable until band search ends,
and again on a channel change and when the bias ``ok`` drops, so band search sees the lines settled
within a fraction of a microsecond. The resistors carry the legs' gate leakage, so once the bypass
opens the lines drop a little and the ring slows. The ``vco`` bench prints both at band 21, 0.33 V.

.. list-table::
   :header-rows: 1

   * - corner
     - largest filter drop, -40 / 125 °C
     - frequency move when the bypass opens, -40 / 125 °C
   * - tt
     - -0.13 / -2.26 mV
     - -0.063 / -0.637 %
   * - ss
     - -0.16 / -2.21 mV
     - -0.065 / -0.585 %
   * - ff
     - -0.10 / -2.19 mV
     - -0.050 / -0.661 %

These are from the ``vco`` bench in the whole sign-off from a clean clone of commit 0b2feaf at each
corner (transistors). The drop builds over
about 20 µs after release, and the loop takes up the move in vctrl, a few millivolts at the Kv below.
That slow move falls in the calibration, though, and it is an open fault (design review case 53).
In the loop model with the drift applied, the offset search reads the loop's lag behind it as pump
offset: at tt the trim ends the calibration 12 codes high, and at ss (-0.64 %) it reaches its rail and
``cal_fail`` latches. The sign-off's model leaves the drift out. Unity-gain followers after the
filters, at sixteen times the fixed current, remove the move (under 0.01 %) and met the jitter row
in the whole sign-off of commit 3d2ca6a at 4.04, 4.39 and 3.64 ps, for about 5 mW more, but that sign-off missed one
logic check on the model at ss, so they are not in this netlist yet (jitter failure note).

DTC gain
~~~~~~~~

The cells' current comes from a reference inside the DTC. A divider of two 200 kΩ resistors gives
vdd/2, and an amplifier sets the gate line of the DAC's PMOS sources so that a reference source of
43 units drives exactly vdd/2 into 8 kΩ. A unit is then about 1 µA at tt. It goes as vdd/R and
holds within a few per cent from -40 to 125 °C, which suits the cells: at a fixed current their
ramp delay moves only a few per cent with temperature, and it grows with the supply. The bias
block's PTAT current only biases the amplifier, so its mirror spread stays out of the span.

The gain DAC is a base of 41 units and 2^i units for bit i. Each source sits on a 48 kΩ/2^i source
resistor (50 mV), which holds the ratios to the resistors and the step at a major carry within about
half a unit (1 sigma; operating points over mismatch seeds, design review case 63), and behind a switch that a set bit opens. The current into the 20-fin diode
vbn is therefore about (296 - code) units, and a higher code gives more delay. The diode mirrors it
to the cells' starving devices at 1:160.

What the DAC has to cover is then the resistors' ±20 %, the process and the supply. The trims sit
near the same codes at every corner: 218 to 222 for 2.4 ns (``dtc`` bench, seeds 1 to 3), 205 for
491.52 MHz and 145 to 152 for 737.28 MHz (``model`` bench, seed 1), and 139 to 142 for 737.28 MHz in
the settling runs, all in the whole sign-off from a clean clone of commit 0b2feaf. Two rows of the design hold the DAC's ends where the cells run fastest and slowest:

.. list-table::
   :header-rows: 1

   * - Row
     - Condition, at tt, ss and ff and both supply ends
     - Limit
     - Worst figure
   * - ``dtc_span_slow``: code 0 to 511 at gain code 255, least over seeds 1 to 3
     - 125 °C, R and C -20 %
     - ≥ 2.4 ns
     - 2.786 ns (ss, 0.665 V)
   * - ``dtc_span_fast``: the same at gain code 0, largest over seeds 1 to 3
     - -40 °C, R and C +20 %
     - ≤ 1.354 ns, 511/512 of the 737.28 MHz period
     - 1.105 ns (ff, 0.735 V)

These are from the ``dtcslow`` and ``dtcfast`` benches in the whole sign-off from a clean clone of
commit 0b2feaf (transistors). With the
bias block disabled the DTC still draws 29 µA at code 0 and 17 µA at code 255 at tt, 27 °C (an
operating point), because the amplifier's tail leakage keeps it regulating, and at 125 °C the idle
block leaks about 0.4 mA, mostly through its ramp loads. A DTC enable would cut both (design review
case 66).

Logic
-----

The logic runs on the 26 MHz reference, apart from the accumulator and the band-search edge counter,
which run on the divider output. Once ``enable`` is set, the sequencer powers the bias, searches the
VCO band with vctrl preset, releases the loop, calibrates the DTC gain by sign-LMS, sets the
charge-pump trim so that the arbiter decides at the loop's balance point, and then counts 64 clean
reference cycles before it asserts ``lock``. Lock needs calibration done, ``cal_fail`` low and the
trim off both rails. A write to N or F while enabled restarts the sequence at the band search, and
a drop of ``ok`` restarts it at the bias step. The ``bypass`` output shorts the resistors of the
VCO's bias-line filters. It is high wherever vctrl is preset, so the lines settle in about 0.2 µs
rather than through the filters' 20 µs time constant.

.. list-table:: Start-up sequence
   :header-rows: 1

   * - Step
     - Duration
     - Action
   * - bias
     - until ``ok``
     - ``en`` high, vctrl preset, ``bypass`` high, dividers held
   * - band search
     - 5 x 75 cycles (14.4 µs)
     - each bit settles for 8 cycles, then divider edges are counted over 64 cycles at modulus N
   * - release
     - 158 cycles (6.1 µs)
     - preset and ``bypass`` released, dividers and PFD held in reset for 2 cycles, both calibration
       loops held
   * - coarse calibration
     - 96 cycles
     - LMS at a coarse step for 80 cycles, then a finer one
   * - offset search
     - 120 cycles
     - binary search of the pump trim with LMS held
   * - fine calibration
     - 96 cycles
     - half a step, then the MU step
   * - second calibration
     - 78 + 176 cycles
     - near-integer words only: a 3 µs wait after the word steps to N + F - 1/8, then calibration
   * - restore
     - 91 cycles (3.5 µs)
     - near-integer words only: F restored, offset tracking from 3 µs
   * - run
     - from 64 clean cycles
     - lock count, offset tracking, LMS tracking unless the word is near-integer

The coarse LMS runs before the offset search because the search needs the PFD error near zero. With
the gain still 5 % off, the error spreads over ±40 ps, and sixteen ``lead`` decisions a step then
left the trim 7 to 14 codes off balance in the logic bench (RTL around the SV model at tt).

A near-integer word (min(F, 2^20 - F) < 2^16, F = 0 included) is calibrated at N + F + 1/8 from release
on and then at N + F - 1/8, so that both calibration words stay at least 1/16 from an integer, where
LMS still sees both signs of the code's offset from mid-scale. The gain freezes at the rounded mean of the two integrators, and ``lock``
stays low until F is restored. The calibration windows are fixed. A DAC that ends a window at code 0
or 255 sets ``cal_fail``, as does a pump trim that the offset loop leaves at code 0 or 31, because no
code then balances the pump. F is still restored, the sequencer keeps the loop running with ``lock``
low, and software sees the cause in STATUS until it clears ``enable`` or writes a new word. Lost lock (``wide`` in 4 cycles
of a 16-cycle window) sets ``lock_lost``, and without relock within 1024 cycles the band search starts
again.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x0
     - CTRL
     - 0 / 1 / 2 / 3 / 4
     - 0 / 1 / 0 / 1 / 1
     - enable, out_en (buffer on once locked), band_manual, lms_on, offset_on
   * - 0x1
     - N
     - 4:0
     - 28
     - integer part, 16 to 30
   * - 0x2
     - F
     - 19:0
     - 374261
     - fraction in units of 2^-20
   * - 0x3
     - SEL
     - 2:0
     - 0
     - post-divider /1, /2, /4, /8, /16 (0 to 4)
   * - 0x4
     - BAND
     - 4:0
     - 16
     - VCO band when band_manual is set
   * - 0x5
     - ICP
     - 4:0
     - 5
     - pump current (ICP + 1) x 10 µA
   * - 0x6
     - GAIN
     - 7:0
     - 150
     - DTC gain preset, loaded at each calibration start
   * - 0x7
     - MU
     - 3:0
     - 4
     - LMS tracking step, 2^MU / 256 of a DAC step
   * - 0x8
     - TRIM
     - 4:0
     - 16
     - pump trim when offset_on is clear
   * - 0xC
     - STATUS
     - 0 to 11, 15:12, 16
     - 0
     - lock, cal_done, cal_fail, trim_rail, near_integer, n_clamped, f_clamped, band_clamped,
       sel_clamped, field_clamped, bias_slow, lock_lost, sequencer state, out_of_range
   * - 0xD
     - LIVE
     - 4:0, 12:8, 23:16
     - 16, 16, 128
     - band, trim and DTC gain in use

A field written out of range takes the nearest legal value and raises its status bit until the next
in-range write. N stops at 30 because N + 1 must fit the 5-bit modulus. A word whose N + F asks for
a VCO outside 450 to 800 MHz (for example N = 30, F = 2^20 - 4096, 805.9 MHz) raises
``out_of_range``, and the sequencer then starts nothing until a word inside the range is written.

The pump code is 5 (60 µA) at all three channels. With the ring's split legs the 737.28 MHz lock band
tunes at 853 MHz/V at tt, 694 at ss and 969 at ff (5 mV steps in the model bench, whole sign-off from a clean clone of commit 0b2feaf), so the
spread of Kv over the corners no longer adds to that of Icp·R1. A ring's gain grows with its
frequency, and the V-to-I's legs follow the band's legs, so Kv/N and with it the bandwidth stay
close over the channels, and one code serves all three.

The schedule is counted from a cold supply ramp. The loop's slow tail after release, or after F is
restored, shrinks about fivefold a microsecond, so the mean phase error is near 1 ps 6 µs after
release and a few picoseconds 3 µs after the restore. In the model bench (SV model fitted on
transistors at the corner, with the RTL, in the whole sign-off from a clean clone of commit 0b2feaf)
lock comes 49.29 µs after enable at near-integer words and 36.02 µs at the channels at tt, and 49.60
and 36.33 µs at ss, with the bias settle taken from a cold
ramp (1.28 µs at tt, 1.60 µs at ss, set by ``ok``). The near-integer calibration is the longest
path. Its first window steps in three gears (half a step, an eighth, then the register's step), and
its second window runs 176 cycles from 3 µs after the word steps, since the gain at the second word
lies about 1.7 DAC steps from the first at ss and the loop's pull-in holds ``lead`` until then. Each
restart of the 64-cycle lock count costs about 2.5 µs. The logic case with two ``wide`` cycles late
in the count locked after 54.29, 53.75 and 53.06 µs on the models fitted at tt, ss and ff by
``signoff sim``, so two restarts still fit in the 60 µs row.

Loop model
----------

The loop model is event-driven real-number SystemVerilog (``model/coot_model.sv``) with the logic of
``coot_logic`` in the same simulation. Each block is one equation:

* the reference edges fall at k/fref, and the DTC delays each one by its offset plus the cell delay
  of the gain code times (tap + fine/32 × the fine ratio), plus the mismatch of the cells passed;
  the code is taken on the falling edge of tap 16, so reference edge j+1 uses code j;
* the PFD raises UP at the delayed reference and DN at the divider edge and resets both a reset
  pulse after the later one; ``lead`` compares the two edges with the arbiter's offset, and ``wide``
  is set when one output is still high 0.4 ns after the first edge;
* the pump drives (code + 1) times its step, with the up/down mismatch and the UP trim, into the
  filter, which is solved exactly between events;
* the VCO frequency is linear in vctrl within each band, clamped to the control range, and the
  dividers find the time at which the phase reaches their count by Newton's method, to 1 fs.

``bench/model.py`` measures the blocks at the corner on transistors (the bands in use, the pump
current and mismatch, the PFD reset and arbiter offset, the DTC transfer of one mismatch seed, the
divider delay, ``.noise`` at the loop's bias points and the ring's impulse sensitivity from 20 charge
kicks), writes the model's parameters, runs the lock and the fraction sweep in the model, and
evaluates the linear loop and the noise budget. Jitter is an estimate from simulated device noise,
because ngspice's devices are silent in transient. The noise budget follows the cell-noise
accumulation law of *Applications of delay-locked loops to frequency synthesis in circuits for mobile
communications* (section 3.2.2 and appendix A), and the spur positions are checked against
f_spur = fref·2^M/(Y·Ph·R) of *Characterisation of the jitter and spectral spreading of the DDPS
circuit* (sections 4.1 and 4.2).

In the whole sign-off from a clean clone, the model bench takes the bandwidth and margin over every
band that the count threshold of band search can select at each channel, each at the gain measured
10 mV either side of its own lock voltage (commit 0b2feaf). It gives at tt 1.170 to 1.289 MHz of
closed-loop bandwidth and 56.6° of margin, a worst spur of -42.7 dBc over the sweep and lock 49.3 µs
after enable at near-integer words, at ss 1.155 to 1.305 MHz, 53.9°, -43.5 dBc and 49.6 µs, and at
ff 1.101 to 1.177 MHz, 55.2°, -43.5 dBc and 49.1 µs. The jitter estimate is 3.52 ps at tt, 3.58 ps
at ss and 3.29 ps at ff, against the 5 ps row, with 0.13 ps at tt from the noise of the DTC's gate
line (its reference, gain DAC and diode) through the cells' gm. The budget takes every device outside the ring's stages through the gate lines
coherently, and refers the lines to vctrl through their gains measured by voltage steps. With the
fixed lines filtered, the ring's common noise is no longer the largest part: the DTC's
deterministic error, the pump, the loop filter's resistor and the V-to-I share the total (jitter
failure note, attempt 5).

The divider's output edge with the PFD's input inverter, and the post-divider at 1 with the output
buffer, are measured stage by stage (``bench/tb_model_divedge.sp`` and ``bench/tb_model_outedge.sp``).
Each stage is held with its input at the level it has when its output crosses vdd/2, and its noise
current over its charging current, for the time the output takes to reach the crossing, gives the
edge's jitter. The divider's edges enter the loop like the reference, and the output path adds
outside it. The bias block's noise is already in the pump, DTC bias and VCO rows, whose decks hold
the bias block, and the DTC's retime flops settle the code before the reference edge enters the
line. The phase noise by source at tt (``doc/phase_noise.png``) is generated by ``make budget
CORNER=tt`` from the model bench's run.

The same bench runs the logic bench's 18 cases on the
model it fitted: none fails at any corner.

In the whole sign-off from a clean clone (commit 0b2feaf, transistors against the model), the
settling run fills the same model from its own fits and runs its response to the same 300 ps phase
step. The two agree within 1.55 % of the peak error at tt, 1.53 % at ss and 0.99 % at ff. The DTC's
gain is preset where 511/32 of its mean cell (tap 0 to tap 15 of a trim deck) meets 511/512 of a
period, because that slope is what sign-LMS settles on: the range from code 0 to 511 runs 0.2 to
0.3 % longer through the fine stage's full scale. The run less the model's response with an ideal
DTC, fitted against each cycle's code, gives the DTC's range error (+0.120, +0.042 and -0.042 % at
tt, ss and ff, against ±0.5 %). The loop's static offset at the middle pump trim is read by the
``hold`` bench in the same sign-off, a second run of the same deck started in lock, where the line
through each cycle's pump charge against its time error crosses zero: +0.13 and +0.57 ps at tt and
ss and -0.02 ps at ff, against ±2 ps. The step run's own fit in the same sign-off reads more (+1.17 and +2.28 ps at tt and ss),
because while the divider leads by tens of picoseconds the pump's DN side charges as if the balance
sat about 2.5 ps later, and the fit takes that into its offset. The ``pfdcp`` bench of the sign-off of commit 16fa298 measures the
balance of the PFD and pump directly, with refd and div from kit inverters, at 0.20, 0.32 and
0.45 V: -0.14, -0.37 and -0.36 ps at tt, +0.66, +0.04 and +0.10 ps at ss, +0.80, +0.19 and +0.11 ps
at ff. The loop reads up to a picosecond above it, because the DTC's 1.5 to 1.9 ps output edge
crosses vdd/2 ahead of the PFD's own threshold by more than the divider's slower edge does. With
the DTC gain three codes off its trim at tt (``make loop-gain-off`` on commit 0b2feaf), the range error read +1.816 % while the lock
rows still passed (57.6 ps, drift 10.1 ps), and with the pump trim 11 codes up (``make loop-trim-off`` on the same commit) the offset read +4.96 ps, so each row shows its own
fault.

Results
-------

The measured figures, each with the run that made it and whether it came from transistors or a
behavioural stand-in, are tabulated in the README. The open rows are in ``signoff/pending``.
