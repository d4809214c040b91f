// okadrop_line: real-number model of the 5 mm met5 line, bench side (the IP's line stays
// outside okadrop_core, as okadrop_line does in the SPICE benches).
// The far end is the near end delayed by DLY, its differential part scaled by GAIN (the loss
// into the receiver's termination, Rt / (Rt + 2 R_line) at DC); the common mode passes. The
// figures come from okadrop_params.svh (the transmitter's block run, near end against far end).
`timescale 1ps/1fs
`include "okadrop_params.svh"

module okadrop_line #(
    parameter real DT   = `OKADROP_DT_PS,
    parameter real DLY  = `OKADROP_LINE_DLY_PS,
    parameter real GAIN = `OKADROP_LINE_GAIN
) (
    input  real txp,
    input  real txn,
    output real rxp,
    output real rxn
);
    // A ring of past near-end samples, DLY / DT of them (at least one).
    localparam integer N = (DLY / DT < 1.0) ? 1 : $rtoi(DLY / DT + 0.5);
    real dbuf [0:N-1];
    real cbuf [0:N-1];
    integer i = 0;
    integer j;
    initial for (j = 0; j < N; j = j + 1) begin dbuf[j] = 0.0; cbuf[j] = 0.0; end

    always #(DT) begin
        rxp = cbuf[i] + GAIN * dbuf[i] / 2.0;
        rxn = cbuf[i] - GAIN * dbuf[i] / 2.0;
        dbuf[i] = txp - txn;
        cbuf[i] = (txp + txn) / 2.0;
        i = (i + 1) % N;
    end
endmodule
