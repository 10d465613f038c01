// Self-checking testbench of the sequencer against a reference of the frame.
// The reference knows only the frame as the reader sees it: a start bit, D5 to D0 of the word at the
// address registered on the edge into the stop slot, and the stop bit, all at one slot length. It
// follows rst_n through the two-flop synchroniser, so the third edge after release enters the stop
// slot. Outputs are compared in the middle of every slot and at once after reset is asserted.
module sequencer_tb;
    localparam int FAST_NS = 1000;
    localparam int SLOW_NS = 2000;
    localparam int REPORT_LIMIT = 20;

    logic       clk, a1, a2, slow;
    logic       rst_n = 1'bx;
    logic [5:0] d;
    logic [3:0] wl;
    logic       mod, rate_slow;

    sequencer dut (.*);
    rom_model rom (.wl, .d);
    osc_model #(.FAST_NS(FAST_NS), .SLOW_NS(SLOW_NS)) osc (.rate_slow, .clk);

    int failures = 0;
    int seed = 20261;

    task automatic miss(input string what);
        failures++;
        if (failures <= REPORT_LIMIT) $display("mismatch at %0d ns: %s", $time, what);
    endtask

    // Reference of the frame
    int         slot = -1;          // -1 while reset or the synchroniser holds the sequencer
    int         sync_edges = 0;
    bit         whole_frame = 0;    // the frame in flight began with its own start slot
    logic [1:0] address = 2'b00;
    logic       rate = 1'b0;
    logic [5:0] word;
    realtime    last_edge;
    bit         covered [2][4];

    function automatic logic expected_mod();
        logic [7:0] frame;
        frame = {1'b1, word, 1'b0};
        return (slot < 0) ? 1'b0 : frame[7 - slot];
    endfunction

    function automatic logic [3:0] expected_wl();
        return (slot == 7) ? 4'b0001 << address : 4'b0000;
    endfunction

    function automatic logic expected_rate();
        return (slot < 0) ? 1'b0 : rate;
    endfunction

    always @(negedge rst_n) begin
        slot = -1;
        sync_edges = 0;
        whole_frame = 0;
    end

    always @(posedge clk) if (rst_n === 1'b1) begin
        // slot length, the stop slot aside because the rate may change in it
        if (whole_frame && slot >= 0 && slot <= 6 && $realtime - last_edge != (rate ? SLOW_NS : FAST_NS))
            miss($sformatf("slot %0d lasted %0.0f ns at rate_slow %b", slot, $realtime - last_edge, rate));
        last_edge = $realtime;

        if (slot < 0) begin
            sync_edges++;
            if (sync_edges == 3) slot = 7;
        end else begin
            slot = (slot + 1) % 8;
        end

        if (slot == 7) begin
            if (whole_frame) covered[rate][address] = 1;
            address = {a1, a2};
            rate = slow;
        end
        if (slot == 0) begin
            word = rom_words::word_at(address);
            whole_frame = 1;
        end
    end

    // Checks
    task automatic compare(input string moment);
        if (mod !== expected_mod())
            miss($sformatf("%s slot %0d: mod %b, expected %b", moment, slot, mod, expected_mod()));
        if (wl !== expected_wl())
            miss($sformatf("%s slot %0d: wl %b, expected %b", moment, slot, wl, expected_wl()));
        if (rate_slow !== expected_rate())
            miss($sformatf("%s slot %0d: rate_slow %b, expected %b", moment, slot, rate_slow, expected_rate()));
    endtask

    always @(negedge clk) compare("mid");

    always @(posedge mod) if (rst_n === 1'b0) miss("mod rose during reset");

    // Stimulus helpers
    task automatic set_pins(input logic [1:0] pair, input logic rate_pin);
        {a1, a2} = pair;
        slow = rate_pin;
    endtask

    task automatic random_pins();
        set_pins($random(seed), $random(seed));
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_slot(input int target);
        // step past the edge so that the reference has moved on
        for (int i = 0; i < 16 && slot != target; i++) @(posedge clk) #1;
        if (slot != target) miss($sformatf("reference never reached slot %0d", target));
    endtask

    // Pins change a random time into a slot, well before its falling edge
    task automatic into_slot();
        #(50 + {$random(seed)} % 400);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #100 rst_n = 1'b1;
    endtask

    initial begin
        set_pins(2'b00, 1'b0);
        #100 rst_n = 1'b0;
        wait_edges(4);
        release_reset();

        // every word at both rates
        for (int rate_pin = 0; rate_pin < 2; rate_pin++)
            for (int pair = 0; pair < 4; pair++) begin
                wait_edges(1);
                into_slot();
                set_pins(pair, rate_pin);
                wait_edges(24);
            end

        // pins moving at every slot
        repeat (40 * 8) begin
            wait_edges(1);
            into_slot();
            random_pins();
        end

        // reset asserted in every slot, new pins while it is held
        for (int target = 0; target < 8; target++) begin
            wait_slot(target);
            into_slot();
            rst_n = 1'b0;
            #1 compare("reset");
            random_pins();
            wait_edges(3);
            release_reset();
            wait_edges(3 + 2 * 8);
        end

        foreach (covered[rate_pin, pair])
            if (!covered[rate_pin][pair]) miss($sformatf("no whole frame of address %0d at rate_slow %0d", pair, rate_pin));

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
