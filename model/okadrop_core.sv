// okadrop_core: real-number model of the okadrop link IP, for the chip's simulations and for
// long eye records in Icarus (iverilog -g2012).
//
// One module a block, as the transistors have them: okadrop_tx_top (pre-buffer, delay line and
// stacked switches, din to the line), okadrop_rxamp (the amplifier), okadrop_schmitt (the
// coupling and the decision), and okadrop_core over them with okadrop_core's own ports. The
// line is bench side (model/okadrop_line.sv), as okadrop_line is in the SPICE benches.
//
// Every figure of the circuit comes in through okadrop_params.svh, which the model's command
// (model/okadrop_model.py) writes at each corner from that corner's block runs; the model
// holds no circuit figure of its own. Units: time in ps (the timescale), voltage in V.
// Differential line and amplifier voltages are p - n.
//
// Memory where the circuit has it: the amplifier's pole, its clamp and its clip, the coupling's
// high-pass with its kick at each flip, the decision node's poles and swing (a pulse too small
// or too short is lost; a node left far out by the last pulse decides late), the mirror's
// delay on the node's pull-up, the decision inverter's swing, and the transmitter's pulses cut
// short by the next edge.
`timescale 1ps/1fs
`include "okadrop_params.svh"

// The transmitter, din to the line's near end. Each din edge launches one signed pulse of the
// differential near-end voltage vd = txp - txn: after the edge's delay (din at vdd/2 to vd at
// half the pulse's peak) vd ramps to +AMP_POS (rising din) or -AMP_NEG (falling din) at AMP/RAMP
// per ps, holds for the pulse's width (FWHM), and ramps back to 0. A new edge ends the pulse in
// flight: the new pulse's ramp starts from where vd is (the switches of the old pulse open as
// the data switches flip). The common mode rests at VCM.
module okadrop_tx_top #(
    parameter real DT       = `OKADROP_DT_PS,
    parameter real DLY_RISE = `OKADROP_TX_DLY_RISE_PS,
    parameter real DLY_FALL = `OKADROP_TX_DLY_FALL_PS,
    parameter real AMP_POS  = `OKADROP_TX_AMP_POS_V,
    parameter real AMP_NEG  = `OKADROP_TX_AMP_NEG_V,
    parameter real WID_POS  = `OKADROP_TX_WID_POS_PS,
    parameter real WID_NEG  = `OKADROP_TX_WID_NEG_PS,
    parameter real RAMP     = `OKADROP_TX_RAMP_PS,
    parameter real VCM      = `OKADROP_TX_VCM_V
) (
    input  wire din,
    output real txp,
    output real txn
);
    real vd = 0.0;       // near-end differential voltage
    real target = 0.0;   // level vd ramps toward
    real rate = 0.0;     // V per ps of the ramp in progress
    integer launched = 0;  // edges seen; a pulse's later steps act only while it is the newest

    task automatic pulse(input integer id, input real dly, input real amp, input real wid);
        begin
            #(dly - RAMP / 2.0);
            if (id == launched) begin
                target = amp;
                rate = (amp < 0.0 ? -amp : amp) / RAMP;
                #(wid);
                if (id == launched) target = 0.0;
            end
        end
    endtask

    always @(din) begin
        launched = launched + 1;
        if (din === 1'b1)
            fork pulse(launched, DLY_RISE, AMP_POS, WID_POS); join_none
        else if (din === 1'b0)
            fork pulse(launched, DLY_FALL, -AMP_NEG, WID_NEG); join_none
    end

    always #(DT) begin
        if (vd < target) vd = (vd + rate * DT > target) ? target : vd + rate * DT;
        else if (vd > target) vd = (vd - rate * DT < target) ? target : vd - rate * DT;
        txp = VCM + vd / 2.0;
        txn = VCM - vd / 2.0;
    end
endmodule

// The amplifier: one pole, TAU dv/dt = GAIN (rxp - rxn) - v, and the clamp: above CLAMP_ON the
// clamp device across aop/aon conducts and pulls |v| back toward CLAMP_ON through CLAMP_TAU
// (so a pulse that drives the output into the clamp returns from it faster than the loads
// alone would take it), with v held within +-CLIP. Off (en low) its output returns to rest:
// the tail is cut, both loads pull to their rest. aop/aon = REST +- v/2.
module okadrop_rxamp #(
    parameter real DT        = `OKADROP_DT_PS,
    parameter real GAIN      = `OKADROP_AMP_GAIN,
    parameter real TAU       = `OKADROP_AMP_TAU_PS,
    parameter real CLIP      = `OKADROP_AMP_CLIP_V,
    parameter real CLAMP_ON  = `OKADROP_AMP_CLAMP_ON_V,
    parameter real CLAMP_TAU = `OKADROP_AMP_CLAMP_TAU_PS,
    parameter real REST      = `OKADROP_AMP_REST_V
) (
    input  real rxp,
    input  real rxn,
    input  wire en,
    output real aop,
    output real aon
);
    real v = 0.0;
    real k, kc, drive, target;    // exact steps of the pole alone and with the clamp, held input
    initial begin
        k = 1.0 - $exp(-DT / TAU);
        kc = 1.0 - $exp(-DT * (1.0 / TAU + 1.0 / CLAMP_TAU));
    end

    always #(DT) begin
        if (en === 1'b1) begin
            drive = GAIN * (rxp - rxn);
            if (v > CLAMP_ON || v < -CLAMP_ON) begin
                target = (drive / TAU + (v > 0.0 ? CLAMP_ON : -CLAMP_ON) / CLAMP_TAU)
                         / (1.0 / TAU + 1.0 / CLAMP_TAU);
                v = v + (target - v) * kc;
            end else
                v = v + (drive - v) * k;
        end else v = 0.0;
        if (v > CLIP) v = CLIP;
        if (v < -CLIP) v = -CLIP;
        aop = REST + v / 2.0;
        aon = REST - v / 2.0;
    end
endmodule

// The decision, okadrop_schmitt: coupling, a differential stage with hysteresis, the decision
// inverter, the output stage, the enable.
// Coupling: the decision's input vc = cp - cn is the amplifier's differential output through
// the coupling capacitors: a high-pass of time constant CPL_TAU and gain CPL_GAIN (the
// capacitors against the pair's input). Each flip of rxout steps vc by -KICK (a flip to state 1)
// or +KICK (to state 0), then decays with the coupling: the state's own level coupled into the
// input, pushing against the new state (KICK > 0); a flip and the flip back cancel.
// Differential stage: its output x is the decision node sin against the decision inverter's
// trip point. Two currents drive the node, in volts across its load: the pair's,
// DEC_GAIN (vc - CENTRE) limited by its tail to PAIR_LO..PAIR_HI, and the feedback current,
// +DEC_GAIN HALF in state 1 and -DEC_GAIN HALF in state 0 (steered by rxout; it adds beyond the
// tail's limit, so a pulse that leaves a state drives the node only to the tail's limit less
// the feedback, and the state it sets holds it further out). So with vc still x rests at
// DEC_GAIN (vc - CENTRE -+ HALF), state 0 leaves as vc passes CENTRE + HALF and state 1 as it
// passes CENTRE - HALF (the hysteresis). The node's pull-down is the pair device: x falls to
// its level through TAU_DN at once. Its pull-up is the pair's current through the mirror: x
// rises to the level the pair set MIRROR_DLY earlier, through TAU_UP (the rising decision waits
// for the mirror). A pulse that ends before x reaches 0 is lost, and a node left far out by
// the last pulse (the amplifier's tail after a dense stretch) decides late.
// Decision inverter: past its trip point its output swings at a rate that follows x's
// distance past it; the model integrates x (V ps) from its crossing, and the output stage
// switches once the integral reaches INV_RISE (x above 0 in state 0) or INV_FALL (x below 0 in
// state 1). If x returns across 0 first the integral restarts. So a small overdrive, or one
// that grows slowly (a pulse from a node left far out), decides late.
// Output stage: rxout follows T_RISE (T_FALL) after that; the feedback and the kick switch with
// rxout.
// Enable: en low presets rxout = 0 (state 0) and holds vc at 0 (both coupled nodes on their
// bias); the hold releases RELEASE after en rises. Before the first preset the state is
// unknown, and rxout is x.
module okadrop_schmitt #(
    parameter real DT         = `OKADROP_DT_PS,
    parameter real CPL_GAIN   = `OKADROP_CPL_GAIN,
    parameter real CPL_TAU    = `OKADROP_CPL_TAU_PS,
    parameter real KICK       = `OKADROP_CPL_KICK_V,
    parameter real CENTRE     = `OKADROP_DEC_CENTRE_V,
    parameter real HALF       = `OKADROP_DEC_HALF_V,
    parameter real DEC_GAIN   = `OKADROP_DEC_GAIN,
    parameter real PAIR_HI    = `OKADROP_DEC_PAIR_HI_V,
    parameter real PAIR_LO    = `OKADROP_DEC_PAIR_LO_V,
    parameter real TAU_UP     = `OKADROP_DEC_TAU_UP_PS,
    parameter real TAU_DN     = `OKADROP_DEC_TAU_DN_PS,
    parameter real MIRROR_DLY = `OKADROP_DEC_MIRROR_DLY_PS,
    parameter real INV_RISE   = `OKADROP_DEC_INV_RISE_VPS,
    parameter real INV_FALL   = `OKADROP_DEC_INV_FALL_VPS,
    parameter real T_RISE     = `OKADROP_DEC_T_RISE_PS,
    parameter real T_FALL     = `OKADROP_DEC_T_FALL_PS,
    parameter real RELEASE    = `OKADROP_DEC_RELEASE_PS
) (
    input  real aop,
    input  real aon,
    input  wire en,
    output reg  rxout
);
    // The pair's current MIRROR_DLY ago: a ring of its last ND values, one a step.
    localparam integer ND = (MIRROR_DLY / DT < 1.0) ? 1 : $rtoi(MIRROR_DLY / DT + 0.5);
    real pair_buf [0:ND-1];
    integer ip = 0;
    integer j;
    real vc = 0.0;        // the decision's input, cp - cn
    real va_last = 0.0;   // the amplifier's output at the last step
    real x = 0.0;         // the decision node against its trip point
    real q = 0.0;         // the decision inverter's swing: x's integral past its trip point, V ps
    real pair, fb, down, up, ku, kd, a;
    reg held = 1'b1;      // coupled nodes held on their bias
    reg crossed = 1'b0;   // the inverter has swung for the state rxout holds; rxout not flipped
    integer enables = 0;  // en edges seen; a scheduled step acts only for the newest

    initial begin
        a = $exp(-DT / CPL_TAU);
        ku = 1.0 - $exp(-DT / TAU_UP);
        kd = 1.0 - $exp(-DT / TAU_DN);
        for (j = 0; j < ND; j = j + 1) pair_buf[j] = -DEC_GAIN * CENTRE;
        rxout = 1'bx;
    end

    task automatic end_hold(input integer id);
        begin
            #(RELEASE);
            if (id == enables) held = 1'b0;
        end
    endtask

    task automatic flip(input integer id, input reg to, input real dly);
        begin
            #(dly);
            if (id == enables) begin
                rxout = to;
                if (!held) vc = vc + (to ? -KICK : KICK);
                crossed = 1'b0;
                q = 0.0;
            end
        end
    endtask

    always @(en) begin
        enables = enables + 1;   // cancels a pending release or flip
        crossed = 1'b0;
        q = 0.0;
        if (en === 1'b1)
            fork end_hold(enables); join_none
        else begin
            held = 1'b1;
            rxout = 1'b0;
            x = -DEC_GAIN * (CENTRE + HALF);
        end
    end

    always #(DT) begin
        if (held) vc = 0.0;
        else vc = a * vc + CPL_GAIN * (aop - aon - va_last);
        va_last = aop - aon;
        pair = DEC_GAIN * (vc - CENTRE);
        if (pair > PAIR_HI) pair = PAIR_HI;
        if (pair < PAIR_LO) pair = PAIR_LO;
        if (rxout === 1'b0 || rxout === 1'b1) begin
            fb = rxout ? DEC_GAIN * HALF : -DEC_GAIN * HALF;
            down = pair + fb;             // the pair device's level, at once
            up = pair_buf[ip] + fb;       // the mirror's, MIRROR_DLY late
            if (down < x) x = x + (down - x) * kd;
            else if (up > x) x = x + (up - x) * ku;
            if (en === 1'b1 && !crossed) begin
                if ((rxout === 1'b0 && x > 0.0) || (rxout === 1'b1 && x < 0.0)) begin
                    q = q + (x > 0.0 ? x : -x) * DT;
                    if (q >= (rxout ? INV_FALL : INV_RISE)) begin
                        crossed = 1'b1;
                        if (rxout) fork flip(enables, 1'b0, T_FALL); join_none
                        else fork flip(enables, 1'b1, T_RISE); join_none
                    end
                end else
                    q = 0.0;
            end
        end
        pair_buf[ip] = pair;
        ip = (ip + 1) % ND;
    end
endmodule

// okadrop_core: the IP's ports. vcn/vcp, ibias and the supplies are real inputs the model does
// not read: it stands for one corner at the stated tau programming current and bias, whose
// figures its parameter file carries.
module okadrop_core (
    input  wire din,
    input  real vcn,
    input  real vcp,
    output real txp,
    output real txn,
    input  real rxp,
    input  real rxn,
    input  wire rx_en,
    input  real ibias,
    output wire rxout,
    input  real vdd,
    input  real vss
);
    real aop, aon;
    okadrop_tx_top xtx (.din(din), .txp(txp), .txn(txn));
    okadrop_rxamp xamp (.rxp(rxp), .rxn(rxn), .en(rx_en), .aop(aop), .aon(aon));
    okadrop_schmitt xsch (.aop(aop), .aon(aon), .en(rx_en), .rxout(rxout));
endmodule
