// START and PD sequencing of the conversion control

`timescale 1ns / 1ps

module cdc_ctrl_start_tb;

    localparam real Period = 50000.0;

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    logic [2:0] comp;
    logic [15:0] sel;
    logic base_en, exc_en, rst1, rst2;
    logic [13:0] dout;
    logic drdy;

    int failures = 0;
    int ready_count = 0;
    logic [13:0] last_code;

    // Ideal loop at 7.37 units above the baseline
    localparam real Unit = 0.42;

    cdc_ctrl dut (.*);

    cdc_loop core (
        .clk, .pd, .sel, .base_en, .exc_en, .rst1, .rst2,
        .cx((7.0 + 7.37) * Unit), .cu(Unit), .coff(7.0 * Unit), .threshold(1.5),
        .offset_low(0.0), .offset_mid(0.0), .offset_high(0.0),
        .comp
    );

    always #(Period / 2) clk = ~clk;

    always @(posedge drdy) begin
        ready_count++;
        last_code = dout;
    end

    // Check that no output is unknown once PD has reset the logic
    // The XOR reduction is X when any bit is X or Z; Icarus mistakes the value of $isunknown in an if.
    task automatic check_known(input string where);
        if ((^{sel, base_en, exc_en, rst1, rst2, dout, drdy}) === 1'bx) begin
            $display("FAIL %s: an output is unknown: sel %b base %b exc %b rst %b%b dout %b drdy %b", where, sel, base_en, exc_en, rst1, rst2, dout, drdy);
            failures++;
        end
    endtask

    // Run one conversion with START falling in the given cycle, and return its code
    int count_before;
    task automatic convert_once(input int fall_cycle, output logic [13:0] code, output int readies);
        count_before = ready_count;
        @(negedge clk);
        #(Period / 4) start = 1'b1;
        repeat (fall_cycle + 1) @(negedge clk);
        #(Period / 4) start = 1'b0;
        repeat (90 - fall_cycle) @(negedge clk);
        code = last_code;
        readies = ready_count - count_before;
    endtask

    logic [13:0] reference, code;
    int readies;
    int fall_cycles [5] = '{1, 2, 40, 78, 79};

    initial begin

        // Hold PD across a falling edge so the logic resets
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;
        check_known("after reset");

        // Reference: START held for the first cycle only
        convert_once(0, reference, readies);
        $display("reference code %0d", reference);
        if (readies != 1) begin
            $display("FAIL reference: %0d DRDY pulses", readies);
            failures++;
        end
        if (reference < 7547 - 1 || reference > 7547 + 1) begin
            $display("FAIL reference: code %0d, expected about %0d", reference, 7547);
            failures++;
        end

        // A started conversion finishes whatever cycle START falls in
        for (int index = 0; index < 5; index++) begin
            convert_once(fall_cycles[index], code, readies);
            if (readies != 1 || code != reference) begin
                $display("FAIL START falling in cycle %0d: %0d DRDY pulses, code %0d", fall_cycles[index], readies, code);
                failures++;
            end else begin
                $display("ok START falling in cycle %0d", fall_cycles[index]);
            end
        end

        // PD in mid-conversion returns the logic to reset, with every output known
        #(Period / 4) start = 1'b1;
        repeat (30) @(negedge clk);
        #(Period / 4) pd = 1'b1;
        start = 1'b0;
        #(Period);
        check_known("in power-down");
        if (!rst1 || !rst2 || sel != 0 || base_en || exc_en) begin
            $display("FAIL power-down: integrators not held in reset or plates not parked");
            failures++;
        end

        $display("%0d failures", failures);
        $finish;
    end

endmodule
