// ============================================================================
// model_run.sv        Wake-up, calibration and dR step on the model
// ============================================================================

`timescale 1ns / 1ps

module model_run;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    real    rb          = 1e6;
    real    csens       = 5e-12;
    integer wait_pins   = 2;
    integer gains       = 0;
    integer dac_sweep   = 0;
    real    limit_us    = 5000.0;

    // pd falls between clock edges, as in the channel bench
    localparam real PD_RELEASE = 23000.0;
    localparam real HALF_CLOCK = 5000.0;
    localparam real SAMPLE     = 50.0;

    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    logic [4:0] wait_clocks;
    logic [1:0] gain = 2'b10;
    real        dr_ppm = 0.0;
    real        vsens;
    real        vam;
    real        vout;
    logic [6:0] bias;
    logic [7:0] dac;
    logic       half;
    logic       done;
    logic       err;

    channel_model dut (
        .clk         (clk),
        .pd          (pd),
        .wait_clocks (wait_clocks),
        .gain        (gain),
        .rb          (rb),
        .csens       (csens),
        .dr_ppm      (dr_ppm),
        .vsens       (vsens),
        .vam         (vam),
        .vout        (vout),
        .bias        (bias),
        .dac         (dac),
        .half        (half),
        .done        (done),
        .err         (err)
    );

    // ------------------------------------------------------------------------
    // Window averages
    // ------------------------------------------------------------------------
    bit  window = 1'b0;
    real sum_out;
    real sum_sens;
    real samples;

    always #(SAMPLE) begin
        if (window) begin
            sum_out  += vout;
            sum_sens += vsens;
            samples  += 1.0;
        end
    end

    task automatic average(input real length_ns, output real out_mean, output real sens_mean);
        sum_out  = 0.0;
        sum_sens = 0.0;
        samples  = 0.0;
        window   = 1'b1;
        #(length_ns);
        window   = 1'b0;
        out_mean  = sum_out / samples;
        sens_mean = sum_sens / samples;
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial begin
        #(HALF_CLOCK);
        forever begin
            clk = 1'b1;
            #(HALF_CLOCK);
            clk = 1'b0;
            #(HALF_CLOCK);
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        real t_done;
        real out_level;
        real sens_level;
        real level_before;
        real level_after;
        real vsens_before;

        void'($value$plusargs("rb=%g", rb));
        void'($value$plusargs("csens=%g", csens));
        void'($value$plusargs("wait=%d", wait_pins));
        void'($value$plusargs("gains=%d", gains));
        void'($value$plusargs("dac_sweep=%d", dac_sweep));
        void'($value$plusargs("limit_us=%g", limit_us));
        wait_clocks = wait_pins[4:0];

        // DAC over every code, half low
        if (dac_sweep != 0) begin
            #1;
            for (int code = 0; code < 256; code++)
                $display("dac_level %0d %.9e", code, dut.vam_code(code[7:0], 1'b0));
            $finish;
        end

        #(PD_RELEASE);
        pd = 1'b0;

        fork
            wait (done);
            #(limit_us * 1e3);
        join_any
        disable fork;
        if (!done) begin
            $display("result timeout 1");
            $finish;
        end
        t_done = $realtime;

        // codes are read 1 ns after done so that the logic's outputs have settled
        #1;
        $display("result wake_us %.6f", (t_done - PD_RELEASE) * 1e-3);
        $display("result bias %0d", bias);
        $display("result dac %0d", dac);
        $display("result half %0d", half);
        $display("result err %0d", err);

        // residual at each gain, input-referred
        #19999;
        average(15000.0, out_level, sens_level);
        $display("result residual_128_mv %.6f", out_level / 128.0 * 1e3);
        if (gains != 0) begin
            gain = 2'b01;
            #20000;
            average(15000.0, out_level, sens_level);
            $display("result residual_32_mv %.6f", out_level / 32.0 * 1e3);
            gain = 2'b00;
            #20000;
            average(15000.0, out_level, sens_level);
            $display("result residual_8_mv %.6f", out_level / 8.0 * 1e3);
            gain = 2'b10;
            #40000;
        end

        // dR/Rb step of 1000 ppm at gain 128, read as the channel bench does
        average(15000.0, level_before, vsens_before);
        for (int i = 1; i <= 20; i++) begin
            dr_ppm = 50.0 * i;
            #(SAMPLE);
        end
        #24000;
        average(15000.0, level_after, sens_level);
        $display("result vsens_v %.9e", vsens_before);
        $display("result before_v %.9e", level_before);
        $display("result after_v %.9e", level_after);
        $display("result end 1");
        $finish;
    end

endmodule
