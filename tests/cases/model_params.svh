// A parameter set for the model's tests, typed in round figures near the model bench's tt
// run (not generated): a transmitter pulse of 0.15 / 0.14 V for 1.0 / 1.1 ns after 0.3 /
// 0.25 ns, a line of 36 ps and gain 0.77, an amplifier of gain 12, 600 ps and clip 0.75 V,
// a coupling of gain 0.86 and 130 ns with kicks of -6 / +7 mV, a decision window of +-46 mV
// about -1 mV, stage gain 2.2 over 640 ps within -0.41..+0.43 V, output delays 0.48 / 0.39 ns,
// a release of 105 ns.
`define OKADROP_DT_PS 1
`define OKADROP_VDD 1.8
`define OKADROP_TX_DLY_RISE_PS 300
`define OKADROP_TX_DLY_FALL_PS 250
`define OKADROP_TX_AMP_POS_V 0.15
`define OKADROP_TX_AMP_NEG_V 0.14
`define OKADROP_TX_WID_POS_PS 1000
`define OKADROP_TX_WID_NEG_PS 1100
`define OKADROP_TX_RAMP_PS 200
`define OKADROP_TX_VCM_V 1.08
`define OKADROP_LINE_DLY_PS 36
`define OKADROP_LINE_GAIN 0.77
`define OKADROP_AMP_GAIN 12
`define OKADROP_AMP_TAU_PS 600
`define OKADROP_AMP_CLIP_V 0.75
`define OKADROP_AMP_REST_V 1.14
`define OKADROP_CPL_GAIN 0.86
`define OKADROP_CPL_TAU_PS 130000
`define OKADROP_CPL_KICK_RISE_V -0.006
`define OKADROP_CPL_KICK_FALL_V 0.007
`define OKADROP_DEC_CENTRE_V -0.001
`define OKADROP_DEC_HALF_V 0.046
`define OKADROP_DEC_GAIN 2.2
`define OKADROP_DEC_TAU_PS 640
`define OKADROP_DEC_X_HI_V 0.43
`define OKADROP_DEC_X_LO_V -0.41
`define OKADROP_DEC_T_RISE_PS 480
`define OKADROP_DEC_T_FALL_PS 390
`define OKADROP_DEC_RELEASE_PS 105000
