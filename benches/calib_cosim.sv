// ============================================================================
// calib_cosim.sv      Scalar-port wrapper of calib for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module calib_cosim (
    input  logic clk, pd,
    input  logic wait4, wait3, wait2, wait1, wait0,
    input  logic gain1, gain0,
    input  logic q,
    output logic bias6, bias5, bias4, bias3, bias2, bias1, bias0,
    output logic dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0,
    output logic half,
    output logic amp_gain1, amp_gain0,
    output logic done, err
);

    calib logic_core (
        .clk         (clk),
        .pd          (pd),
        .wait_clocks ({wait4, wait3, wait2, wait1, wait0}),
        .gain        ({gain1, gain0}),
        .q           (q),
        .bias        ({bias6, bias5, bias4, bias3, bias2, bias1, bias0}),
        .dac         ({dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0}),
        .half        (half),
        .amp_gain    ({amp_gain1, amp_gain0}),
        .done        (done),
        .err         (err)
    );

endmodule
