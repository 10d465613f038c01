// Timed real-number model of the brisk-coil tag, for the implant chip's own simulations.
// The reader's matched source drives the tank, whose envelope settles with the tank's loaded Q. The
// rectifier's current charges the store, less the clamp's and the load's current, and the rail so
// made powers the reset, the ring and the sequencer (rtl/sequencer.sv itself). A 1 from the
// sequencer shorts the tank through the switch and cuts the rectifier off from the store, so the
// reader sees the word as a dip of the tank amplitude.
// The parameters come from block simulations at one corner (scripts/model_bench.tcl writes them),
// read at time 0 from the file named by +brisk_coil_params=FILE.
`timescale 1ns / 1ps

module tag_model (
    input  real  carrier_v,  // open-circuit peak of the reader's matched source (288 ohm)
    input  logic a1,
    input  logic a2,
    input  logic slow,
    output real  rail,
    output real  amplitude,  // differential tank amplitude, peak
    output logic mod,
    output logic rst_n,
    output logic clk
);

    localparam real SOURCE_OHM = 288.0;
    localparam real TANK_F = 11.71e-12;  // 2 nH at 1.04 GHz
    localparam real STEP_NS = 0.05;

    // parameters
    real tank_g0, tank_k, tank_b0, tank_b1, tank_b2;
    real switch_g, switch_v;
    real rect_c[0:9];
    real rect_amin, rect_amax, rect_vmin, rect_vmax;
    real clamp_von, clamp_iq, clamp_vq, clamp_ion, clamp_gon, clamp_width;
    real store_low, store_high, store_vmid, store_vwidth;
    real fast_slope, fast_v0, slow_slope, slow_v0;
    real por_trip, por_delay;
    real load_i0, load_g;

    logic [5:0] rom_d;
    logic [3:0] wl;
    logic       rate_slow;
    real        rectifier_a, clamp_a, load_a, conductance, susceptance, settled, phase, above;

    localparam int PARAMETERS = 39;

    task automatic read_parameters;
        string path, name;
        real value;
        int file, count;
        logic [PARAMETERS-1:0] seen;
        if (!$value$plusargs("brisk_coil_params=%s", path)) $fatal(1, "tag_model: give +brisk_coil_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tag_model: cannot read %s", path);
        seen = '0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                count = $fgets(name, file);
                continue;
            end
            if (name == "tank_g0") begin tank_g0 = value; seen[0] = 1; end
            else if (name == "tank_k") begin tank_k = value; seen[1] = 1; end
            else if (name == "tank_b0") begin tank_b0 = value; seen[2] = 1; end
            else if (name == "tank_b1") begin tank_b1 = value; seen[3] = 1; end
            else if (name == "tank_b2") begin tank_b2 = value; seen[4] = 1; end
            else if (name == "switch_g") begin switch_g = value; seen[5] = 1; end
            else if (name == "switch_v") begin switch_v = value; seen[6] = 1; end
            else if (name == "rect_c0") begin rect_c[0] = value; seen[7] = 1; end
            else if (name == "rect_c1") begin rect_c[1] = value; seen[8] = 1; end
            else if (name == "rect_c2") begin rect_c[2] = value; seen[9] = 1; end
            else if (name == "rect_c3") begin rect_c[3] = value; seen[10] = 1; end
            else if (name == "rect_c4") begin rect_c[4] = value; seen[11] = 1; end
            else if (name == "rect_c5") begin rect_c[5] = value; seen[12] = 1; end
            else if (name == "rect_c6") begin rect_c[6] = value; seen[13] = 1; end
            else if (name == "rect_c7") begin rect_c[7] = value; seen[14] = 1; end
            else if (name == "rect_c8") begin rect_c[8] = value; seen[15] = 1; end
            else if (name == "rect_c9") begin rect_c[9] = value; seen[16] = 1; end
            else if (name == "rect_amin") begin rect_amin = value; seen[17] = 1; end
            else if (name == "rect_amax") begin rect_amax = value; seen[18] = 1; end
            else if (name == "rect_vmin") begin rect_vmin = value; seen[19] = 1; end
            else if (name == "rect_vmax") begin rect_vmax = value; seen[20] = 1; end
            else if (name == "clamp_von") begin clamp_von = value; seen[21] = 1; end
            else if (name == "clamp_iq") begin clamp_iq = value; seen[22] = 1; end
            else if (name == "clamp_vq") begin clamp_vq = value; seen[23] = 1; end
            else if (name == "clamp_ion") begin clamp_ion = value; seen[24] = 1; end
            else if (name == "clamp_gon") begin clamp_gon = value; seen[25] = 1; end
            else if (name == "clamp_width") begin clamp_width = value; seen[26] = 1; end
            else if (name == "store_low") begin store_low = value; seen[27] = 1; end
            else if (name == "store_high") begin store_high = value; seen[28] = 1; end
            else if (name == "store_vmid") begin store_vmid = value; seen[29] = 1; end
            else if (name == "store_vwidth") begin store_vwidth = value; seen[30] = 1; end
            else if (name == "fast_slope") begin fast_slope = value; seen[31] = 1; end
            else if (name == "fast_v0") begin fast_v0 = value; seen[32] = 1; end
            else if (name == "slow_slope") begin slow_slope = value; seen[33] = 1; end
            else if (name == "slow_v0") begin slow_v0 = value; seen[34] = 1; end
            else if (name == "por_trip") begin por_trip = value; seen[35] = 1; end
            else if (name == "por_delay") begin por_delay = value; seen[36] = 1; end
            else if (name == "load_i0") begin load_i0 = value; seen[37] = 1; end
            else if (name == "load_g") begin load_g = value; seen[38] = 1; end
            else $fatal(1, "tag_model: unknown parameter %s", name);
        end
        $fclose(file);
        if (seen !== '1) $fatal(1, "tag_model: %0d parameters missing from %s", PARAMETERS - $countones(seen), path);
    endtask

    function automatic real limit(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Rectifier output current: a cubic surface in amplitude and rail, fitted inside the box of the
    // block runs. Its reverse current is left out, since the rail never stands above the open
    // circuit of a running rectifier.
    function automatic real rectifier_current(input real a, input real v);
        real x, y, i;
        x = limit(a, rect_amin, rect_amax);
        y = limit(v, rect_vmin, rect_vmax);
        i = rect_c[0] + rect_c[1] * x + rect_c[2] * y + rect_c[3] * x * x + rect_c[4] * x * y
            + rect_c[5] * y * y + rect_c[6] * x * x * x + rect_c[7] * x * x * y + rect_c[8] * x * y * y
            + rect_c[9] * y * y * y;
        if (a < rect_amin) i = i * a / rect_amin;
        return i > 0.0 ? i : 0.0;
    endfunction

    // Clamp: the sense stack's idle current below the onset, then the shunt fully on
    function automatic real clamp_current(input real v);
        real idle;
        idle = clamp_iq * $exp((v - clamp_von) / clamp_vq);
        if (v < clamp_von) return idle;
        if (v < clamp_von + clamp_width) return clamp_iq + (clamp_ion - clamp_iq) * (v - clamp_von) / clamp_width;
        return clamp_ion + clamp_gon * (v - clamp_von - clamp_width);
    endfunction

    function automatic real store_farad(input real v);
        return store_low + (store_high - store_low) / (1.0 + $exp(-(v - store_vmid) / store_vwidth));
    endfunction

    function automatic real load_current(input real v);
        real i;
        i = load_i0 + load_g * v;
        return v > 0.0 && i > 0.0 ? i : 0.0;
    endfunction

    // Bit rate of the ring at either setting; zero where the ring stops
    function automatic real rate_hz(input real v, input logic slow_setting);
        real f;
        f = slow_setting ? slow_slope * (v - slow_v0) : fast_slope * (v - fast_v0);
        return f > 0.0 ? f : 0.0;
    endfunction

    initial begin
        read_parameters();
        rail = 0.0;
        amplitude = 0.0;
        rst_n = 1'b0;
        clk = 1'b0;
        phase = 0.0;
        above = 0.0;
    end

    // ROM, answering the strobed word line
    always_comb begin
        case (wl)
            4'b0001: rom_d = 6'b110101;
            4'b0010: rom_d = 6'b110001;
            4'b0100: rom_d = 6'b101111;
            4'b1000: rom_d = 6'b101101;
            default: rom_d = 6'b000000;
        endcase
    end

    sequencer logic_core (
        .clk(clk), .rst_n(rst_n), .a1(a1), .a2(a2), .slow(slow), .d(rom_d),
        .wl(wl), .mod(mod), .rate_slow(rate_slow)
    );

    // analog state, stepped every STEP_NS
    always begin
        #(STEP_NS);

        // tank envelope
        rectifier_a = (mod === 1'b1) ? 0.0 : rectifier_current(amplitude, rail);
        conductance = tank_g0 + (amplitude > 1e-3 ? tank_k * rectifier_a / amplitude : 0.0);
        if (mod === 1'b1 && rail > switch_v) conductance += switch_g * (rail - switch_v);
        susceptance = tank_b0 + tank_b1 * amplitude + tank_b2 * rail;
        settled = carrier_v / $sqrt((1.0 + SOURCE_OHM * conductance) ** 2 + susceptance ** 2);
        amplitude += (settled - amplitude) * STEP_NS * 1e-9 * (conductance + 1.0 / SOURCE_OHM) / (2.0 * TANK_F);

        // store
        clamp_a = clamp_current(rail);
        load_a = load_current(rail);
        rail += (rectifier_a - clamp_a - load_a) * STEP_NS * 1e-9 / store_farad(rail);
        if (rail < 0.0) rail = 0.0;

        // reset: released once the rail has stayed above the trip for the delay
        above = (rail >= por_trip) ? above + STEP_NS * 1e-9 : 0.0;
        rst_n = (above >= por_delay);

        // ring
        phase += rate_hz(rail, rate_slow === 1'b1) * STEP_NS * 1e-9;
        if (phase >= 0.5) begin
            phase -= 0.5;
            clk = ~clk;
        end
    end

endmodule
