// ============================================================================
// logic_tb.sv         Self-checking calibration bench around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real PERIOD_NS = 10000.0;
    localparam real LSB       = 0.2 / 256.0;
    localparam real VREF      = 0.55;
    localparam real IB        = 60e-9;
    localparam real CSENS     = 5e-12;
    localparam real RESIDUAL  = 0.6e-3;
    localparam real SETTLE    = 5.0;

    localparam int KNOWN     = 0;
    localparam int WAIT0     = 1;
    localparam int WAIT1     = 2;
    localparam int OPEN      = 3;
    localparam int SHORT     = 4;
    localparam int REFERENCE = 5;
    localparam int DISTURBED = 6;
    localparam int SWEEP     = 7;
    localparam int POINTS    = 60;
    localparam int CASES     = SWEEP + POINTS;

    localparam real KNOWN_CODE = 196.23;
    localparam real RB_LOW     = 60e3;
    localparam real RB_HIGH    = 10e6;
    localparam real RB_MAIN    = 1e6;

    // pd falls between clock edges. The disturbed lane is raised again in
    // its bias search and released at the same phase, so its new search can
    // be compared with the reference lane clock for clock.
    localparam real RELEASE_NS = 3.0 * PERIOD_NS + 2300.0;
    localparam real RAISE_NS   = RELEASE_NS + 15.0 * PERIOD_NS + 4100.0;
    localparam real AGAIN_NS   = RELEASE_NS + 20.0 * PERIOD_NS;
    localparam int  LIMIT      = 400;

    // ------------------------------------------------------------------------
    // Functions
    // ------------------------------------------------------------------------
    function automatic real vam_of(input real code);
        return VREF + code * LSB;
    endfunction

    function automatic int index_of(input logic [6:0] code);
        int coarse;
        coarse = (code[6:5] == 2'b00) ? 0 : (code[6:5] == 2'b01) ? 1 : 2;
        return 14 * coarse + code[4:0];
    endfunction

    // The wait + 1 clocks of each bias decision cover SETTLE time constants
    // of the sensor node, as the datasheet's wait rule asks
    function automatic int wait_for(input real rb, input real csens);
        real clocks;
        clocks = $ceil(SETTLE * rb * csens / (PERIOD_NS * 1e-9)) - 1.0;
        if (clocks < 1.0)  return 1;
        if (clocks > 31.0) return 31;
        return int'(clocks);
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    string      name_case  [CASES];
    real        rb_case    [CASES];
    logic [4:0] wait_case  [CASES];
    logic       pd_case    [CASES];

    initial begin
        for (int i = 0; i < CASES; i++) pd_case[i] = 1'b1;

        // at index 0 every higher index reads above VAM(192)
        name_case[KNOWN] = "known_code";
        rb_case[KNOWN]   = vam_of(KNOWN_CODE) / IB;

        name_case[WAIT0]     = "wait_0";
        rb_case[WAIT0]       = RB_MAIN;
        name_case[WAIT1]     = "wait_1";
        rb_case[WAIT1]       = RB_MAIN;
        name_case[OPEN]      = "open_sensor";
        rb_case[OPEN]        = 1e12;
        name_case[SHORT]     = "shorted_sensor";
        rb_case[SHORT]       = 1.0;
        name_case[REFERENCE] = "pd_reference";
        rb_case[REFERENCE]   = RB_MAIN;
        name_case[DISTURBED] = "pd_mid_search";
        rb_case[DISTURBED]   = RB_MAIN;

        for (int k = 0; k < POINTS; k++) begin
            name_case[SWEEP + k] = $sformatf("sweep_%0d", k);
            rb_case[SWEEP + k]   = RB_LOW * $pow(RB_HIGH / RB_LOW, real'(k) / (POINTS - 1));
        end

        for (int i = 0; i < CASES; i++) wait_case[i] = wait_for(rb_case[i], CSENS);
        wait_case[WAIT0] = 5'd0;
        wait_case[WAIT1] = 5'd1;
    end

    // ------------------------------------------------------------------------
    // Clock and models
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    real        vsens_case [CASES];
    real        vam_case   [CASES];
    logic [6:0] bias_case  [CASES];
    logic [7:0] dac_case   [CASES];
    logic       half_case  [CASES];
    logic       done_case  [CASES];
    logic       err_case   [CASES];
    real        done_ns    [CASES];
    int         done_rises [CASES];

    genvar lane;
    generate
        for (lane = 0; lane < CASES; lane++) begin : lanes
            real        vsens, vam, vout;
            logic [6:0] bias;
            logic [7:0] dac;
            logic       half, done, err;

            channel_model channel (
                .clk         (clk),
                .pd          (pd_case[lane]),
                .wait_clocks (wait_case[lane]),
                .gain        (2'b10),
                .rb          (rb_case[lane]),
                .csens       (CSENS),
                .dr_ppm      (0.0),
                .vsens       (vsens),
                .vam         (vam),
                .vout        (vout),
                .bias        (bias),
                .dac         (dac),
                .half        (half),
                .done        (done),
                .err         (err)
            );

            always @* begin
                vsens_case[lane] = vsens;
                vam_case[lane]   = vam;
                bias_case[lane]  = bias;
                dac_case[lane]   = dac;
                half_case[lane]  = half;
                done_case[lane]  = done;
                err_case[lane]   = err;
            end

            initial begin
                done_ns[lane]    = -1.0;
                done_rises[lane] = 0;
            end

            always @(posedge done) begin
                done_ns[lane]    = $realtime;
                done_rises[lane] = done_rises[lane] + 1;
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        #(RELEASE_NS);
        for (int i = 0; i < CASES; i++) pd_case[i] = 1'b0;
    end

    // Outputs of the disturbed lane in the middle of its power-down
    logic [6:0] pd_bias;
    logic [7:0] pd_dac;
    logic       pd_half, pd_done, pd_err, pd_searching;

    initial begin
        #(RAISE_NS);
        pd_searching = (bias_case[DISTURBED] !== 7'd0 || dac_case[DISTURBED] !== 8'd0)
                       && done_case[DISTURBED] === 1'b0;
        pd_case[DISTURBED] = 1'b1;
        #(PERIOD_NS);
        pd_bias = bias_case[DISTURBED];
        pd_dac  = dac_case[DISTURBED];
        pd_half = half_case[DISTURBED];
        pd_done = done_case[DISTURBED];
        pd_err  = err_case[DISTURBED];
        #(AGAIN_NS - RAISE_NS - PERIOD_NS);
        pd_case[DISTURBED] = 1'b0;
    end

    // wait 0 and wait 1 must drive the same outputs at every clock
    int wait_mismatches = 0;

    always @(negedge clk) begin
        if (bias_case[WAIT0] !== bias_case[WAIT1] || dac_case[WAIT0] !== dac_case[WAIT1]
            || half_case[WAIT0] !== half_case[WAIT1] || done_case[WAIT0] !== done_case[WAIT1]
            || err_case[WAIT0] !== err_case[WAIT1])
            wait_mismatches++;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int    failures = 0;
    int    csv;
    string csv_file;

    function automatic bit all_done();
        for (int i = 0; i < CASES; i++) if (done_case[i] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    // Icarus 13 gives a wrong $isunknown of a concatenation of array words
    // inside an automatic function, so the reduction XOR finds unknown bits.
    function automatic bit known_outputs(input int i);
        logic [17:0] outputs;
        outputs = {bias_case[i], dac_case[i], half_case[i], done_case[i], err_case[i]};
        return (^outputs) !== 1'bx;
    endfunction

    function automatic real wake_us(input int i, input real release_ns);
        return (done_ns[i] - release_ns) * 1e-3;
    endfunction

    function automatic real residual(input int i);
        return vsens_case[i] - vam_of(real'(dac_case[i]) + 0.5);
    endfunction

    // A calibrated lane: done without err, half high, the model's VAM at
    // code + 1/2 and the residual within the limit
    function automatic string calibrated(input int i);
        string miss = "";
        if (!known_outputs(i))                          miss = {miss, " unknown output;"};
        if (done_case[i] !== 1'b1)                      miss = {miss, " done low;"};
        if (err_case[i] !== 1'b0)                       miss = {miss, " err high;"};
        if (half_case[i] !== 1'b1)                      miss = {miss, " half low;"};
        if ($abs(vam_case[i] - vam_of(real'(dac_case[i]) + 0.5)) > 1e-9)
            miss = {miss, " model VAM off its code;"};
        if (!($abs(residual(i)) <= RESIDUAL))
            miss = {miss, $sformatf(" residual %.3f mV;", residual(i) * 1e3)};
        return miss;
    endfunction

    function automatic string failed_sensor(input int i);
        string miss = "";
        if (!known_outputs(i))      miss = {miss, " unknown output;"};
        if (done_case[i] !== 1'b1)  miss = {miss, " done low;"};
        if (err_case[i] !== 1'b1)   miss = {miss, " err low;"};
        if (bias_case[i] !== 7'd0)  miss = {miss, " bias index not 0;"};
        return miss;
    endfunction

    task automatic report(input int i, input string miss, input real release_ns);
        if (miss != "") failures++;
        $display("# case %2d  %-15s %s  rb %.4e ohm  wait %2d  index %2d  dac %3d  half %b  done %b  err %b  wake %.1f us%s",
                 i, name_case[i], (miss == "") ? "pass" : "FAIL", rb_case[i], wait_case[i],
                 index_of(bias_case[i]), dac_case[i], half_case[i], done_case[i], err_case[i],
                 wake_us(i, release_ns), miss);
    endtask

    initial begin
        string miss;
        int    clocks;

        // Every lane done, or the clock count runs out
        #(RELEASE_NS);
        clocks = 0;
        while (!all_done() && clocks < LIMIT) begin
            @(posedge clk);
            clocks++;
        end
        repeat (5) @(posedge clk);
        #(PERIOD_NS / 4.0);
        if (!all_done()) $display("# not every lane done after %0d clocks", LIMIT);

        // Known code
        miss = calibrated(KNOWN);
        if (dac_case[KNOWN] !== 8'd196)      miss = {miss, " dac not 196;"};
        if (index_of(bias_case[KNOWN]) != 0) miss = {miss, " bias index not 0;"};
        if ($abs(vsens_case[KNOWN] - vam_of(KNOWN_CODE)) > 1e-6)
            miss = {miss, $sformatf(" vsens %.6f V, not VAM(%.2f);", vsens_case[KNOWN], KNOWN_CODE)};
        report(KNOWN, miss, RELEASE_NS);

        // wait 0 against wait 1
        miss = calibrated(WAIT0);
        if (wait_mismatches != 0)
            miss = {miss, $sformatf(" outputs differ from wait 1 at %0d clocks;", wait_mismatches)};
        if (done_ns[WAIT0] != done_ns[WAIT1] || done_ns[WAIT0] < 0.0) miss = {miss, " done time differs;"};
        if (bias_case[WAIT0] !== bias_case[WAIT1] || dac_case[WAIT0] !== dac_case[WAIT1])
            miss = {miss, " codes differ;"};
        report(WAIT0, miss, RELEASE_NS);
        report(WAIT1, calibrated(WAIT1), RELEASE_NS);

        // Open and shorted sensor
        report(OPEN, failed_sensor(OPEN), RELEASE_NS);
        report(SHORT, failed_sensor(SHORT), RELEASE_NS);

        // pd in mid-search
        report(REFERENCE, calibrated(REFERENCE), RELEASE_NS);
        miss = calibrated(DISTURBED);
        if (pd_searching !== 1'b1) miss = {miss, " not searching when pd rose;"};
        if ({pd_bias, pd_dac, pd_half, pd_done, pd_err} !== 18'd0)
            miss = {miss, " outputs not cleared while pd high;"};
        if (bias_case[DISTURBED] !== bias_case[REFERENCE] || dac_case[DISTURBED] !== dac_case[REFERENCE])
            miss = {miss, " codes differ from the undisturbed search;"};
        if (done_rises[DISTURBED] != 1) miss = {miss, $sformatf(" done rose %0d times;", done_rises[DISTURBED])};
        if (done_ns[DISTURBED] - AGAIN_NS != done_ns[REFERENCE] - RELEASE_NS)
            miss = {miss, " search after the second release not as long as the undisturbed one;"};
        report(DISTURBED, miss, AGAIN_NS);

        // Sweep
        if (!$value$plusargs("sweep_csv=%s", csv_file)) csv_file = "logic_sweep.csv";
        csv = $fopen(csv_file, "w");
        if (csv == 0) $fatal(1, "logic_tb: cannot write %s", csv_file);
        $fdisplay(csv, "rb_ohm,bias_index,vsens_v,dac_code,half,residual_mv,wake_us");
        for (int i = SWEEP; i < CASES; i++) begin
            report(i, calibrated(i), RELEASE_NS);
            $fdisplay(csv, "%.6e,%0d,%.6f,%0d,%0d,%.4f,%.2f", rb_case[i], index_of(bias_case[i]),
                      vsens_case[i], dac_case[i], half_case[i], residual(i) * 1e3,
                      wake_us(i, RELEASE_NS));
        end
        $fclose(csv);

        $display("# logic_tb: %0d cases", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
