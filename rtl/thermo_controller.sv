// Conversion controller of the temperature sensor. It runs from VDDC, which is
// powered only while en is high, so every conversion starts from the power-on
// reset: the first rising clock edge after reset release powers the analog
// blocks up, the integrators are held in reset for the wake-up count, then a
// sinc2 window of 2*OSR-1 modulator decisions is taken and the result is
// registered with drdy, which holds until en falls. The bitstream feedback
// sel_vbe is the comparator output passed combinationally. The decimator takes
// each decision at the falling clock edge, and the DEM pointer and chop phase
// move at the following rising edge, so they wait at the switch drivers'
// select latches, which open only while p1 is high.

`timescale 1ns / 1ps

module thermo_controller #(
    parameter int WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        mode,
    input  logic        comp,
    output logic        pwr_on,
    output logic        run,
    output logic        int_rst,
    output logic        sel_vbe,
    output logic [5:0]  unit,
    output logic        chop,
    output logic [16:0] result,
    output logic        drdy
);

    // Gray sequence, so pwr_on, run and int_rst decode without a glitch, and
    // Yosys must keep it: its own recoding could bring the glitch back.
    typedef enum logic [1:0] {START = 2'b00, WAKE = 2'b01, CONVERT = 2'b11, DONE = 2'b10} state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [9:0]  count;
    logic        accurate;
    logic [16:0] accumulator;
    logic        ready;
    logic [2:0]  pointer;

    // por_n is released by power_switch just after a rising clock edge, and the
    // host's rst_n is static while the clock runs, so their AND is glitch-free
    wire reset_n = rst_n & por_n;

    assign drdy = ready;

    // sequence, with the DEM pointer and chop moving at the rising edge one
    // cycle after the decision. The wake-up count is a multiple of 4, so
    // count[1:0] is the cycle's place in the chop period in either state, and
    // chop is high for places 2 and 3.
    wire [9:0] last_sample = accurate ? 10'd511 : 10'd63;
    wire [9:0] count_next  = count + 10'd1;
    logic      decided_dvbe;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state    <= START;
            count    <= '0;
            accurate <= 1'b0;
            ready    <= 1'b0;
            result   <= '0;
            pointer  <= '0;
            chop     <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state    <= WAKE;
                    accurate <= mode;
                end
                WAKE:
                    if (count == 10'(WAKE_CYCLES - 1)) begin
                        state <= CONVERT;
                        count <= '0;
                        chop  <= 1'b0;
                    end else begin
                        count <= count_next;
                        chop  <= count_next[1];
                    end
                CONVERT:
                    if (count == last_sample) begin
                        state   <= DONE;
                        result  <= accumulator;
                        ready   <= 1'b1;
                        pointer <= '0;
                        chop    <= 1'b0;
                    end else begin
                        count <= count_next;
                        chop  <= count_next[1];
                        if (decided_dvbe)
                            pointer <= pointer == 3'd5 ? 3'd0 : pointer + 3'd1;
                    end
                default: begin
                    pointer <= '0;
                    chop    <= 1'b0;
                end
            endcase
        end

    assign pwr_on  = state[0];
    assign run     = state[0];
    assign int_rst = state != CONVERT;

    // The first decision after reset release sees an integrator at exactly
    // zero, so it is forced to a dVBE cycle instead of trusting the latch.
    wire first = state == CONVERT && count == '0;
    assign sel_vbe = state == CONVERT && !first && comp;

    // sinc2 weights: count 1 .. 2*OSR-1 holds window sample count-1
    wire [9:0] osr    = accurate ? 10'd256 : 10'd32;
    wire [9:0] weight = count <= osr ? count : (osr << 1) - count;

    // decimator on the falling edge
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            accumulator  <= '0;
            decided_dvbe <= 1'b0;
        end else if (state != CONVERT) begin
            accumulator  <= '0;
            decided_dvbe <= 1'b0;
        end else begin
            decided_dvbe <= !sel_vbe;
            if (sel_vbe)
                accumulator <= accumulator + 17'(weight);
        end

    assign unit = 6'b000001 << pointer;

endmodule
