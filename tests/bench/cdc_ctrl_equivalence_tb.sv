// Control logic against its reference

`timescale 1ns / 1ps

module cdc_ctrl_equivalence_tb;

    localparam real Period = 50000.0;
    localparam real Unit = 0.42;

    // Ways of deciding the comparators in one conversion
    localparam int Random = 0;
    localparam int Thermometer = 1;
    localparam int Loop = 2;
    localparam int Pinned = 3;
    localparam int PinnedBroken = 4;
    localparam int Biased = 5;
    localparam int Modes = 6;

    int conversions = 2000;
    int seed = 1;
    int shown = 10;
    int reported = 0;

    // Draw every random number from one seeded state
    int unsigned state;

    function automatic int unsigned draw();
        return $urandom(state);
    endfunction

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    logic [2:0] driven = 3'b000;
    logic [2:0] looped;
    logic [2:0] comp;

    logic [15:0] sel, sel_ref;
    logic base_en, exc_en, rst1, rst2, base_en_ref, exc_en_ref, rst1_ref, rst2_ref;
    logic [13:0] dout, dout_ref;
    logic drdy, drdy_ref;

    cdc_ctrl control (.clk, .pd, .start, .comp, .sel, .base_en, .exc_en, .rst1, .rst2, .dout, .drdy);

    cdc_ctrl_reference reference (
        .clk, .pd, .start, .comp, .sel(sel_ref), .base_en(base_en_ref), .exc_en(exc_en_ref),
        .rst1(rst1_ref), .rst2(rst2_ref), .dout(dout_ref), .drdy(drdy_ref)
    );

    // Ideal loop for realistic decisions, run by the logic under test
    real cx = 6.0;
    real offset_low = 0.0, offset_mid = 0.0, offset_high = 0.0;

    cdc_loop core (
        .clk, .pd, .sel, .base_en, .exc_en, .rst1, .rst2,
        .cx, .cu(Unit), .coff(7.0 * Unit), .threshold(1.5),
        .offset_low, .offset_mid, .offset_high,
        .comp(looped)
    );

    int mode = Loop;
    assign comp = mode == Loop ? looped : driven;

    always #(Period / 2) clk = ~clk;

    // Compare every output, unknowns included. RST1 and RST2 now move on the rising edge, half a
    // cycle after the reference's, and the core uses them only while PHI1 is high, so they are
    // compared only while CLK is high. The host moves PD in phase 1 too.
    logic [35:0] outputs, outputs_ref;

    longint samples = 0;
    longint cycles = 0;
    int mismatches = 0;
    int unknowns = 0;
    int codes = 0;
    int ends = 0;
    int aborted = 0;
    bit watching = 1'b0;

    task automatic compare(input string where);
        outputs = {sel, base_en, exc_en, rst1 | !clk, rst2 | !clk, dout, drdy};
        outputs_ref = {sel_ref, base_en_ref, exc_en_ref, rst1_ref | !clk, rst2_ref | !clk, dout_ref, drdy_ref};
        samples++;
        if (outputs !== outputs_ref) begin
            mismatches++;
            if (mismatches <= shown)
                $display("FAIL %s at %0.3f us (PD %b START %b COMP %b): SEL %h/%h BASE_EN %b/%b EXC_EN %b/%b RST %b%b/%b%b DOUT %0d/%0d DRDY %b/%b",
                         where, $realtime / 1000.0, pd, start, comp, sel, sel_ref, base_en, base_en_ref,
                         exc_en, exc_en_ref, rst1, rst2, rst1_ref, rst2_ref, dout, dout_ref, drdy, drdy_ref);
        end else if ((^outputs) === 1'bx) begin
            unknowns++;
            if (unknowns <= shown)
                $display("FAIL %s at %0.3f us: an output is unknown in both: %b", where, $realtime / 1000.0, outputs);
        end
    endtask

    // Sample 2 ns after every edge and 1 ns before the next, and after every change of PD
    always @(posedge clk or negedge clk) begin
        if (watching) begin
            if (clk) cycles++;
            #2 compare(clk ? "after rising edge" : "after falling edge");
            #(Period / 2 - 3) compare("before edge");
        end
    end

    always @(pd) begin
        if (watching) #2 compare("after PD");
    end

    // Count conversions and their end codes
    always @(posedge drdy_ref) begin
        codes++;
        if (dout_ref == 0 || dout_ref == 16383) ends++;
    end

    // Decide the comparators within 1 us after each rising edge, as the strobe and latch do
    int flip_packet = 0;
    int packet = 0;
    int bias = 50;

    always @(posedge clk) begin
        int delay;
        delay = 1 + draw() % 999;
        packet++;
        #(delay);
        case (mode)
            Random: driven = 3'(draw());
            Thermometer: driven = 3'((1 << (draw() % 4)) - 1);
            Pinned: driven = bias >= 50 ? 3'b111 : 3'b000;
            PinnedBroken: driven = (packet == flip_packet) == (bias >= 50) ? 3'b000 : 3'b111;
            Biased: driven = draw() % 100 < bias ? 3'b111 : 3'(draw() % 4 == 0 ? draw() : 0);
            default: driven = driven;
        endcase
    end

    // Pick the next conversion's decisions at each reference DRDY and at each start of a run
    task automatic pick_mode();
        mode = draw() % Modes;
        bias = draw() % 101;
        flip_packet = 70 + draw() % 12;
        packet = 0;
        cx = 2.5 + (draw() % 9501) / 1000.0;
        offset_low = (int'(draw() % 101) - 50) / 100.0;
        offset_mid = (int'(draw() % 101) - 50) / 100.0;
        offset_high = (int'(draw() % 101) - 50) / 100.0;
    endtask

    always @(posedge drdy_ref) pick_mode();

    // Host sequence: START and PD change after a rising edge, as a host on CLK drives them
    task automatic host_cycle(output bit abort);
        int roll;
        abort = 1'b0;
        @(posedge clk);
        roll = draw() % 1000;
        #(1 + draw() % 499);
        if (roll < 2) begin
            // PD in mid-run, held for one to three periods
            pd = 1'b1;
            abort = 1'b1;
            repeat (1 + draw() % 3) @(posedge clk);
            #(1 + draw() % 499);
            pd = 1'b0;
        end else if (roll < 6) begin
            start = 1'b0;
        end else if (roll < 8) begin
            // A pulse of START one period long
            start = 1'b1;
            @(posedge clk);
            #(1 + draw() % 499);
            start = 1'b0;
        end else if (roll < 40) begin
            start = 1'b1;
        end
    endtask

    initial begin
        bit abort;

        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("seed=%d", seed));
        state = seed;
        $display("equivalence: %0d conversions, seed %0d", conversions, seed);

        // Hold PD over both edges so every register resets
        repeat (2) @(negedge clk);
        #(Period / 4);
        watching = 1'b1;
        pd = 1'b0;
        pick_mode();

        while (codes < conversions) begin
            host_cycle(abort);
            if (abort) begin
                aborted++;
                pick_mode();
            end
            if (codes >= reported + 500) begin
                reported = codes;
                $display("equivalence: %0d conversions, %0d cycles, %0d mismatches", codes, cycles, mismatches);
            end
        end

        watching = 1'b0;
        $display("equivalence: %0d conversions (%0d at an end code, %0d power-downs), %0d cycles, %0d samples",
                 codes, ends, aborted, cycles, samples);
        $display("mismatches = %0d", mismatches);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
