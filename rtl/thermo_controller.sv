// Conversion controller of the temperature sensor. A rising edge of en (in any
// state) powers the analog blocks up, holds the integrators in reset for the
// wake-up count, then runs a sinc2 window of 2*OSR-1 modulator decisions and
// registers the result with drdy. The bitstream feedback sel_vbe is the
// comparator output passed combinationally. The decimator takes each decision
// at the falling clock edge, and the DEM pointer and chop phase move at the
// following rising edge, so they wait at the switch drivers' select latches,
// which open only while p1 is high.

`timescale 1ns / 1ps

module thermo_controller #(
    parameter int WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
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

    typedef enum logic [1:0] {IDLE, WAKE, CONVERT} state_t;

    state_t      state;
    logic [9:0]  count;
    logic        accurate;
    logic [16:0] accumulator;
    logic        ready;
    logic [2:0]  pointer;

    // start request: toggled by en, acknowledged in the clock domain
    logic request, request_meta, request_sync, acknowledge;

    always_ff @(posedge en or negedge rst_n)
        if (!rst_n) request <= 1'b0;
        else        request <= ~request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {request_sync, request_meta} <= 2'b00;
        else        {request_sync, request_meta} <= {request_meta, request};

    wire start = request_sync ^ acknowledge;

    // drdy falls as soon as en rises, before the clock domain has seen it
    assign drdy = ready & ~(request ^ acknowledge);

    // sequence, with the DEM pointer and chop moving at the rising edge one
    // cycle after the decision. The wake-up count is a multiple of 4, so
    // count[1:0] is the cycle's place in the chop period in either state, and
    // chop is high for places 2 and 3.
    wire [9:0] last_sample = accurate ? 10'd511 : 10'd63;
    wire [9:0] count_next  = count + 10'd1;
    logic      decided_dvbe;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            accurate    <= 1'b0;
            acknowledge <= 1'b0;
            ready       <= 1'b0;
            result      <= '0;
            pointer     <= '0;
            chop        <= 1'b0;
        end else if (start) begin
            state       <= WAKE;
            count       <= '0;
            accurate    <= mode;
            acknowledge <= request_sync;
            ready       <= 1'b0;
            result      <= '0;
            pointer     <= '0;
            chop        <= 1'b0;
        end else begin
            case (state)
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
                        state   <= IDLE;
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

    assign pwr_on  = state != IDLE;
    assign run     = state != IDLE;
    assign int_rst = state != CONVERT;

    // The first decision after reset release sees an integrator at exactly
    // zero, so it is forced to a dVBE cycle instead of trusting the latch.
    wire first = state == CONVERT && count == '0;
    assign sel_vbe = state == CONVERT && !first && comp;

    // sinc2 weights: count 1 .. 2*OSR-1 holds window sample count-1
    wire [9:0] osr    = accurate ? 10'd256 : 10'd32;
    wire [9:0] weight = count <= osr ? count : (osr << 1) - count;

    // decimator on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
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
