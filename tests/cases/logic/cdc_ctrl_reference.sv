// Previous conversion control with SEL from flip-flops, kept as the equivalence reference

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
    logic [4:0]  level;      // its feedback units
    logic [3:0]  step;
    logic [3:0]  band;       // k, the coarse result
    logic [3:0]  pointer;    // DWA start of the next fine packet
    logic [1:0]  previous;   // level of the last fine strobe
    logic [3:0]  pinned;     // fine strobes in a row at the end of the CDAC
    logic [10:0] sum1;
    logic [15:0] sum2;
    logic        finishing;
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

    assign exc_en = armed;

    // Hold the estimate's operands at zero until the last decision, so its adders switch once a
    // conversion and not on every fine packet
    assign finishing = active && packet == Packets - 1;
    assign coi_final = finishing ? sum2 : '0;
    assign last78_final = finishing ? previous : '0;
    assign comp_final = finishing ? comp : '0;

    // Advance at the start of each phase 2
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            active <= 1'b0;
            packet <= '0;
            level <= '0;
            step <= '0;
            band <= '0;
            pointer <= '0;
            previous <= '0;
            pinned <= '0;
            sum1 <= '0;
            sum2 <= '0;
            sel <= '0;
            base_en <= 1'b0;
            rst1 <= 1'b1;
            rst2 <= 1'b1;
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
                if (at_end(band, last) && pinned >= EndRun - 1)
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
                    step <= 4'd4;
                    sum1 <= '0;
                    sum2 <= '0;
                end else if (next < FineFirst) begin
                    units = comp[1] ? level + {1'b0, step} : level - {1'b0, step};
                    step <= step >> 1;
                end else begin
                    // Fine packets: k units first, then k - 1 plus the level of the last strobe
                    if (next == FineFirst) begin
                        k = clamp_band(comp[1] ? level : level - 5'd1);
                        band <= k;
                        units = {1'b0, k};
                        previous <= '0;
                        pinned <= '0;
                    end else begin
                        last = level_of(comp);
                        units = {1'b0, k} - 5'd1 + {3'd0, last};
                        previous <= last;
                        pinned <= !at_end(k, last) ? 4'd0 : pinned == 4'd15 ? pinned : pinned + 4'd1;
                    end

                    // Sum the feedback twice, as a cascade of two integrators
                    sum1 <= sum1 + {6'd0, units};
                    sum2 <= sum2 + {5'd0, sum1} + {11'd0, units};
                end

                packet <= next;
                level <= units;
                base_en <= 1'b1;

                // Rotate the units only in the fine step, from 0 in every conversion
                if (next < FineFirst) begin
                    sel <= rotate_units(units, 4'd0);
                    pointer <= '0;
                end else if (next == FineFirst) begin
                    sel <= rotate_units(units, 4'd0);
                    pointer <= units[3:0];
                end else begin
                    sel <= rotate_units(units, pointer);
                    pointer <= pointer + units[3:0];
                end

                // Reset both integrators ahead of packets 0 to 4
                rst1 <= next < FineFirst || next == Packets - 1;
                rst2 <= next < FineFirst || next == Packets - 1;
            end else if (!(active && packet != Packets - 1)) begin
                sel <= '0;
                base_en <= 1'b0;
                rst1 <= 1'b1;
                rst2 <= 1'b1;
            end
        end
    end

endmodule
