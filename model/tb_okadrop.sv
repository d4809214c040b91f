// tb_okadrop: the model's link bench in Icarus. okadrop_core (model/okadrop_core.sv) with the
// line (model/okadrop_line.sv) between txp/txn and rxp/rxn, as the SPICE link benches hold the
// transistors. It sends a bit pattern and writes a record that tools/linkmeas.py reads.
//
// Plusargs (all required but wave): +bits=FILE (one 0 or 1 a line, $readmemb), +nbits=N,
// +t0=PS (first bit boundary), +ui=PS, +en_low=PS and +en_high=PS (rx_en falls at en_low,
// the preset, and rises at en_high; rx_en starts high when en_low > 0, else low), +tail=PS (run
// on this long after the last bit), +record=FILE; +wave=FILE and +wave_step=PS add a record of
// the analog nodes (far end, amplifier, decision input, decision node) for plots.
//
// din is low before t0, and bit k holds from t0 + k ui; its edges are ideal, standing for the
// din pin's vdd/2 crossings, from which the model's transmitter delays are measured.
//
// The record: a line of names, `time v(din) v(rx_en) v(rxout) v(vdd)`, then rows in seconds
// and volts (logic as 0 or vdd), from the preset on: at each event the levels just before it
// at its time and the levels after it 1 fs later, so straight lines between rows cross vdd/2
// within 1 fs of the event. An unknown rxout after the preset is written as x (the record then
// fails to read) and ends the run with a fatal error.
`timescale 1ps/1fs
`include "okadrop_params.svh"

module tb_okadrop;
    localparam integer NMAX = 1 << 16;
    reg bits [0:NMAX-1];
    reg din = 1'b0;
    reg rx_en = 1'bx;
    wire rxout;
    real txp, txn, rxp, rxn;
    real vdd = `OKADROP_VDD;
    real vss = 0.0;
    real vcn = 0.0, vcp = 0.0, ibias = 0.0;   // not read by the model

    okadrop_core dut (.din(din), .vcn(vcn), .vcp(vcp), .txp(txp), .txn(txn), .rxp(rxp),
                      .rxn(rxn), .rx_en(rx_en), .ibias(ibias), .rxout(rxout), .vdd(vdd),
                      .vss(vss));
    okadrop_line line (.txp(txp), .txn(txn), .rxp(rxp), .rxn(rxn));

    string bits_file, record_file, wave_file;
    integer nbits, fd, fw, k;
    real t0, ui, en_low, en_high, tail, wave_step;
    reg recording = 1'b0;
    reg bad_out = 1'b0;
    real last_row = -1.0;     // ps of the last row written
    reg p_din, p_en, p_out;   // levels at the last row

    function real lvl(input reg b);
        lvl = (b === 1'b1) ? vdd : 0.0;
    endfunction

    task row(input real t_ps, input reg d, input reg e, input reg o);
        real t;
        begin
            t = (t_ps <= last_row) ? last_row + 0.001 : t_ps;
            if (o === 1'b0 || o === 1'b1)
                $fdisplay(fd, "%.12e %.4f %.4f %.4f %.4f", t * 1e-12, lvl(d), lvl(e), lvl(o), vdd);
            else begin
                $fdisplay(fd, "%.12e %.4f %.4f x %.4f", t * 1e-12, lvl(d), lvl(e), vdd);
                bad_out = 1'b1;
            end
            last_row = t;
        end
    endtask

    // From the preset on, a row pair at every event; the first row 1 fs after rx_en falls,
    // once the preset has acted.
    reg starting = 1'b0;
    always @(din or rx_en or rxout) begin
        if (!recording && !starting && rx_en === 1'b0 && $realtime > 0.0) begin
            starting = 1'b1;
            fork begin
                #0.001;
                recording = 1'b1;
                row($realtime, din, rx_en, rxout);
            end join_none
        end else if (recording) begin
            row($realtime, p_din, p_en, p_out);
            row($realtime + 0.001, din, rx_en, rxout);
        end
        p_din = din;
        p_en = rx_en;
        p_out = rxout;
    end

    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("nbits=%d", nbits) ||
            !$value$plusargs("t0=%f", t0) || !$value$plusargs("ui=%f", ui) ||
            !$value$plusargs("en_low=%f", en_low) || !$value$plusargs("en_high=%f", en_high) ||
            !$value$plusargs("tail=%f", tail) || !$value$plusargs("record=%s", record_file))
            $fatal(1, "tb_okadrop: +bits +nbits +t0 +ui +en_low +en_high +tail +record are required");
        if (nbits < 1 || nbits > NMAX) $fatal(1, "tb_okadrop: nbits %0d out of 1..%0d", nbits, NMAX);
        if (en_high <= en_low || t0 <= en_high) $fatal(1, "tb_okadrop: needs en_low < en_high < t0");
        for (k = 0; k < nbits; k = k + 1) bits[k] = 1'bx;
        $readmemb(bits_file, bits, 0, nbits - 1);
        for (k = 0; k < nbits; k = k + 1)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                $fatal(1, "tb_okadrop: %s holds no bit %0d", bits_file, k);
        fd = $fopen(record_file, "w");
        if (fd == 0) $fatal(1, "tb_okadrop: cannot write %s", record_file);
        $fdisplay(fd, "time v(din) v(rx_en) v(rxout) v(vdd)");
        // rx_en: unknown at 0, then its start level; falls at en_low (the preset), rises at
        // en_high.
        #1;
        rx_en = (en_low > 0.0) ? 1'b1 : 1'b0;
        if (en_low > 1.0) begin
            #(en_low - 1.0);
            rx_en = 1'b0;
        end
        #(en_high - $realtime);
        rx_en = 1'b1;
        #(t0 - $realtime);
        for (k = 0; k < nbits; k = k + 1) begin
            din = bits[k];
            #(ui);
        end
        #(tail);
        row($realtime, din, rx_en, rxout);
        $fclose(fd);
        if (bad_out) $fatal(1, "tb_okadrop: rxout unknown after the preset");
        $finish;
    end

    // The analog nodes for plots, every wave_step ps from the preset.
    initial begin
        if ($value$plusargs("wave=%s", wave_file)) begin
            if (!$value$plusargs("wave_step=%f", wave_step) || wave_step <= 0.0)
                $fatal(1, "tb_okadrop: +wave needs +wave_step");
            fw = $fopen(wave_file, "w");
            if (fw == 0) $fatal(1, "tb_okadrop: cannot write %s", wave_file);
            $fdisplay(fw, "time v(din) far amp cpl x v(rxout)");
            forever begin
                #(wave_step);
                $fdisplay(fw, "%.12e %.4f %.6f %.6f %.6f %.6f %.4f", $realtime * 1e-12,
                          lvl(din), rxp - rxn, dut.aop - dut.aon, dut.xsch.vc, dut.xsch.x,
                          lvl(rxout));
            end
        end
    end
endmodule
