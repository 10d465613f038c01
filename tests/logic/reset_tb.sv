// Reset test of the sequencer: every register starts unknown, and once rst_n is asserted no output
// may be X or Z again. We sample wl, mod and rate_slow just after every clock edge, every 50 ns in
// between, and whenever one of them changes, while reset is held and for a few frames after release.
module reset_tb;
    localparam int SAMPLE_NS = 50;
    localparam int REPORT_LIMIT = 20;

    logic       clk, a1, a2, slow;
    logic       rst_n = 1'bx;
    logic [5:0] d;
    logic [3:0] wl;
    logic       mod, rate_slow;

    sequencer dut (.*);
    rom_model rom (.wl, .d);
    osc_model osc (.rate_slow, .clk);

    int unknown_outputs = 0;
    int samples = 0;
    bit watching = 0;

    task automatic sample(input string moment);
        if (!watching) return;
        samples++;
        if ($isunknown(wl)) report(moment, "wl", wl);
        if ($isunknown(mod)) report(moment, "mod", mod);
        if ($isunknown(rate_slow)) report(moment, "rate_slow", rate_slow);
    endtask

    task automatic report(input string moment, input string name, input logic [3:0] value);
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
            $display("unknown output at %0d ns (%s): %s is %b", $time, moment, name, value);
    endtask

    // Sampling
    always @(clk) #1 sample("edge");

    always @(wl or mod or rate_slow) sample("change");

    initial forever #(SAMPLE_NS) sample("between");

    initial begin
        {a1, a2, slow} = 3'b101;

        // unknown start, clock running
        #700;
        rst_n = 1'b0;
        #1 watching = 1;

        repeat (4) @(posedge clk);
        @(negedge clk);
        #100 rst_n = 1'b1;

        repeat (4 * 8) @(posedge clk);
        #1;
        watching = 0;

        if (samples == 0) report("end", "no sample", 'x);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
