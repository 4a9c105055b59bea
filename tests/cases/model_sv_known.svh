// Round figures for the known-answer tests of coot_model
localparam real F_REF = 26e6;
localparam real VCTRL_REF = 0.30;
real BAND_F0 [0:31] = '{
  400e6, 410e6, 420e6, 500e6, 440e6, 450e6, 460e6, 470e6, 480e6, 490e6, 500e6, 510e6, 520e6, 530e6, 540e6, 550e6,
  560e6, 570e6, 580e6, 590e6, 600e6, 610e6, 620e6, 630e6, 640e6, 650e6, 660e6, 670e6, 680e6, 690e6, 700e6, 710e6
};
real BAND_KV [0:31] = '{
  5e8, 5e8, 5e8, 1e9, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8,
  5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8, 5e8
};
localparam real VCTRL_MIN = 0.20;
localparam real VCTRL_MAX = 0.45;
localparam real VPRE = 0.40;
localparam real ICP_STEP = 10e-6;
localparam real TRIM_STEP = 0.4e-6;
localparam real CP_MISMATCH = 0.0;
localparam real R1 = 2.5e3;
localparam real C1 = 390e-12;
localparam real C2 = 26e-12;
localparam real PFD_RESET = 80e-12;
localparam real ARBITER_OFFSET = 0.0;
localparam real DIV_DELAY = 100e-12;
localparam real BIAS_SETTLE = 1e-6;
localparam real DTC_CELL_AT_GAIN0 = 100e-12;
localparam real DTC_CELL_SLOPE = 1e-12;
localparam real DTC_FINE_RATIO = 1.02;
localparam real DTC_OFFSET = 200e-12;
real DTC_TAP_ERR [0:15] = '{
  1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12, 9e-12, 10e-12, 11e-12, 12e-12, 13e-12, 14e-12, 15e-12, 0.0
};
