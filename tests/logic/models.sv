// Behavioural ROM and oscillator around the sequencer in the logic testbenches

`timescale 1ns / 1ps

package rom_words;
    // D5..D0 at {a1,a2} = 00, 01, 10, 11
    function automatic logic [5:0] word_at(input logic [1:0] address);
        case (address)
            2'd0:    return 6'b110101;
            2'd1:    return 6'b110001;
            2'd2:    return 6'b101111;
            2'd3:    return 6'b101101;
            default: return 6'bxxxxxx;
        endcase
    endfunction
endpackage

// NOR ROM: the bit lines read 0 until a word line is strobed. We give it a settling time well
// under half a slot, so the sequencer must sample d late in the stop slot.
module rom_model #(parameter int SETTLE_NS = 200) (
    input  logic [3:0] wl,
    output logic [5:0] d
);
    logic [5:0] word;

    always_comb begin
        word = 6'b000000;
        for (int i = 0; i < 4; i++)
            if (wl[i] === 1'b1) word |= rom_words::word_at(i);
            else if (wl[i] !== 1'b0) word = 6'bxxxxxx;
    end

    assign #(SETTLE_NS) d = word;
endmodule

// Ring oscillator at 1 MHz, or 500 kHz while rate_slow is high. The ring sees rate_slow a little
// after the clock edge that sets it, as the real one does, so the half period is picked without a
// race against the sequencer. An unknown rate_slow runs the fast rate.
module osc_model #(parameter int FAST_NS = 1000, parameter int SLOW_NS = 2000) (
    input  logic rate_slow,
    output logic clk
);
    logic rate_seen;

    assign #10 rate_seen = rate_slow;

    initial begin
        clk = 1'b0;
        forever #((rate_seen === 1'b1 ? SLOW_NS : FAST_NS) / 2) clk = ~clk;
    end
endmodule
