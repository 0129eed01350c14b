// ============================================================================
// sequencer.sv   phase sequencer of the amperometric readout
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic azi,
    output logic azs,
    output logic rst,
    output logic pre,
    output logic s0,
    output logic s1,
    output logic hold,
    output logic valid
);

    localparam int unsigned TICKS      = 150;
    localparam int unsigned WAKE_TICKS = 10;

    typedef enum logic [1:0] {
        POWER_DOWN,
        WAKE_UP,
        CONVERT
    } state_t;

    state_t      state, state_next;
    logic [7:0]  tick, tick_next;
    logic        done, done_next;
    logic [8:0]  phases_next;

    // ------------------------------------------------------------------------
    // State and tick counter
    // ------------------------------------------------------------------------

    always_comb begin
        state_next = state;
        tick_next  = tick;
        done_next  = done;

        case (state)
            POWER_DOWN: begin
                done_next = 1'b0;
                if (en) begin
                    state_next = WAKE_UP;
                    tick_next  = 8'd0;
                end
            end

            WAKE_UP: begin
                if (!en) begin
                    state_next = POWER_DOWN;
                end else if (tick == WAKE_TICKS - 1) begin
                    state_next = CONVERT;
                    tick_next  = 8'd0;
                end else begin
                    tick_next = tick + 8'd1;
                end
            end

            CONVERT: begin
                if (tick == TICKS - 1) begin
                    tick_next = 8'd0;
                    done_next = 1'b1;
                    if (!en)
                        state_next = POWER_DOWN;
                end else begin
                    tick_next = tick + 8'd1;
                end
            end

            default: state_next = POWER_DOWN;
        endcase
    end

    // ------------------------------------------------------------------------
    // Phase decode of the next tick
    // ------------------------------------------------------------------------

    // Outputs are decoded one tick ahead and registered, so every switch
    // control comes straight from a flip-flop and cannot glitch.
    always_comb begin
        // order: pd azi azs rst pre s0 s1 hold valid
        phases_next = 9'b0;

        case (state_next)
            POWER_DOWN: phases_next = 9'b1_1_0_0_0_0_0_0_0;
            WAKE_UP:    phases_next = 9'b0_1_1_0_0_0_0_0_0;
            CONVERT: begin
                if (tick_next <= 8'd29)
                    phases_next = 9'b0_1_1_0_0_0_0_1_0;
                else if (tick_next == 8'd30)
                    phases_next = 9'b0_1_0_0_0_0_0_1_0;
                else if (tick_next <= 8'd37)
                    phases_next = 9'b0_0_0_1_0_0_0_1_0;
                else if (tick_next == 8'd38)
                    phases_next = 9'b0_0_0_1_1_0_0_0_0;
                else if (tick_next <= 8'd40)
                    phases_next = 9'b0_0_0_1_0_1_1_0_0;
                else if (tick_next <= 8'd42)
                    phases_next = 9'b0_0_0_0_0_1_1_0_0;
                else if (tick_next <= 8'd142)
                    phases_next = 9'b0_0_0_0_0_0_1_0_0;
                else if (tick_next == 8'd143)
                    phases_next = 9'b0_0_0_0_0_0_0_0_0;
                else
                    phases_next = 9'b0_0_0_1_0_0_0_1_0;

                if (tick_next == TICKS - 1 || tick_next <= 8'd37)
                    phases_next[0] = done_next || (tick_next == TICKS - 1);
            end
            default: phases_next = 9'b1_1_0_0_0_0_0_0_0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWER_DOWN;
            tick  <= 8'd0;
            done  <= 1'b0;
            {pd, azi, azs, rst, pre, s0, s1, hold, valid} <= 9'b1_1_0_0_0_0_0_0_0;
        end else begin
            state <= state_next;
            tick  <= tick_next;
            done  <= done_next;
            {pd, azi, azs, rst, pre, s0, s1, hold, valid} <= phases_next;
        end
    end

endmodule
