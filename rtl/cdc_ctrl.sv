// Conversion control

`timescale 1ns / 1ps

module cdc_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        start,
    input  logic        comp,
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
    localparam int FinePackets = Packets - FineFirst;
    localparam int Triangle = FinePackets * (FinePackets - 1) / 2;
    // 1536 / Triangle in 16-bit fixed point, so one code is Cu / 1024
    localparam int Scale = (1536 * 65536 + Triangle / 2) / Triangle;

    logic        active;
    logic        armed;      // a packet follows at the next falling edge
    logic [6:0]  packet;     // index of the packet now integrating
    logic [4:0]  level;      // its feedback units
    logic [3:0]  step;
    logic [3:0]  band;       // k, the coarse result
    logic [3:0]  pointer;    // DWA start of the next fine packet
    logic [6:0]  sum1;
    logic [12:0] sum2;

    // Take a run of units from a start position, wrapping round the 16
    function automatic logic [15:0] rotate_units(input logic [4:0] count, input logic [3:0] first);
        logic [31:0] run;
        run = ((32'h1 << count) - 32'h1) << first;
        return run[15:0] | run[31:16];
    endfunction

    // Form the code from k, the CoI sum and the last decision, clamped
    function automatic logic [13:0] code_of(input logic [3:0] k, input logic [12:0] coi, input logic last);
        logic signed [31:0] fraction;
        logic signed [31:0] code;
        fraction = ((2 * $signed({19'd0, coi}) + 2 * $signed({31'd0, last}) - 1) * Scale + 32768) >>> 16;
        code = 1024 * ($signed({28'd0, k}) - 1) + fraction;
        if (code < 0) code = 0;
        if (code > 16383) code = 16383;
        return code[13:0];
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

    // Advance at the start of each phase 2
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            active <= 1'b0;
            packet <= '0;
            level <= '0;
            step <= '0;
            band <= '0;
            pointer <= '0;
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
            logic       high;

            drdy <= 1'b0;
            begin_new = 1'b0;
            next = packet + 7'd1;

            // Finish a conversion on the decision that follows its last packet
            if (active && packet == Packets - 1) begin
                dout <= code_of(band, sum2, comp);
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
                high = 1'b0;
                units = 5'd8;

                // Search the band on packets 0 to 3
                if (next == 0) begin
                    step <= 4'd4;
                    sum1 <= '0;
                    sum2 <= '0;
                end else if (next < FineFirst) begin
                    units = comp ? level + {1'b0, step} : level - {1'b0, step};
                    step <= step >> 1;
                end else begin
                    // Fine packets: k - 1 units first, then k + 2 after a 1 and k - 1 after a 0
                    if (next == FineFirst) begin
                        k = clamp_band(comp ? level : level - 5'd1);
                        band <= k;
                    end else begin
                        high = comp;
                    end
                    units = high ? {1'b0, k} + 5'd2 : {1'b0, k} - 5'd1;

                    // Sum the high packets twice, as a cascade of two integrators
                    sum2 <= sum2 + {6'd0, sum1};
                    sum1 <= sum1 + {6'd0, high};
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
