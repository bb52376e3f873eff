// Control logic in the ideal loop, swept over 4 to 8 pF

`timescale 1ns / 1ps

module cdc_ideal_loop_tb;

    localparam real Period = 50000.0;
    localparam real Unit = 0.42;
    localparam int Lanes = 15;
    localparam int Points = 1201;
    localparam int Conversions = Points + 2;

    // Sweep steps of 1/300 pF, finer than 0.01 Cu at every corner
    localparam real Step = 4.0 / (Points - 1);

    // Lanes: unit corner, threshold and the offsets of COMPL, COMPM and COMPH, in unit steps
    string corner [Lanes] = '{"tt", "ss_cold", "ff_hot",
                              "tt", "tt", "tt", "tt", "tt", "tt",
                              "ss_cold", "ss_cold", "ss_cold", "ss_cold", "ss_cold", "ss_cold"};
    real scale [Lanes] = '{1.000, 1.130, 0.878,
                           1.000, 1.000, 1.000, 1.000, 1.000, 1.000,
                           1.130, 1.130, 1.130, 1.130, 1.130, 1.130};
    real threshold [Lanes] = '{1.5, 1.5, 1.5, 1.0, 2.0, 1.5, 1.5, 1.5, 1.5, 1.0, 2.0, 1.5, 1.5, 1.5, 1.5};
    real offset_low [Lanes] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.1, -0.1, -0.1, 0.0, 0.0, 0.1, 0.1, -0.1, -0.1};
    real offset_mid [Lanes] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.1, 0.1, 0.1, 0.0, 0.0, 0.1, 0.1, 0.1, 0.1};
    real offset_high [Lanes] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.1, -0.1, 0.1, -0.1, 0.0, 0.0, 0.1, -0.1, 0.1, -0.1};

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    logic [2:0] comp [Lanes];
    logic [15:0] sel [Lanes];
    logic base_en [Lanes], exc_en [Lanes], rst1 [Lanes], rst2 [Lanes];
    logic [13:0] dout [Lanes];
    logic drdy [Lanes];

    real cx = 4.0;
    real unit [Lanes];
    real baseline [Lanes];
    int count = 0;
    int failures = 0;
    logic [13:0] codes [Lanes * Conversions];

    genvar lane;
    generate
        for (lane = 0; lane < Lanes; lane++) begin : loop
            cdc_ctrl control (
                .clk, .pd, .start, .comp(comp[lane]), .sel(sel[lane]),
                .base_en(base_en[lane]), .exc_en(exc_en[lane]), .rst1(rst1[lane]), .rst2(rst2[lane]),
                .dout(dout[lane]), .drdy(drdy[lane])
            );
            cdc_loop core (
                .clk, .pd, .sel(sel[lane]), .base_en(base_en[lane]), .exc_en(exc_en[lane]),
                .rst1(rst1[lane]), .rst2(rst2[lane]),
                .cx, .cu(unit[lane]), .coff(baseline[lane]), .threshold(threshold[lane]),
                .offset_low(offset_low[lane]), .offset_mid(offset_mid[lane]), .offset_high(offset_high[lane]),
                .comp(comp[lane])
            );
        end
    endgenerate

    always #(Period / 2) clk = ~clk;

    // Return the input of one conversion: the sweep, then both ends beyond the CDAC
    function automatic real input_of(input int index);
        if (index < Points) return 4.0 + index * Step;
        if (index == Points) return 2.5;
        return 12.0;
    endfunction

    // Record every lane's code and move to the next input before packet 0 integrates
    always @(posedge drdy[0]) begin
        for (int index = 0; index < Lanes; index++) begin
            if (drdy[index] !== 1'b1) begin
                $display("FAIL lane %0d: DRDY out of step with lane 0", index);
                failures++;
            end
            codes[index * Conversions + count] = dout[index];
        end
        count++;
        if (count < Conversions) cx = input_of(count);
    end

    // Print the figures of one lane in fF
    task automatic report(input int index);
        real cu, code, error, peak, line, inl, three_point;
        int low, high;
        cu = Unit * scale[index];
        peak = 0.0;
        inl = 0.0;
        for (int point = 0; point < Points; point++) begin
            code = codes[index * Conversions + point];
            error = abs_of(baseline[index] + code * cu / 1024.0 - input_of(point)) * 1000.0;
            if (error > peak) peak = error;
            line = codes[index * Conversions] + (real'(codes[index * Conversions + Points - 1]) - codes[index * Conversions])
                   * point / (Points - 1.0);
            error = abs_of(code - line) * cu / 1024.0 * 1000.0;
            if (error > inl) inl = error;
        end
        three_point = abs_of(codes[index * Conversions + 600]
                             - (real'(codes[index * Conversions + 150]) + codes[index * Conversions + 1050]) / 2.0)
                      * cu / 1024.0 * 1000.0;
        low = codes[index * Conversions + Points];
        high = codes[index * Conversions + Points + 1];
        $display("%-8s T %.1f offsets %+.1f %+.1f %+.1f: peak %.3f fF, INL %.3f fF, three-point %.3f fF, 2.5 pF %0d, 12 pF %0d",
                 corner[index], threshold[index], offset_low[index], offset_mid[index], offset_high[index],
                 peak, inl, three_point, low, high);
        if (low != 0 || high != 16383) begin
            $display("FAIL %s T %.1f: 2.5 pF reads %0d and 12 pF reads %0d", corner[index], threshold[index], low, high);
            failures++;
        end
    endtask

    function automatic real abs_of(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        for (int index = 0; index < Lanes; index++) begin
            unit[index] = Unit * scale[index];
            baseline[index] = 7.0 * unit[index];
        end

        // Release PD, then hold START so the conversions run back to back
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;
        start = 1'b1;
        wait (count == Conversions) #(Period / 4);
        start = 1'b0;
        $display("%0d conversions", count);

        // Print the corners, then the threshold and offset cases
        for (int index = 0; index < Lanes; index++) begin
            if (index == 3) $display("threshold and offsets, constants fitted at T = 1.5");
            report(index);
        end
        $display("%0d failures", failures);
        $finish;
    end

    // Refuse a run that stalls or completes no conversion
    initial begin
        #(Period * 82.0 * (Conversions + 2));
        $display("FAIL the sweep stopped after %0d conversions", count);
        $display("%0d conversions", count);
        $finish;
    end

endmodule
