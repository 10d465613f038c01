// Runs the tag model from a dead rail at one available power, word 00 at 1 MHz, and writes its trace
`timescale 1ns / 1ps

module tag_model_tb;

    real  carrier_v, rail, amplitude, pin_dbm, stop_ns, rail_v;
    logic mod, rst_n, clk;
    int   trace;
    string path;

    tag_model dut (
        .carrier_v(carrier_v), .a1(1'b0), .a2(1'b0), .slow(1'b0),
        .rail(rail), .amplitude(amplitude), .mod(mod), .rst_n(rst_n), .clk(clk)
    );

    initial begin
        carrier_v = 0.0;

        // rate curve of the ring only
        if ($test$plusargs("rate_curve")) begin
            #1;
            for (int step = 0; step <= 16; step++) begin
                rail_v = 0.8 + 0.05 * step;
                $display("rate %.3f %.2f %.2f", rail_v, dut.rate_hz(rail_v, 1'b0) / 1e3, dut.rate_hz(rail_v, 1'b1) / 1e3);
            end
            $finish;
        end

        if (!$value$plusargs("pin_dbm=%f", pin_dbm)) $fatal(1, "give +pin_dbm=DBM");
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "give +stop_ns=NS");
        if (!$value$plusargs("trace=%s", path)) $fatal(1, "give +trace=FILE");
        trace = $fopen(path, "w");
        if (trace == 0) $fatal(1, "cannot write %s", path);

        // matched source: open-circuit peak sqrt(8 R P)
        carrier_v = $sqrt(8.0 * 288.0 * 1e-3 * 10.0 ** (pin_dbm / 10.0));
        while ($realtime < stop_ns) begin
            #10;
            $fdisplay(trace, "%.1f %.5f %.5f %0d", $realtime, rail, amplitude, mod === 1'b1);
        end
        $fclose(trace);
        $finish;
    end

endmodule
