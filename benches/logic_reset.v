// ============================================================================
// logic_reset.v       Unknown outputs of the synthesised calib around reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset;

    reg        clk = 1'b0;
    reg        pd  = 1'b1;
    reg        q   = 1'b0;
    reg  [4:0] wait_clocks = 5'd2;
    reg  [1:0] gain        = 2'b01;

    wire [6:0] bias;
    wire [7:0] dac;
    wire [1:0] amp_gain;
    wire       half, done, err;

    integer unknowns = 0;
    integer samples  = 0;
    integer index;
    real    vsens, vam;

    // Gate-level netlist, whose ports Yosys split into escaped bit names
    calib dut (
        .clk               (clk),
        .pd                (pd),
        .\wait_clocks[4]   (wait_clocks[4]),
        .\wait_clocks[3]   (wait_clocks[3]),
        .\wait_clocks[2]   (wait_clocks[2]),
        .\wait_clocks[1]   (wait_clocks[1]),
        .\wait_clocks[0]   (wait_clocks[0]),
        .\gain[1]          (gain[1]),
        .\gain[0]          (gain[0]),
        .q                 (q),
        .\bias[6]          (bias[6]),
        .\bias[5]          (bias[5]),
        .\bias[4]          (bias[4]),
        .\bias[3]          (bias[3]),
        .\bias[2]          (bias[2]),
        .\bias[1]          (bias[1]),
        .\bias[0]          (bias[0]),
        .\dac[7]           (dac[7]),
        .\dac[6]           (dac[6]),
        .\dac[5]           (dac[5]),
        .\dac[4]           (dac[4]),
        .\dac[3]           (dac[3]),
        .\dac[2]           (dac[2]),
        .\dac[1]           (dac[1]),
        .\dac[0]           (dac[0]),
        .half              (half),
        .\amp_gain[1]      (amp_gain[1]),
        .\amp_gain[0]      (amp_gain[0]),
        .done              (done),
        .err               (err)
    );

    always #5000 clk = ~clk;

    // Sensor at 0.636 V, valid for bias indices up to 20
    always @* begin
        index = (bias[6:5] == 2'b10) ? 28 + bias[4:0] :
                (bias[6:5] == 2'b01) ? 14 + bias[4:0] : bias[4:0];
        vsens = (index <= 20) ? 0.636 : 0.800;
        vam   = 0.55 + dac * 0.2 / 256.0;
    end

    always @(negedge clk) q <= (vsens > vam);

    task check;
        integer bit_index;
        reg [21:0] outputs;
        begin
            outputs = {bias, dac, half, amp_gain, done, err};
            for (bit_index = 0; bit_index < 22; bit_index = bit_index + 1) begin
                samples = samples + 1;
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknowns = unknowns + 1;
                    $display("# unknown output bit %0d at %0t", bit_index, $time);
                end
            end
        end
    endtask

    // The flops start unknown. pd is high from the first instant, as the pin
    // rule requires during the supply ramp. The cell models give every gate
    // 1 ns, so the outputs are read 100 ns after each reset.
    integer cycle;
    reg     calibrated;
    initial begin
        #100 check;
        for (cycle = 0; cycle < 5; cycle = cycle + 1) @(negedge clk) check;

        // Release between clock edges and run through calibration
        #2300 pd = 1'b0;
        for (cycle = 0; cycle < 60; cycle = cycle + 1) @(negedge clk) check;
        calibrated = done;

        // Assert pd again
        pd = 1'b1;
        #100 check;
        for (cycle = 0; cycle < 3; cycle = cycle + 1) @(negedge clk) check;

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $display("calibrated_done = %0d", calibrated);
        $finish;
    end

endmodule
