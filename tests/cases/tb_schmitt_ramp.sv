// A bench for the model's tests: okadrop_schmitt alone, its input driven by a slow
// differential ramp on aop/aon (0 to +RAMP_TOP and back to -RAMP_TOP and to 0, in V of
// aop - aon, over 4 x SPAN ps, after the enable and the hold's release), so that the coupled
// input vc follows it (the coupling's time constant is long against the ramp in the tests'
// parameter file). Prints each rxout edge as "edge T_PS DIR VC_V".
`timescale 1ps/1fs
`include "okadrop_params.svh"
module tb_schmitt_ramp;
    real aop = 1.0, aon = 1.0, d = 0.0;
    reg en = 1'bx;
    wire rxout;
    real top, span, t0;
    okadrop_schmitt dut (.aop(aop), .aon(aon), .en(en), .rxout(rxout));
    always @(rxout) $display("edge %0.3f %b %0.6f", $realtime, rxout, dut.vc);
    initial begin
        if (!$value$plusargs("top=%f", top) || !$value$plusargs("span=%f", span))
            $fatal(1, "+top and +span are required");
        #1 en = 1'b0;
        #1000 en = 1'b1;
        #(`OKADROP_DEC_RELEASE_PS + 10000);
        t0 = $realtime;
        while ($realtime < t0 + 4.0 * span) begin
            #1;
            if ($realtime < t0 + span) d = top * ($realtime - t0) / span;
            else if ($realtime < t0 + 3.0 * span) d = top * (1.0 - ($realtime - t0 - span) / span);
            else d = -top * (1.0 - ($realtime - t0 - 3.0 * span) / span);
            aop = 1.0 + d / 2.0;
            aon = 1.0 - d / 2.0;
        end
        $finish;
    end
endmodule
