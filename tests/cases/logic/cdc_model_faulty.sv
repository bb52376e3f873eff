// Ideal loop in the shape of the model, with DRDY held for two cycles and a DOUT bit that no reset reaches

`timescale 1ns / 1ps

module cdc_model #(
    parameter real Cu = 0.42e-12,
    parameter real Coff = 2.94e-12
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        start,
    input  real         cx,
    output logic [13:0] dout,
    output logic        drdy
);

    logic [2:0]  comp;
    logic [15:0] sel;
    logic        base_en, exc_en, rst1, rst2;
    logic [13:0] code;
    logic        ready, ready_late, settled;

    cdc_ctrl control (.clk, .pd, .start, .comp, .sel, .base_en, .exc_en, .rst1, .rst2, .dout(code), .drdy(ready));

    cdc_loop core (
        .clk, .pd, .sel, .base_en, .exc_en, .rst1, .rst2,
        .cx, .cu(Cu), .coff(Coff), .threshold(1.5),
        .offset_low(0.0), .offset_mid(0.0), .offset_high(0.0),
        .comp
    );

    // Stretch DRDY by a cycle
    always @(negedge clk) ready_late <= ready;
    assign drdy = ready | ready_late;

    // Leave bit 0 unknown until the first strobe
    always @(posedge ready) settled <= 1'b1;
    assign dout = {code[13:1], settled === 1'b1 ? code[0] : 1'bx};

endmodule
