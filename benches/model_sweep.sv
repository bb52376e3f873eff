// Conversions of the behavioural model from a list of inputs

`timescale 1ns / 1ps

module model_sweep;

    localparam real Period = 50000.0;

    logic clk = 1'b1;
    logic pd = 1'b1;
    logic start = 1'b0;
    real cx = 0.0;
    logic [13:0] dout;
    logic drdy;

    real inputs [$];
    int count = 0;

    cdc_model dut (.clk, .pd, .start, .cx, .dout, .drdy);

    always #(Period / 2) clk = ~clk;

    // Print each code and move to the next input before packet 0 integrates
    always @(posedge drdy) begin
        $display("code %0d %.6e %0d", count, inputs[count], dout);
        count++;
        if (count < inputs.size()) cx = inputs[count];
    end

    initial begin
        string path;
        int file, status;
        real value;

        // Read one input capacitance in farads a line
        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status != 1) $fatal(1, "%s: line %0d is not a number", path, inputs.size() + 1);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "%s holds no input", path);
        cx = inputs[0];
        $display("%0d inputs", inputs.size());

        // Hold PD across a falling edge, then run the conversions back to back
        repeat (2) @(negedge clk);
        #(Period / 4) pd = 1'b0;
        start = 1'b1;
        wait (count == inputs.size()) #(Period / 4);
        start = 1'b0;
        $display("%0d conversions", count);
        $finish;
    end

    // Refuse a run that stalls
    initial begin
        #1;
        #(Period * 82.0 * (inputs.size() + 2));
        $fatal(1, "the sweep stopped after %0d conversions", count);
    end

endmodule
