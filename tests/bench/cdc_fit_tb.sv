// Estimate fit data from the ideal loop

`timescale 1ns / 1ps

module cdc_fit_tb;

    localparam real Period = 50000.0;
    localparam real Unit = 0.42;
    localparam real Baseline = 7.0 * Unit;

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    logic [2:0] comp;
    logic [15:0] sel;
    logic base_en, exc_en, rst1, rst2;
    logic [13:0] dout;
    logic drdy;

    real first_pf = 4.0;
    real last_pf = 8.0;
    real step_units = 0.001;
    real cx;
    int points;
    int index = 0;

    cdc_ctrl dut (.*);

    cdc_loop core (
        .clk, .pd, .sel, .base_en, .exc_en, .rst1, .rst2,
        .cx, .cu(Unit), .coff(Baseline), .threshold(1.5),
        .offset_low(0.0), .offset_mid(0.0), .offset_high(0.0),
        .comp
    );

    always #(Period / 2) clk = ~clk;

    // Print x, S, L78 and L79 where the logic forms each code
    always @(negedge clk) begin
        if (dut.active && dut.packet == 79)
            $display("point %.6f %0d %0d %0d", (cx - Baseline) / Unit, dut.coi_final, dut.last78, $countones(comp));
    end

    // Move to the next input as each conversion ends
    always @(posedge drdy) begin
        index++;
        cx = first_pf + index * step_units * Unit;
        if (index == points) begin
            $display("%0d conversions", index);
            $finish;
        end
    end

    initial begin
        void'($value$plusargs("first=%f", first_pf));
        void'($value$plusargs("last=%f", last_pf));
        void'($value$plusargs("step=%f", step_units));
        points = $rtoi((last_pf - first_pf) / (step_units * Unit)) + 1;
        cx = first_pf;

        // Release PD, then hold START so the conversions run back to back
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;
        start = 1'b1;
        #(Period * 82.0 * (points + 2));
        $display("FAIL the sweep stopped after %0d conversions", index);
        $finish;
    end

endmodule
