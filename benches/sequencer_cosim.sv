// ============================================================================
// sequencer_cosim.sv   vector wrapper of the sequencer for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector safely, and it puts
// the first node of each list on the most significant bit.
module sequencer_cosim (
    input  logic [2:0] controls,
    output logic [8:0] phases
);

    sequencer sequencer (
        .clk   (controls[2]),
        .rst_n (controls[1]),
        .en    (controls[0]),
        .pd    (phases[8]),
        .azi   (phases[7]),
        .azs   (phases[6]),
        .rst   (phases[5]),
        .pre   (phases[4]),
        .s0    (phases[3]),
        .s1    (phases[2]),
        .hold  (phases[1]),
        .valid (phases[0])
    );

endmodule
