// Conversion control

`timescale 1ns / 1ps

module cdc_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        start,
    input  logic [2:0]  comp,
    output logic [15:0] sel,
    output logic        base_en,
    output logic        exc_en,
    output logic        rst1,
    output logic        rst2,
    output logic [13:0] dout,
    output logic        drdy
);

    localparam int Packets = 80;
    localparam int FineFirst = 4;
    localparam int EndRun = 8;

    // The fine packets weigh 76 down to 1 in the CoI sum, 2926 in all. Packet 4 takes k units and every
    // later one k - 1 plus a level, so the sum is (k - 1) * 2926 + 76 plus the weighted levels.
    localparam int Weights = 2926;
    localparam int FirstWeight = 76;

    // Estimate constants in codes times 2^24, as printed by scripts/fit_estimate.py (a1 0.391487,
    // a2 0.897145, b -1.916111 from the ideal loop over 4 to 8 pF at Cu = 0.42 pF, T = 1.5)
    localparam int Fraction = 24;
    localparam longint Gain = 64'sd5871452;
    localparam longint Last78 = 64'sd2298597;
    localparam longint Last79 = 64'sd5267543;
    localparam longint Offset = -64'sd11250357;

    logic        active;
    logic        armed;      // a packet follows at the next falling edge
    logic [6:0]  packet;     // index of the packet now integrating
    logic [4:0]  units_now;  // units of the packet now integrating
    logic [3:0]  first;      // DWA start of that packet
    logic [3:0]  band;       // k, the coarse result
    logic [3:0]  step;
    logic [1:0]  last78;     // level of the strobe on packet 78
    logic [2:0]  pinned;     // fine strobes in a row at the end of the CDAC, up to EndRun - 1
    logic [7:0]  sum1;       // fine levels, from packet 5 on
    logic [13:0] sum2;
    logic        finishing;
    logic [13:0] sum2_final;
    logic [3:0]  band_final;
    logic [15:0] coi_final;
    logic [1:0]  last78_final;
    logic [2:0]  comp_final;

    // Take a run of units from a start position, wrapping round the 16
    function automatic logic [15:0] rotate_units(input logic [4:0] count, input logic [3:0] first);
        logic [31:0] run;
        run = ((32'h1 << count) - 32'h1) << first;
        return run[15:0] | run[31:16];
    endfunction

    // Count the comparators that decided 1, reading a bubble as its count
    function automatic logic [1:0] level_of(input logic [2:0] decisions);
        return {1'b0, decisions[0]} + {1'b0, decisions[1]} + {1'b0, decisions[2]};
    endfunction

    // Flag a level that keeps the CDAC at 0 or 16 units
    function automatic logic at_end(input logic [3:0] k, input logic [1:0] last);
        return (k == 4'd1 && last == 2'd0) || (k == 4'd14 && last == 2'd3);
    endfunction

    // Form the code from the CoI sum and the last two levels, rounded and clamped
    function automatic logic [13:0] code_of(input logic [15:0] coi, input logic [1:0] last78, input logic [1:0] last79);
        longint scaled;
        scaled = longint'(coi) * Gain + longint'(last78) * Last78 + longint'(last79) * Last79 + Offset;
        scaled = (scaled + (64'sd1 <<< (Fraction - 1))) >>> Fraction;
        if (scaled < 0) scaled = 0;
        if (scaled > 16383) scaled = 16383;
        return scaled[13:0];
    endfunction

    // Clamp the coarse result to the fine range
    function automatic logic [3:0] clamp_band(input logic [4:0] k);
        if (k < 5'd1) return 4'd1;
        if (k > 5'd14) return 4'd14;
        return k[3:0];
    endfunction

    // Arm the excitation at the start of phase 1, so EXC first rises with the top plate grounded
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            armed <= 1'b0;
        end else begin
            armed <= start || (active && packet != Packets - 1);
        end
    end

    // Reset both integrators in the phase 1 after packets 0 to 3 and 79, and while idle. The reset
    // windows are RST AND PHI1, and PHI1 is still high for up to 35 ns after CLK falls, so RST moves
    // only at the rising edge, while PHI1 is low.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            rst1 <= 1'b1;
            rst2 <= 1'b1;
        end else begin
            rst1 <= !active || packet < FineFirst || packet == Packets - 1;
            rst2 <= !active || packet < FineFirst || packet == Packets - 1;
        end
    end

    assign exc_en = armed;

    // Hold the estimate's operands still until the last decision, so its adders switch once a
    // conversion and not on every fine packet
    assign finishing = active && packet == Packets - 1;
    assign sum2_final = finishing ? sum2 : '0;
    assign band_final = finishing ? band : 4'd1;
    assign last78_final = finishing ? last78 : '0;
    assign comp_final = finishing ? comp : '0;

    // Rebuild the CoI sum of the feedback units
    assign coi_final = 16'(sum2_final) + 16'(FirstWeight) + 16'(Weights) * 16'(band_final - 4'd1);

    // Halve the coarse step on each coarse packet
    assign step = 4'd4 >> packet[1:0];

    // A packet runs exactly while active
    assign base_en = active;

    // Select the packet's units. SEL is decoded from registers and may glitch just after the falling
    // edge, which the plate drivers ignore until phase 2.
    assign sel = rotate_units(units_now, first);

    // Advance at the start of each phase 2
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            active <= 1'b0;
            packet <= '0;
            band <= '0;
            units_now <= '0;
            first <= '0;
            last78 <= '0;
            pinned <= '0;
            sum1 <= '0;
            sum2 <= '0;
            dout <= '0;
            drdy <= 1'b0;
        end else begin
            logic       begin_new;
            logic [6:0] next;
            logic [4:0] units;
            logic [3:0] k;
            logic [1:0] last;

            drdy <= 1'b0;
            begin_new = 1'b0;
            next = packet + 7'd1;

            // Finish a conversion on the decision that follows its last packet
            if (active && packet == Packets - 1) begin
                last = level_of(comp);

                // Force 0 or 16383 where the last strobes all kept the CDAC at 0 or 16 units, because the
                // estimate alone stops near 26 and 16331. In range, no more than two strobes in a row do.
                if (at_end(band, last) && pinned == 3'(EndRun - 1))
                    dout <= band == 4'd1 ? 14'd0 : 14'd16383;
                else
                    dout <= code_of(coi_final, last78_final, level_of(comp_final));
                drdy <= 1'b1;
                begin_new = armed;
                active <= armed;
            end else if (!active) begin
                begin_new = armed;
                active <= armed;
            end

            if (begin_new) next = 7'd0;

            if (active && packet != Packets - 1 || begin_new) begin
                k = band;
                units = 5'd8;

                // Search the band on packets 0 to 3
                if (next == 0) begin
                    units = 5'd8;
                end else if (next < FineFirst) begin
                    units = comp[1] ? units_now + {1'b0, step} : units_now - {1'b0, step};
                end else begin
                    // Fine packets: k units first, then k - 1 plus the level of the last strobe
                    if (next == FineFirst) begin
                        k = clamp_band(comp[1] ? units_now : units_now - 5'd1);
                        band <= k;
                        units = {1'b0, k};
                        pinned <= '0;
                        sum1 <= '0;
                        sum2 <= '0;
                    end else begin
                        last = level_of(comp);
                        units = {1'b0, k} - 5'd1 + {3'd0, last};
                        pinned <= !at_end(k, last) ? 3'd0 : pinned == 3'(EndRun - 1) ? pinned : pinned + 3'd1;

                        // Sum the levels twice, as a cascade of two integrators
                        sum1 <= sum1 + {6'd0, last};
                        sum2 <= sum2 + {6'd0, sum1} + {12'd0, last};

                        // Keep the level of packet 78 for the estimate
                        if (next == Packets - 1) last78 <= last;
                    end
                end

                packet <= next;
                units_now <= units;

                // Rotate the units only in the fine step, from 0 in every conversion
                first <= (next <= FineFirst) ? 4'd0 : first + units_now[3:0];
            end else if (!(active && packet != Packets - 1)) begin
                units_now <= '0;
            end
        end
    end

endmodule
