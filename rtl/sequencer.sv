// Frame sequencer of the tag.
// An 8-slot frame runs at the bit rate: slot 0 sends the start bit, slots 1 to 6 shift out D5 to D0,
// and slot 7 sends the stop bit while the ROM word line of the registered address is strobed.
// The word is loaded into the shift register on the edge from slot 7 to slot 0. The address and rate
// pins are registered once a frame, on the edge into slot 7, and the word line is decoded from the
// registered pair, so a pin that moves mid-frame never mixes two words. A new rate takes effect from
// the stop slot of the frame in which it is registered. Reset is released in step with clk and leaves
// the counter in slot 6, so the first edge enters slot 7 and reads the pins before the first word
// goes out.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       a1,
    input  logic       a2,
    input  logic       slow,
    input  logic [5:0] d,
    output logic [3:0] wl,
    output logic       mod,
    output logic       rate_slow
);

    logic [1:0] reset_sync;
    logic       running;
    logic [2:0] slot;
    logic [5:0] word;
    logic [1:0] address;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign running = reset_sync[1];

    // slot counter, modulation bit, address and rate
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            slot      <= 3'd6;
            mod       <= 1'b0;
            address   <= 2'b00;
            rate_slow <= 1'b0;
        end else begin
            slot <= slot + 3'd1;
            case (slot)
                3'd6:    mod <= 1'b0;
                3'd7:    mod <= 1'b1;
                default: mod <= word[5];
            endcase
            if (slot == 3'd6) begin
                address   <= {a1, a2};
                rate_slow <= slow;
            end
        end
    end

    // The address register and the slot counter change on the same edge, so the strobe can show the
    // old address for a few tens of picoseconds. That is a whole slot before the word is loaded.
    assign wl = (slot == 3'd7) ? 4'b0001 << address : 4'b0000;

    // The shift register needs no reset: mod takes its bits only after the load that ends slot 7.
    always_ff @(posedge clk) begin
        word <= (slot == 3'd7) ? d : {word[4:0], 1'b0};
    end

endmodule
