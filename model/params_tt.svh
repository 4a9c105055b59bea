// Block figures of coot_model at tt, 0.7 V, from the transistor benches (SI units)

// reference
localparam real F_REF = 26e6;

// VCO bands at VCTRL_REF, 25 C
// Bands 0, 20 to 25 and 31 are the band search of the loop bench at tt (one period at 0.32 V each).
// The other bands were never measured at 25 C. They are interpolated between those bands along the
// shape of the vco bench's tt tables at -40 and 125 C (mean of the two at 0.32 V).
localparam real VCTRL_REF = 0.32;
real BAND_F0 [0:31] = '{
  4.1459e+08, 4.3075e+08, 4.4680e+08, 4.6268e+08, 4.7846e+08, 4.9405e+08, 5.0959e+08, 5.2494e+08,
  5.4024e+08, 5.5542e+08, 5.7048e+08, 5.8544e+08, 6.0033e+08, 6.1510e+08, 6.2979e+08, 6.4435e+08,
  6.5890e+08, 6.7332e+08, 6.8766e+08, 7.0191e+08, 7.1612e+08, 7.3006e+08, 7.4390e+08, 7.5765e+08,
  7.7121e+08, 7.8478e+08, 7.9818e+08, 8.1162e+08, 8.2493e+08, 8.3818e+08, 8.5134e+08, 8.6444e+08
};

// VCO gain per band, Hz/V
// Band 22 is the least-squares slope of the loop bench's oscillator table at tt (0.25 to 0.40 V,
// 695.8 to 810.3 MHz). No other band was measured at 25 C. They follow band 22 in proportion to
// frequency, weighted by the gain-to-frequency ratio of each band in the vco bench's tt tables.
real BAND_KV [0:31] = '{
  4.5730e+08, 4.7370e+08, 4.9010e+08, 5.0550e+08, 5.2120e+08, 5.3670e+08, 5.5200e+08, 5.6700e+08,
  5.8140e+08, 5.9630e+08, 6.1070e+08, 6.2490e+08, 6.3860e+08, 6.5240e+08, 6.6620e+08, 6.8000e+08,
  6.9280e+08, 7.0620e+08, 7.1910e+08, 7.3180e+08, 7.4450e+08, 7.5680e+08, 7.6860e+08, 7.8070e+08,
  7.9240e+08, 8.0390e+08, 8.1520e+08, 8.2680e+08, 8.3790e+08, 8.4880e+08, 8.5970e+08, 8.7030e+08
};

// control range of the vco bench; the VCO is not characterised outside it
localparam real VCTRL_MIN = 0.20;
localparam real VCTRL_MAX = 0.45;

// filter preset, design value (vpre is not reported by any bench)
localparam real VPRE = 0.32;

// charge pump, pfdcp bench at tt
// Icp is (icp + 1) x ICP_STEP. CP_MISMATCH is (up - dn) over their mean, the worst from 0.20 to
// 0.45 V. TRIM_STEP is Icp/268 at icp code 10 (110 uA), from the pump's sizing, and the bench's
// 0.33 ps move of the balance point a step agrees with it over the 86 ps reset.
localparam real ICP_STEP = 10e-6;
localparam real TRIM_STEP = 0.41e-6;
localparam real CP_MISMATCH = -0.0067;

// loop filter, the lf subcircuit at nominal R and C
localparam real R1 = 2.5e3;
localparam real C1 = 390e-12;
localparam real C2 = 26e-12;

// PFD, pfdcp bench at tt: reset pulse and the worse of two mismatch draws of the arbiter
localparam real PFD_RESET = 86.0e-12;
localparam real ARBITER_OFFSET = -0.5e-12;

// divider, in to out of the mmd at 737.28 MHz in the loop bench's fit at tt
localparam real DIV_DELAY = 124.1e-12;

// bias, ok after en in the pfdcp bench at tt (the cold-ramp start-up of the same bench is 0.95 us)
localparam real BIAS_SETTLE = 1.28e-6;

// DTC cell delay, linear in gain
// Chord between the loop bench's trim decks at gain 120 and 152 (ranges 1151.8 and 1373.2 ps,
// no mismatch), divided by the 15.97 cells that code 511 spans. It holds near the 737.28 MHz trim
// (gain 150) only. The DAC is far from linear: the dtc bench at tt put the 2.4 ns range at gains
// 213 to 235 and 0.78 ns at gain 0, which this line does not reach.
localparam real DTC_CELL_AT_GAIN0 = 20.14e-12;
localparam real DTC_CELL_SLOPE = 0.4332e-12;

// fine full scale over one cell, dtc bench at tt (151.77 against 151.59 ps, at the 2.4 ns trim)
localparam real DTC_FINE_RATIO = 1.0012;

// delay at code 0, loop bench trim deck at gain 150
localparam real DTC_OFFSET = 250.4e-12;

// Cell mismatch, dtc bench at tt, seed 1, gain 217 (tap to tap over 32 edges, less the mean of
// cells 0 to 14, sigma 0.42 %). Scaled from the 152.1 ps cell there to the 84.9 ps cell at gain
// 150, because the mismatch is a share of the cell. Cell 15 feeds only tap 16, which clocks the
// retime flops and is never selected, so it carries no error here.
real DTC_TAP_ERR [0:15] = '{
  -0.33e-12, 0.68e-12, 0.21e-12, -0.35e-12, -0.23e-12, 0.01e-12, -0.65e-12, 0.35e-12,
  0.49e-12, 0.09e-12, -0.18e-12, 0.31e-12, 0.19e-12, -0.33e-12, -0.26e-12, 0.0
};
