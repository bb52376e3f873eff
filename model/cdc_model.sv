// Behavioural model of the converter

`timescale 1ns / 1ps

module cdc_core_model #(
    parameter real Cu = 0.42e-12,
    parameter real Coff = 2.94e-12
) (
    input  real         vdda,
    input  real         vssa,
    input  real         vref,
    input  logic        clk,
    input  logic        pd,
    output real         exc,
    // A real net carries no charge, so SNS carries the sensor's capacitance to EXC, in farads
    input  real         sns,
    input  logic [15:0] sel,
    input  logic        base_en,
    input  logic        exc_en,
    input  logic        rst1,
    input  logic        rst2,
    output logic        compl,
    output logic        compm,
    output logic        comph
);

    localparam real Pi = 3.141592653589793;
    localparam real Boltzmann = 1.380649e-23;

    // Non-overlap gap from either clock edge to the next phase, in ns
    localparam real Gap = 500.0;

    // Flicker noise as a sum of first-order processes, two a decade
    localparam int Poles = 16;

    // Block parameters, nominal unless given as plusargs
    real unit [16];
    real baseline;
    real sns_parasitic, sns_charge;
    real cint1, cs2, cint2, int2_parasitic;
    real ota1_gain, ota1_ugf, ota1_offset, ota1_white, ota1_flicker;
    real ota2_gain, ota2_ugf, ota2_offset, ota2_white, ota2_flicker;
    real compl_threshold, compm_threshold, comph_threshold;
    real vmid, headroom, temperature, flicker_low;
    int  noise;
    int  seed;

    // Integrator outputs about VMID, and their virtual grounds
    real v1 = 0.0;
    real v2 = 0.0;
    real vg1 = 0.0;
    real vg2 = 0.0;
    real sampled = 0.0;
    real flicker [2][Poles];

    // State of the phase-2 packet
    logic excited = 1'b0;
    logic packet = 1'b0;
    logic [15:0] units_on;
    logic baseline_on;
    realtime fall_time;

    // Read a real plusarg, or keep the default
    function automatic real plusarg(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return default_value;
    endfunction

    initial begin
        for (int i = 0; i < 16; i++) unit[i] = plusarg($sformatf("unit%0d", i), Cu);
        baseline = plusarg("baseline", Coff);

        // Sensor lead, spare unit, wiring and OTA1 input at the sense node
        sns_parasitic = plusarg("sns_parasitic", 2.1e-12);

        // Charge that the switches leave on the sense node each packet
        sns_charge = plusarg("sns_charge", 0.0);

        // MIM values of the integrator cells at tt
        cint1 = plusarg("cint1", 8.01e-12);
        cs2 = plusarg("cs2", 2.005e-12);
        cint2 = plusarg("cint2", 6.008e-12);
        int2_parasitic = plusarg("int2_parasitic", 0.1e-12);

        ota1_gain = plusarg("ota1_gain", 3162.0);
        ota1_ugf = plusarg("ota1_ugf", 200.0e3);
        ota1_offset = plusarg("ota1_offset", 0.0);
        ota1_white = plusarg("ota1_white", 0.0);
        ota1_flicker = plusarg("ota1_flicker", 0.0);
        ota2_gain = plusarg("ota2_gain", 316.0);
        ota2_ugf = plusarg("ota2_ugf", 50.0e3);
        ota2_offset = plusarg("ota2_offset", 0.0);
        ota2_white = plusarg("ota2_white", 0.0);
        ota2_flicker = plusarg("ota2_flicker", 0.0);

        // Thresholds on 2 (v1 - vmid) + 3 (v2 - vmid), by default 1.5 unit steps at 1.8 V
        compl_threshold = plusarg("compl_threshold", -1.5 * 1.8 * Cu / cint1);
        compm_threshold = plusarg("compm_threshold", 0.0);
        comph_threshold = plusarg("comph_threshold", 1.5 * 1.8 * Cu / cint1);

        vmid = plusarg("vmid", 0.7);
        headroom = plusarg("headroom", 0.1);
        temperature = plusarg("temp", 27.0);
        flicker_low = plusarg("flicker_low", 1.0);
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        if (!$value$plusargs("noise_seed=%d", seed)) seed = 1;

        for (int p = 0; p < Poles; p++) begin
            flicker[0][p] = 0.0;
            flicker[1][p] = 0.0;
        end
    end

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real clip(input real value);
        real high, low;
        high = vdda - headroom - vmid;
        low = vssa + headroom - vmid;
        return value > high ? high : value < low ? low : value;
    endfunction

    // Advance one OTA's flicker process by a packet, up to its loop's bandwidth
    function automatic real flicker_step(input int stage, input real coefficient, input real period,
                                         input real bandwidth);
        real sum, corner, decay;
        sum = 0.0;
        for (int p = 0; p < Poles; p++) begin
            corner = flicker_low * 10.0 ** (p / 2.0);
            if (corner <= bandwidth) begin
                decay = $exp(-2.0 * Pi * corner * period);
                flicker[stage][p] = decay * flicker[stage][p]
                                    + $sqrt((1.0 - decay * decay) * coefficient * $ln(10.0) / 2.0) * gauss();
                sum += flicker[stage][p];
            end
        end
        return sum;
    endfunction

    // Move a charge onto an integrator through finite gain, offset and settling in the window
    function automatic real integrate(input real state, input real charge, input real input_node,
                                      input real cint, input real cp, input real gain, input real ugf,
                                      input real window);
        real beta, settled;
        beta = cint / (cint + cp);
        settled = (charge + cp * (input_node - state / gain)) / (cint * (1.0 + 1.0 / (gain * beta)));
        return state + settled * (1.0 - $exp(-2.0 * Pi * beta * ugf * window));
    endfunction

    // Drive EXC to VREF in phase 1 while the logic arms it
    always @* exc = (clk && exc_en && !pd) ? vref : vssa;

    // Take the excitation at the end of phase 1, and the plates once S2 has closed
    always @(negedge clk) begin
        fall_time = $realtime;
        excited = exc_en;
        #(Gap);
        if (!pd) begin
            units_on = sel;
            baseline_on = base_en;
            packet = 1'b1;
        end
    end

    // End phase 2 and strobe at the start of phase 1
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            {compl, compm, comph} <= 3'b000;
            v1 = 0.0;
            v2 = 0.0;
            sampled = 0.0;
            packet = 1'b0;
        end else begin
            if (packet) begin
                real swing, window, period, cp, charge, bandwidth, noise1, noise2, charge2;
                swing = vref - vssa;
                window = ($realtime - fall_time - Gap) * 1.0e-9;
                period = 2.0 * ($realtime - fall_time) * 1.0e-9;

                // Charge of the sensor, baseline and selected units, and the sense node around them
                charge = swing * ((excited ? sns : 0.0) - (baseline_on ? baseline : 0.0)) + sns_charge;
                cp = sns + baseline + sns_parasitic;
                for (int i = 0; i < 16; i++) begin
                    if (units_on[i]) charge -= swing * unit[i];
                    cp += unit[i];
                end

                // Add OTA noise at both virtual grounds and kT/C of the sense node and Cs2
                noise1 = 0.0;
                noise2 = 0.0;
                charge2 = cs2 * sampled;
                if (noise != 0) begin
                    bandwidth = ota1_ugf * cint1 / (cint1 + cp);
                    noise1 = $sqrt(ota1_white * Pi / 2.0 * bandwidth) * gauss()
                             + flicker_step(0, ota1_flicker, period, bandwidth);
                    charge += $sqrt(2.0 * Boltzmann * (temperature + 273.15) * cp) * gauss();
                    bandwidth = ota2_ugf * cint2 / (cint2 + cs2 + int2_parasitic);
                    noise2 = $sqrt(ota2_white * Pi / 2.0 * bandwidth) * gauss()
                             + flicker_step(1, ota2_flicker, period, bandwidth);
                    charge2 += $sqrt(2.0 * Boltzmann * (temperature + 273.15) * cs2) * gauss();
                end

                v1 = clip(integrate(v1, charge, ota1_offset + noise1, cint1, cp, ota1_gain, ota1_ugf, window));
                v2 = clip(integrate(v2, charge2, ota2_offset + noise2, cint2, cs2 + int2_parasitic,
                                    ota2_gain, ota2_ugf, window));
                packet = 1'b0;
            end

            {compl, compm, comph} <= {2.0 * v1 + 3.0 * v2 > compl_threshold,
                                      2.0 * v1 + 3.0 * v2 > compm_threshold,
                                      2.0 * v1 + 3.0 * v2 > comph_threshold};
        end
    end

    // Reset and sample once PHI1 is up. The logic moves RST1 and RST2 on the rising edge, so they are
    // read a gap later, as the reset windows RST AND PHI1 read them.
    always @(posedge clk) begin
        #(Gap);
        if (!pd) begin
            // A released reset leaves each output at its OTA's offset
            if (rst1) v1 = ota1_offset * ota1_gain / (ota1_gain + 1.0);
            if (rst2) v2 = ota2_offset * ota2_gain / (ota2_gain + 1.0);
            sampled = v1;
        end
    end

endmodule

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

    real vdda, vssa, vref, exc;
    logic [15:0] sel;
    logic base_en, exc_en, rst1, rst2;
    logic compl, compm, comph;

    initial begin
        vssa = 0.0;
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("vref=%f", vref)) vref = 1.8;
    end

    cdc_ctrl control (
        .clk, .pd, .start, .comp({comph, compm, compl}), .sel, .base_en, .exc_en, .rst1, .rst2, .dout, .drdy
    );

    cdc_core_model #(.Cu(Cu), .Coff(Coff)) core (
        .vdda, .vssa, .vref, .clk, .pd, .exc, .sns(cx), .sel, .base_en, .exc_en, .rst1, .rst2,
        .compl, .compm, .comph
    );

endmodule
