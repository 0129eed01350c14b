// ============================================================================
// sequencer_reset.sv   unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD = 1000.0;
    localparam int      TICKS  = 150;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic [8:0] phases;
    logic [8:0] unknown = '0;
    logic       running = 1'b0;
    int         count   = 0;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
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

    always begin
        #(PERIOD / 2);
        if (running) clk = ~clk;
    end

    // Every output bit that reads x or z is kept.
    task automatic sample();
        foreach (phases[i])
            if ($isunknown(phases[i])) unknown[i] = 1'b1;
    endtask

    initial begin
        // reset without a clock, en unknown
        #(PERIOD / 3) rst_n = 1'b0;
        #10 sample();

        // clock running under reset, en still unknown
        running = 1'b1;
        repeat (5) begin
            @(posedge clk) #10 sample();
        end

        // release, wake-up, two cycles and power-down
        en = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk) #10 sample();
        end
        en = 1'b1;
        repeat (2 * TICKS + 20) begin
            @(posedge clk) #10 sample();
        end
        en = 1'b0;
        repeat (TICKS + 5) begin
            @(posedge clk) #10 sample();
        end

        foreach (unknown[i])
            if (unknown[i]) count++;
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
