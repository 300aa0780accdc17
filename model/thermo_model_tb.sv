// One conversion of the controller with the real-number front end.

`timescale 1ns / 1ps

module thermo_model_tb;

    localparam int HALF_PERIOD_NS = 2000;
    localparam int LONGEST_CYCLES = 12 + 1 + 511 + 1 + 8;

    logic        clk = 1'b0, rst_n = 1'b1, en, mode;
    logic [5:0]  trim;
    logic        comp, pwr_on, run, int_rst, sel_vbe, chop, drdy;
    logic [5:0]  unit;
    logic [16:0] result;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // power_switch: en gates the clock, and por_n is released 5 ns after the
    // first rising clock edge with en high. Its flip-flop powers up unknown.
    wire  gated_clk = clk & en;
    logic armed, armed_late;

    always @(posedge clk or negedge en)
        if (!en) armed <= 1'b0;
        else     armed <= 1'b1;

    always @(armed) armed_late <= #5 armed;

    wire por_n = en & armed & armed_late;

    thermo_controller controller (.clk(gated_clk), .*);

    thermo_frontend frontend (.clk(gated_clk), .*);

    initial begin
        string mode_name;
        int code;

        if (!$value$plusargs("mode=%s", mode_name) || (mode_name != "fast" && mode_name != "accurate"))
            $fatal(1, "thermo_model_tb: +mode=fast or +mode=accurate");
        if (!$value$plusargs("trim=%d", code) || code < 0 || code > 63)
            $fatal(1, "thermo_model_tb: +trim=CODE from 0 to 63");
        mode = mode_name == "accurate";
        trim = 6'(code);

        // en driven low after power-up, which resets the controller, then a
        // reset pulse, then en between clock edges as a bench pin would
        #50 en = 1'b0;
        #50 rst_n = 1'b0;
        #900 rst_n = 1'b1;
        #8000 en = 1'b1;
        @(posedge drdy);
        $display("result = %0d", result);
        $display("y1_peak_v = %.6f", frontend.y1_peak);
        $display("y2_peak_v = %.6f", frontend.y2_peak);
        $finish;
    end

    initial begin
        #(10_000 + 2 * HALF_PERIOD_NS * LONGEST_CYCLES);
        $fatal(1, "thermo_model_tb: no data-ready");
    end

endmodule
