// Control logic bench around the model

`timescale 1ns / 1ps

// Instance of the control logic inside the model
`ifndef CONTROL
`define CONTROL control
`endif

module cdc_logic_tb;

    localparam real Period = 50000.0;
    localparam real Unit = 0.42e-12;
    localparam int Lanes = 3;
    localparam int Packets = 80;
    localparam int FineFirst = 4;

    // In-range codes must read within this many fF of the input. The ideal loop reads within 0.32 fF at the
    // cap-high unit, rounding included, and the rest is room for the model's finite gain and settling.
    localparam real Tolerance = 0.5;

    // Sweep of the fine step's span in units above the baseline, then fixed inputs in pF
    localparam int SpanPoints = 41;
    localparam real SpanLow = 0.5;
    localparam real SpanHigh = 15.5;
    localparam int Fixed = 7;
    localparam int Inputs = SpanPoints + Fixed;
    localparam int Low = SpanPoints + 5;
    localparam int High = SpanPoints + 6;
    real fixed_pf [Fixed] = '{4.0, 4.5, 6.0, 7.5, 8.0, 2.5, 12.0};

    // MIM corners: nominal, cap high and cap low
    string corner [Lanes] = '{"nominal", "cap_high", "cap_low"};
    real scale [Lanes] = '{1.0, 1.13, 0.878};

    // Checks, each judged in every lane
    localparam int DrdyStrobe = 0;
    localparam int DrdyTiming = 1;
    localparam int DoutHold = 2;
    localparam int CodeRange = 3;
    localparam int CodeEnds = 4;
    localparam int StartRelease = 5;
    localparam int StartShort = 6;
    localparam int BackToBack = 7;
    localparam int PowerDown = 8;
    localparam int PowerDownAbort = 9;
    localparam int DwaStart = 10;
    localparam int DwaRun = 11;
    localparam int DwaPointer = 12;
    localparam int DwaBalance = 13;
    localparam int FineLevels = 14;
    localparam int Resets = 15;
    localparam int Sequence = 16;
    localparam int Checks = 17;
    string names [Checks] = '{"drdy_strobe", "drdy_timing", "dout_hold", "code_range", "code_ends",
                              "start_release", "start_short", "back_to_back", "power_down", "power_down_abort",
                              "dwa_start", "dwa_run", "dwa_pointer", "dwa_balance", "fine_levels", "resets",
                              "sequence"};
    int evaluated [Checks * Lanes];
    int failed [Checks * Lanes];

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    real cx [Lanes];
    wire [13:0] dout [Lanes];
    wire drdy [Lanes];
    wire [15:0] sel [Lanes];
    wire base_en [Lanes], exc_en [Lanes], rst1 [Lanes], rst2 [Lanes];

    // What the monitors saw
    int ready_count [Lanes];
    int busy_count [Lanes];
    int code_misses [Lanes];
    int expect_code [Lanes];
    logic [13:0] last_code [Lanes];
    int ready_mark [Lanes], busy_mark [Lanes];
    int codes [Inputs * Lanes];

    always #(Period / 2) clk = ~clk;

    // Record one evaluation of a check, and print its first three failures
    task automatic check(input int id, input int lane, input bit pass, input string detail);
        evaluated[id * Lanes + lane]++;
        if (!pass) begin
            failed[id * Lanes + lane]++;
            if (failed[id * Lanes + lane] <= 3)
                $display("FAIL %s %s at %0.1f us: %s", names[id], corner[lane], $realtime / 1000.0, detail);
        end
    endtask

    // Take a run of units from a start position, wrapping round the 16
    function automatic logic [15:0] run_of(input int count, input int first);
        logic [31:0] run;
        run = ((33'h1 << count) - 33'h1) << first;
        return run[15:0] | run[31:16];
    endfunction

    // Find whether the units form one run, wrapping round the 16
    function automatic bit is_run(input logic [15:0] units);
        for (int first = 0; first < 16; first++)
            if (units === run_of($countones(units), first)) return 1'b1;
        return 1'b0;
    endfunction

    genvar lane;
    generate
        for (lane = 0; lane < Lanes; lane++) begin : loop
            localparam real Scale = lane == 0 ? 1.0 : lane == 1 ? 1.13 : 0.878;

            cdc_model #(.Cu(Unit * Scale), .Coff(7.0 * Unit * Scale)) model (
                .clk, .pd, .start, .cx(cx[lane]), .dout(dout[lane]), .drdy(drdy[lane])
            );

            assign sel[lane] = model.`CONTROL.sel;
            assign base_en[lane] = model.`CONTROL.base_en;
            assign exc_en[lane] = model.`CONTROL.exc_en;
            assign rst1[lane] = model.`CONTROL.rst1;
            assign rst2[lane] = model.`CONTROL.rst2;

            int packet = -1;
            int band = 0;
            int pointer = 0;
            int changes = 0;
            int usage [16];
            real rise = 0.0;

            // Time each DRDY strobe
            always @(posedge drdy[lane]) rise = $realtime;

            always @(negedge drdy[lane])
                if (pd === 1'b0)
                    check(DrdyStrobe, lane, $realtime - rise == Period,
                          $sformatf("DRDY high for %0.3f us", ($realtime - rise) / 1000.0));

            always @(dout[lane]) changes++;

            // Reset the integrators in the phase 1 after packets 0 to 3 and 79, and hold them in reset between
            // conversions. RST1 and RST2 move on the rising edge, so they are read just after it.
            always @(posedge clk) begin
                #1;
                if (pd === 1'b0)
                    check(Resets, lane, rst1[lane] === rst2[lane]
                          && rst1[lane] === (packet < 0 || packet < FineFirst || packet == Packets - 1)
                          && (packet >= 0 || sel[lane] === 16'h0),
                          $sformatf("packet %0d: RST1 %b RST2 %b SEL %h", packet, rst1[lane], rst2[lane], sel[lane]));
            end

            // Follow the packets from the control outputs just after each falling edge
            always @(negedge clk) begin : sample
                int units;
                #1;
                if (pd !== 1'b0) begin
                    packet = -1;
                    changes = 0;
                end else begin

                    // Check that DRDY follows packet 79 alone, and DOUT moves only with it
                    check(DrdyTiming, lane, drdy[lane] === (packet == Packets - 1),
                          $sformatf("DRDY %b after packet %0d", drdy[lane], packet));
                    check(DoutHold, lane, changes == 0 || changes == 1 && drdy[lane] === 1'b1,
                          $sformatf("DOUT changed %0d times, DRDY %b", changes, drdy[lane]));
                    changes = 0;
                    if (drdy[lane] === 1'b1) begin
                        ready_count[lane]++;
                        last_code[lane] = dout[lane];
                        if (expect_code[lane] >= 0 && dout[lane] !== expect_code[lane]) begin
                            code_misses[lane]++;
                            $display("note %s: code %0d where %0d was expected", corner[lane], dout[lane],
                                     expect_code[lane]);
                        end
                    end

                    // Count packets from the rise of BASE_EN
                    if (base_en[lane] !== 1'b1) packet = -1;
                    else if (packet < 0 || packet == Packets - 1) packet = 0;
                    else packet++;
                    if (base_en[lane] === 1'b1) busy_count[lane]++;

                    units = $countones(sel[lane]);
                    if (packet >= 0 && packet < FineFirst) begin
                        check(DwaStart, lane, sel[lane] === run_of(units, 0),
                              $sformatf("coarse packet %0d takes %h", packet, sel[lane]));
                    end else if (packet == FineFirst) begin
                        band = units;
                        pointer = units % 16;
                        for (int unit = 0; unit < 16; unit++) usage[unit] = sel[lane][unit];
                        check(FineLevels, lane, band >= 1 && band <= 14, $sformatf("k %0d", band));
                        check(DwaStart, lane, sel[lane] === run_of(units, 0),
                              $sformatf("first fine packet takes %h", sel[lane]));
                    end else if (packet > FineFirst) begin
                        check(FineLevels, lane, units >= band - 1 && units <= band + 2,
                              $sformatf("packet %0d takes %0d units with k %0d", packet, units, band));
                        check(DwaRun, lane, is_run(sel[lane]), $sformatf("packet %0d takes %h", packet, sel[lane]));
                        check(DwaPointer, lane, sel[lane] === run_of(units, pointer),
                              $sformatf("packet %0d takes %h, expected %0d units from unit %0d",
                                        packet, sel[lane], units, pointer));
                        pointer = (pointer + units) % 16;
                        for (int unit = 0; unit < 16; unit++) usage[unit] += sel[lane][unit];

                        // Check that every unit served within one packet of every other
                        if (packet == Packets - 1) begin
                            int most, least;
                            most = 0;
                            least = 1 << 30;
                            for (int unit = 0; unit < 16; unit++) begin
                                if (usage[unit] > most) most = usage[unit];
                                if (usage[unit] < least) least = usage[unit];
                            end
                            check(DwaBalance, lane, most - least <= 1,
                                  $sformatf("units used %0d to %0d times", least, most));
                        end
                    end
                end
            end
        end
    endgenerate

    // Return the input of one sweep point in a lane, in farads
    function automatic real input_of(input int point, input int lane);
        real cu;
        cu = Unit * scale[lane];
        if (point < SpanPoints)
            return 7.0 * cu + (SpanLow + (SpanHigh - SpanLow) * point / (SpanPoints - 1.0)) * cu;
        return fixed_pf[point - SpanPoints] * 1e-12;
    endfunction

    // Note the counts that a step is judged against
    task automatic mark();
        for (int index = 0; index < Lanes; index++) begin
            ready_mark[index] = ready_count[index];
            busy_mark[index] = busy_count[index];
            code_misses[index] = 0;
        end
    endtask

    // Wait for the given number of new DRDY strobes in every lane, up to a count of cycles
    task automatic wait_ready(input int readies, input int cycles);
        int done;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            #(Period / 4);
            done = 1;
            for (int index = 0; index < Lanes; index++)
                if (ready_count[index] - ready_mark[index] < readies) done = 0;
            if (done) return;
        end
    endtask

    // Raise START across one rising edge and wait for the conversion, from CLK low
    task automatic convert_once();
        mark();
        start = 1'b1;
        @(negedge clk);
        #(Period / 4) start = 1'b0;
        wait_ready(1, Packets + 4);
    endtask

    // Set every lane's input to the same sweep point and expect its swept code
    task automatic load(input int point);
        for (int index = 0; index < Lanes; index++) begin
            cx[index] = input_of(point, index);
            expect_code[index] = codes[point * Lanes + index];
        end
    endtask

    // Check that the control logic has parked the core and cleared DOUT
    task automatic check_parked(input int id, input string where);
        for (int index = 0; index < Lanes; index++)
            check(id, index, dout[index] === 14'd0 && drdy[index] === 1'b0 && sel[index] === 16'h0
                  && base_en[index] === 1'b0 && exc_en[index] === 1'b0 && rst1[index] === 1'b1 && rst2[index] === 1'b1,
                  $sformatf("%s: DOUT %0d DRDY %b SEL %h BASE_EN %b EXC_EN %b RST %b%b", where, dout[index],
                            drdy[index], sel[index], base_en[index], exc_en[index], rst1[index], rst2[index]));
    endtask

    // Check the strobes and codes since the mark
    task automatic check_result(input int id, input int readies, input string where);
        for (int index = 0; index < Lanes; index++)
            check(id, index, ready_count[index] - ready_mark[index] == readies && code_misses[index] == 0,
                  $sformatf("%s: %0d DRDY strobes where %0d were expected, %0d codes differ", where,
                            ready_count[index] - ready_mark[index], readies, code_misses[index]));
    endtask

    // Print every check's outcome and the figure
    task automatic summary();
        int failures;
        string list;
        failures = 0;
        list = "";
        for (int id = 0; id < Checks; id++)
            for (int index = 0; index < Lanes; index++) begin
                if (evaluated[id * Lanes + index] == 0) begin
                    $display("FAIL %s %s: never evaluated", names[id], corner[index]);
                    failed[id * Lanes + index] = 1;
                end else if (failed[id * Lanes + index] > 0) begin
                    $display("FAIL %s %s: %0d of %0d evaluations failed", names[id], corner[index],
                             failed[id * Lanes + index], evaluated[id * Lanes + index]);
                end else begin
                    $display("ok %s %s: %0d evaluations", names[id], corner[index], evaluated[id * Lanes + index]);
                end
                if (failed[id * Lanes + index] > 0) begin
                    failures++;
                    list = {list, " ", names[id], ".", corner[index]};
                end
            end
        if (failures == 0) list = " none";
        $display("failed checks:%s", list);
        $display("failures = %0d", failures);
    endtask

    int reference;
    int release_cycle [9] = '{0, 1, 2, 3, 4, 40, 78, 79, 79};
    bit after_rise [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 1};

    initial begin
        for (int index = 0; index < Lanes; index++) begin
            cx[index] = 6.0e-12;
            expect_code[index] = -1;
        end

        // Hold PD across two falling edges, as at power-up
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;

        // Convert the sweep, one input at a time
        $display("sweep: %0d inputs in each of %0d lanes, tolerance %.2f fF", Inputs, Lanes, Tolerance);
        for (int point = 0; point < Inputs; point++) begin
            for (int index = 0; index < Lanes; index++) cx[index] = input_of(point, index);
            convert_once();
            for (int index = 0; index < Lanes; index++) begin
                codes[point * Lanes + index] = ready_count[index] - ready_mark[index] == 1 ? last_code[index] : -1;
                if (codes[point * Lanes + index] < 0)
                    $display("note %s: no single DRDY at %.3f pF", corner[index], cx[index] * 1e12);
            end
        end

        // Judge the codes against the input and the ends of the CDAC
        for (int index = 0; index < Lanes; index++) begin
            real cu, error, worst, worst_at;
            cu = Unit * scale[index];
            worst = 0.0;
            worst_at = 0.0;
            for (int point = 0; point < Low; point++) begin
                error = (7.0 * cu + codes[point * Lanes + index] * cu / 1024.0 - input_of(point, index)) * 1e15;
                if (error * error > worst * worst) begin
                    worst = error;
                    worst_at = input_of(point, index) * 1e12;
                end
                check(CodeRange, index, codes[point * Lanes + index] >= 0 && error <= Tolerance && error >= -Tolerance,
                      $sformatf("%.4f pF reads %0d, %+.3f fF off", input_of(point, index) * 1e12,
                                codes[point * Lanes + index], error));
            end
            check(CodeEnds, index, codes[Low * Lanes + index] == 0, $sformatf("2.5 pF reads %0d", codes[Low * Lanes + index]));
            check(CodeEnds, index, codes[High * Lanes + index] == 16383,
                  $sformatf("12 pF reads %0d", codes[High * Lanes + index]));
            $display("%s: worst in-range error %+.3f fF at %.4f pF, 2.5 pF reads %0d, 12 pF reads %0d", corner[index],
                     worst, worst_at, codes[Low * Lanes + index], codes[High * Lanes + index]);
        end
        reference = SpanPoints + 2;

        // Drop START in several cycles: the conversion always finishes, and one more starts only if START
        // was still high at the rising edge of cycle 79
        for (int index = 0; index < 9; index++) begin
            if (after_rise[index]) $display("start: released after the rising edge of cycle %0d", release_cycle[index]);
            else $display("start: released with CLK low in cycle %0d", release_cycle[index]);
            load(reference);
            mark();
            start = 1'b1;
            @(negedge clk);
            repeat (release_cycle[index]) @(negedge clk);
            #(Period / 4 + (after_rise[index] ? Period / 2 : 0.0)) start = 1'b0;
            wait_ready(3, 2 * Packets + 4 - release_cycle[index]);
            check_result(StartRelease, after_rise[index] ? 2 : 1, $sformatf("START released in cycle %0d",
                                                                              release_cycle[index]));
        end

        // A START pulse inside CLK low is never seen
        $display("start: a pulse while CLK is low");
        mark();
        @(negedge clk);
        #(Period / 8) start = 1'b1;
        #(Period / 4) start = 1'b0;
        wait_ready(1, Packets + 4);
        for (int index = 0; index < Lanes; index++)
            check(StartShort, index, ready_count[index] == ready_mark[index] && busy_count[index] == busy_mark[index],
                  $sformatf("%0d DRDY strobes, %0d busy cycles", ready_count[index] - ready_mark[index],
                            busy_count[index] - busy_mark[index]));

        // Load a second input in phase 1 of the first conversion's last cycle, with START held
        $display("back to back: 4.5 pF, then 7.5 pF");
        load(SpanPoints + 1);
        mark();
        start = 1'b1;
        @(negedge clk);
        repeat (Packets - 1) @(negedge clk);
        @(posedge clk);
        #(Period / 4);
        for (int index = 0; index < Lanes; index++) cx[index] = input_of(SpanPoints + 3, index);
        @(negedge clk);
        #(Period / 4) start = 1'b0;
        for (int index = 0; index < Lanes; index++) expect_code[index] = codes[(SpanPoints + 3) * Lanes + index];
        wait_ready(2, Packets + 4);
        check_result(BackToBack, 2, "4.5 pF then 7.5 pF");

        // Raise PD once DRDY has fallen, with START high: everything parks and the next conversion repeats
        $display("power-down: PD raised after DRDY");
        load(reference);
        convert_once();
        @(negedge clk);
        #(Period / 4);
        mark();
        pd = 1'b1;
        start = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #(Period / 4) check_parked(PowerDown, "in power-down, CLK high");
            @(negedge clk);
            #(Period / 4) check_parked(PowerDown, "in power-down, CLK low");
        end
        start = 1'b0;
        pd = 1'b0;
        check_result(PowerDown, 0, "in power-down");
        convert_once();
        check_result(PowerDown, 1, "after power-down");

        // Raise PD in mid-conversion: no DRDY, and the next conversion repeats
        $display("power-down: PD raised in packet 30");
        mark();
        start = 1'b1;
        @(negedge clk);
        #(Period / 4) start = 1'b0;
        repeat (30) @(negedge clk);
        #(Period / 4) pd = 1'b1;
        @(negedge clk);
        #(Period / 4) check_parked(PowerDownAbort, "in power-down");
        pd = 1'b0;
        wait_ready(1, Packets + 4);
        check_result(PowerDownAbort, 0, "after PD in packet 30");
        convert_once();
        check_result(PowerDownAbort, 1, "after the aborted conversion");

        for (int index = 0; index < Lanes; index++) check(Sequence, index, 1'b1, "");
        summary();
        $finish;
    end

    // Refuse a run that stalls
    initial begin
        #(Period * (Inputs + 40) * (Packets + 6));
        $display("FAIL sequence: the bench stopped at %0.1f us", $realtime / 1000.0);
        summary();
        $finish;
    end

endmodule
