// Reset test of the control logic

`timescale 1ns / 1ps

`ifndef CONTROL
`define CONTROL control
`endif

// Flag every control output that is unknown once monitoring starts
module cdc_reset_monitor #(
    parameter string Name = "lane"
) (
    input logic        clk,
    input logic        pd,
    input logic        enable,
    input logic [15:0] sel,
    input logic        base_en,
    input logic        exc_en,
    input logic        rst1,
    input logic        rst2,
    input logic [13:0] dout,
    input logic        drdy
);

    localparam int Outputs = 7;
    string names [Outputs] = '{"SEL", "BASE_EN", "EXC_EN", "RST1", "RST2", "DOUT", "DRDY"};
    bit seen [Outputs];
    int unknowns = 0;

    // Sample 1 ns after every edge and every output change, so a value that settles within a time step
    // is not counted
    always begin
        @(clk or pd or enable or sel or base_en or exc_en or rst1 or rst2 or dout or drdy);
        #1;
        if (enable) begin
            logic known [Outputs];
            known = '{(^sel) !== 1'bx, (^base_en) !== 1'bx, (^exc_en) !== 1'bx, (^rst1) !== 1'bx,
                      (^rst2) !== 1'bx, (^dout) !== 1'bx, (^drdy) !== 1'bx};
            for (int index = 0; index < Outputs; index++)
                if (!known[index] && !seen[index]) begin
                    seen[index] = 1'b1;
                    unknowns++;
                    $display("FAIL %s: %s unknown at %0.3f us (PD %b): SEL %b BASE_EN %b EXC_EN %b RST %b%b DOUT %b DRDY %b",
                             Name, names[index], $realtime / 1000.0, pd, sel, base_en, exc_en, rst1, rst2, dout, drdy);
                end
        end
    end

endmodule

module cdc_reset_tb;

    localparam real Period = 50000.0;
    localparam int Packets = 80;

    // Both start with every input unknown but the clock. PD rises from unknown on the power-up lane, and is
    // high from time zero on the held lane, which Icarus sees as no edge at all.
    logic clk = 1'b1;
    logic pd_up, start_up;
    logic pd_held = 1'b1;
    logic start_held;
    logic monitor_up = 1'b0;
    logic monitor_held = 1'b0;
    real cx = 6.0e-12;
    wire [13:0] dout_up, dout_held;
    wire drdy_up, drdy_held;
    int ready_up = 0;
    int ready_held = 0;
    int problems = 0;

    always #(Period / 2) clk = ~clk;

    cdc_model power_up (.clk, .pd(pd_up), .start(start_up), .cx, .dout(dout_up), .drdy(drdy_up));
    cdc_model held (.clk, .pd(pd_held), .start(start_held), .cx, .dout(dout_held), .drdy(drdy_held));

    cdc_reset_monitor #(.Name("power_up")) monitor_power_up (
        .clk, .pd(pd_up), .enable(monitor_up), .sel(power_up.`CONTROL.sel), .base_en(power_up.`CONTROL.base_en),
        .exc_en(power_up.`CONTROL.exc_en), .rst1(power_up.`CONTROL.rst1), .rst2(power_up.`CONTROL.rst2),
        .dout(dout_up), .drdy(drdy_up)
    );

    cdc_reset_monitor #(.Name("held")) monitor_held_lane (
        .clk, .pd(pd_held), .enable(monitor_held), .sel(held.`CONTROL.sel), .base_en(held.`CONTROL.base_en),
        .exc_en(held.`CONTROL.exc_en), .rst1(held.`CONTROL.rst1), .rst2(held.`CONTROL.rst2),
        .dout(dout_held), .drdy(drdy_held)
    );

    always @(posedge drdy_up) ready_up++;
    always @(posedge drdy_held) ready_held++;

    // Wait for a DRDY strobe on both lanes, up to a conversion and a few cycles
    task automatic wait_both(input int up_before, input int held_before, input string where);
        for (int cycle = 0; cycle < Packets + 4; cycle++) begin
            @(negedge clk);
            if (ready_up > up_before && ready_held > held_before) begin
                #(Period / 4);
                return;
            end
        end
        $display("FAIL sequence: no DRDY %s (power_up %0d, held %0d strobes)", where, ready_up - up_before,
                 ready_held - held_before);
        problems++;
        #(Period / 4);
    endtask

    // Raise START on both lanes across one rising edge, from CLK low
    task automatic convert(input string where);
        int up_before, held_before;
        up_before = ready_up;
        held_before = ready_held;
        start_up = 1'b1;
        start_held = 1'b1;
        @(negedge clk);
        #(Period / 4);
        start_up = 1'b0;
        start_held = 1'b0;
        wait_both(up_before, held_before, where);
    endtask

    initial begin

        // Drive PD high on the power-up lane before any clock edge, and watch from then on
        #1000 pd_up = 1'b1;
        #1 monitor_up = 1'b1;
        $display("power_up: PD raised at 1 us with CLK and START unknown to the logic");

        // Watch the held lane once PD has been high across one falling and one rising edge
        @(negedge clk);
        @(posedge clk);
        #1 monitor_held = 1'b1;
        $display("held: PD high since time zero, watched from %0.1f us", $realtime / 1000.0);

        // Release both with START low, idle, then convert twice
        @(negedge clk);
        #(Period / 4);
        start_up = 1'b0;
        start_held = 1'b0;
        pd_up = 1'b0;
        pd_held = 1'b0;
        $display("PD released at %0.1f us", $realtime / 1000.0);
        repeat (3) @(negedge clk);
        #(Period / 4);
        convert("in the first conversion");
        repeat (3) @(negedge clk);
        #(Period / 4);
        convert("in the second conversion");

        // Raise PD in packet 30 with START and the comparators unknown, then release and convert
        start_up = 1'b1;
        start_held = 1'b1;
        @(negedge clk);
        #(Period / 4);
        start_up = 1'b0;
        start_held = 1'b0;
        repeat (30) @(negedge clk);
        #(Period / 4);
        pd_up = 1'b1;
        pd_held = 1'b1;
        start_up = 1'bx;
        start_held = 1'bx;
        force power_up.`CONTROL.comp = 3'bxxx;
        force held.`CONTROL.comp = 3'bxxx;
        $display("PD raised in packet 30 at %0.1f us, START and comparators unknown", $realtime / 1000.0);
        repeat (2) @(negedge clk);
        #(Period / 4);
        release power_up.`CONTROL.comp;
        release held.`CONTROL.comp;
        start_up = 1'b0;
        start_held = 1'b0;
        pd_up = 1'b0;
        pd_held = 1'b0;
        repeat (3) @(negedge clk);
        #(Period / 4);
        convert("after the second power-down");
        repeat (3) @(negedge clk);

        $display("conversions: power_up %0d, held %0d", ready_up, ready_held);
        if (problems == 0) $display("reset_unknowns = %0d", monitor_power_up.unknowns + monitor_held_lane.unknowns);
        $finish;
    end

endmodule
