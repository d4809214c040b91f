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
// Memory where the circuit has it: the amplifier's pole and its clip, the coupling's high-pass
// with its kick at each flip, the decision node's pole and swing (a pulse too small or too
// short is lost; a node left at the end of its swing by the last pulse decides late), and the
// transmitter's pulses cut short by the next edge.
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

// The amplifier: one pole, tau dv/dt = GAIN (rxp - rxn) - v, with its output clipped at
// +-CLIP (the symmetric clamp across aop/aon). Off (en low) its output returns to rest: the
// tail is cut, both loads pull to their rest. aop/aon = REST +- v/2.
module okadrop_rxamp #(
    parameter real DT   = `OKADROP_DT_PS,
    parameter real GAIN = `OKADROP_AMP_GAIN,
    parameter real TAU  = `OKADROP_AMP_TAU_PS,
    parameter real CLIP = `OKADROP_AMP_CLIP_V,
    parameter real REST = `OKADROP_AMP_REST_V
) (
    input  real rxp,
    input  real rxn,
    input  wire en,
    output real aop,
    output real aon
);
    real v = 0.0;
    real k;                       // exact one-pole step for a held input
    initial k = 1.0 - $exp(-DT / TAU);

    always #(DT) begin
        if (en === 1'b1) v = v + (GAIN * (rxp - rxn) - v) * k;
        else v = 0.0;
        if (v > CLIP) v = CLIP;
        if (v < -CLIP) v = -CLIP;
        aop = REST + v / 2.0;
        aon = REST - v / 2.0;
    end
endmodule

// The decision, okadrop_schmitt: coupling, a differential stage with hysteresis, the output
// stage, the enable.
// Coupling: the decision's input vc = cp - cn is the amplifier's differential output through
// the coupling capacitors: a high-pass of time constant CPL_TAU and gain CPL_GAIN (the
// capacitors against the pair's input). Each flip of rxout steps vc by KICK_RISE (a flip to
// state 1) or KICK_FALL (to state 0), then decays with the coupling (the circuit's steps push
// against the new state: KICK_RISE < 0 < KICK_FALL).
// Differential stage: its output x is the decision node sin against the decision inverter's
// trip point, so the state flips where x crosses 0. The pair's current, DEC_GAIN times the
// input's distance past the threshold of the state rxout holds (u = vc - CENTRE - HALF in
// state 0, vc - CENTRE + HALF in state 1: the feedback current, steered by rxout, moves the
// threshold by 2 HALF, the hysteresis), limited by the tail to X_LO..X_HI (in volts across the
// node's load), charges the node through one pole DEC_TAU. So with vc still x rests at
// DEC_GAIN u, and state 0 leaves as vc passes CENTRE + HALF, state 1 as it passes
// CENTRE - HALF. A large overdrive decides at the tail's limit, a small one on the pole; a
// pulse that ends before x reaches 0 is lost; and a node left near the end of its swing by the
// last pulse (the amplifier's tail after a dense stretch) decides late.
// Output stage: rxout follows x's crossing T_RISE (T_FALL) later; the feedback and the kick
// switch with rxout.
// Enable: en low presets rxout = 0 (state 0) and holds vc at 0 (both coupled nodes on their
// bias); the hold releases RELEASE after en rises. Before the first preset the state is
// unknown, and rxout is x.
module okadrop_schmitt #(
    parameter real DT        = `OKADROP_DT_PS,
    parameter real CPL_GAIN  = `OKADROP_CPL_GAIN,
    parameter real CPL_TAU   = `OKADROP_CPL_TAU_PS,
    parameter real KICK_RISE = `OKADROP_CPL_KICK_RISE_V,
    parameter real KICK_FALL = `OKADROP_CPL_KICK_FALL_V,
    parameter real CENTRE    = `OKADROP_DEC_CENTRE_V,
    parameter real HALF      = `OKADROP_DEC_HALF_V,
    parameter real DEC_GAIN  = `OKADROP_DEC_GAIN,
    parameter real DEC_TAU   = `OKADROP_DEC_TAU_PS,
    parameter real X_HI      = `OKADROP_DEC_X_HI_V,
    parameter real X_LO      = `OKADROP_DEC_X_LO_V,
    parameter real T_RISE    = `OKADROP_DEC_T_RISE_PS,
    parameter real T_FALL    = `OKADROP_DEC_T_FALL_PS,
    parameter real RELEASE   = `OKADROP_DEC_RELEASE_PS
) (
    input  real aop,
    input  real aon,
    input  wire en,
    output reg  rxout
);
    real vc = 0.0;        // the decision's input, cp - cn
    real va_last = 0.0;   // the amplifier's output at the last step
    real x = 0.0;         // the decision node against its trip point
    real u, a, k;
    reg held = 1'b1;      // coupled nodes held on their bias
    reg crossed = 1'b0;   // x has crossed for the state rxout holds; rxout not yet flipped
    integer enables = 0;  // en edges seen; a scheduled step acts only for the newest

    initial begin
        a = $exp(-DT / CPL_TAU);
        k = 1.0 - $exp(-DT / DEC_TAU);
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
                if (!held) vc = vc + (to ? KICK_RISE : KICK_FALL);
                crossed = 1'b0;
            end
        end
    endtask

    always @(en) begin
        enables = enables + 1;   // cancels a pending release or flip
        crossed = 1'b0;
        if (en === 1'b1)
            fork end_hold(enables); join_none
        else begin
            held = 1'b1;
            rxout = 1'b0;
            x = DEC_GAIN * (-CENTRE - HALF);
        end
    end

    always #(DT) begin
        if (held) vc = 0.0;
        else vc = a * vc + CPL_GAIN * (aop - aon - va_last);
        va_last = aop - aon;
        if (rxout === 1'b0 || rxout === 1'b1) begin
            u = DEC_GAIN * (vc - CENTRE + (rxout ? HALF : -HALF));
            if (u > X_HI) u = X_HI;
            if (u < X_LO) u = X_LO;
            x = x + (u - x) * k;
            if (en === 1'b1 && !crossed && rxout === 1'b0 && x > 0.0) begin
                crossed = 1'b1;
                fork flip(enables, 1'b1, T_RISE); join_none
            end else if (en === 1'b1 && !crossed && rxout === 1'b1 && x < 0.0) begin
                crossed = 1'b1;
                fork flip(enables, 1'b0, T_FALL); join_none
            end
        end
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
