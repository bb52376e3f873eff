// Switching activity of the routed control logic

`timescale 1ns / 1ps

module cdc_ctrl_activity_tb;

    localparam real Period = 50000.0;

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    logic [2:0] comp;
    logic [15:0] sel;
    logic base_en, exc_en, rst1, rst2;
    logic [13:0] dout;
    logic drdy;
    string dump;

    cdc_ctrl control (.clk, .pd, .start, .comp, .sel, .base_en, .exc_en, .rst1, .rst2, .dout, .drdy);

    cdc_loop core (
        .clk, .pd, .sel, .base_en, .exc_en, .rst1, .rst2,
        .cx(6.0), .cu(0.42), .coff(2.94), .threshold(1.5),
        .offset_low(0.0), .offset_mid(0.0), .offset_high(0.0),
        .comp
    );

    always #(Period / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("vcd=%s", dump)) $fatal(1, "no +vcd= file given");
        $dumpfile(dump);

        // Release PD, then hold START so conversions run back to back
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;
        start = 1'b1;

        // Record one whole conversion at 6 pF, from one DRDY to the next
        @(posedge drdy);
        $dumpvars(0, control);
        @(posedge drdy);
        $display("code %0d", dout);
        $dumpflush;
        $finish;
    end

    // Stop a run that never reaches its second DRDY
    initial begin
        #(Period * 200.0);
        $fatal(1, "no conversion finished");
    end

endmodule
