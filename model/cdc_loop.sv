// Ideal analog core

`timescale 1ns / 1ps

module cdc_loop #(
    // Non-overlap gap ahead of each phase, in ns
    parameter real Gap = 500.0
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [15:0] sel,
    input  logic        base_en,
    input  logic        exc_en,
    input  logic        rst1,
    input  logic        rst2,
    input  real         cx,
    input  real         cu,
    input  real         coff,
    input  real         threshold,
    input  real         offset_low,
    input  real         offset_mid,
    input  real         offset_high,
    output logic [2:0]  comp
);

    // States in units of the step that one unit gives v1
    real state1 = 0.0;
    real state2 = 0.0;
    real sampled = 0.0;
    real weighted;

    // Strobe the three comparators at the start of phase 1
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            comp <= 3'b000;
            state1 = 0.0;
            state2 = 0.0;
            sampled = 0.0;
        end else begin
            weighted = 2.0 * state1 + 3.0 * state2;
            comp <= {weighted > threshold + offset_high,
                     weighted > offset_mid,
                     weighted > -threshold + offset_low};
        end
    end

    // Reset and sample once PHI1 is up. The logic moves RST1 and RST2 on the rising edge, so they are
    // read a gap later, as the reset windows RST AND PHI1 read them.
    always @(posedge clk) begin
        #(Gap);
        if (!pd) begin
            if (rst1) state1 = 0.0;
            if (rst2) state2 = 0.0;
            sampled = state1;
        end
    end

    // Integrate the packet and a third of the sampled state in phase 2
    always @(negedge clk) begin
        #(Gap);
        if (!pd) begin
            state2 = state2 + sampled / 3.0;
            if (exc_en && base_en) state1 = state1 + (cx - coff) / cu - $countones(sel);
        end
    end

endmodule
