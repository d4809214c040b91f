// A parameter set for the model's tests, typed in round figures near the model bench's tt
// run (not generated): a transmitter pulse of 0.15 / 0.14 V for 1.0 / 1.1 ns after 0.3 /
// 0.25 ns, a line of 36 ps and gain 0.77, an amplifier of gain 12 and 600 ps with a clamp
// from 0.2 V through 230 ps and a clip at 0.75 V, a coupling of gain 0.86 and 130 ns with
// kicks of 5 mV, a decision window of +-46 mV about -1 mV, a node of gain 2.5 with the pair's
// limits -0.29..+0.32 V, time constants 480 ps up and 335 ps down and a mirror delay of
// 105 ps, the inverter's swing at 12 / 27 V ps, output delays 80 / 10 ps, a release of 105 ns.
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
`define OKADROP_AMP_CLAMP_ON_V 0.2
`define OKADROP_AMP_CLAMP_TAU_PS 230
`define OKADROP_AMP_REST_V 1.14
`define OKADROP_CPL_GAIN 0.86
`define OKADROP_CPL_TAU_PS 130000
`define OKADROP_CPL_KICK_V 0.005
`define OKADROP_DEC_CENTRE_V -0.001
`define OKADROP_DEC_HALF_V 0.046
`define OKADROP_DEC_GAIN 2.5
`define OKADROP_DEC_PAIR_HI_V 0.32
`define OKADROP_DEC_PAIR_LO_V -0.29
`define OKADROP_DEC_TAU_UP_PS 480
`define OKADROP_DEC_TAU_DN_PS 335
`define OKADROP_DEC_MIRROR_DLY_PS 105
`define OKADROP_DEC_INV_RISE_VPS 12
`define OKADROP_DEC_INV_FALL_VPS 27
`define OKADROP_DEC_T_RISE_PS 80
`define OKADROP_DEC_T_FALL_PS 10
`define OKADROP_DEC_RELEASE_PS 105000
