`timescale 1ns / 1ps

// Self-checking testbench of the conversion controller. A behavioural
// second-order modulator closes the loop through comp, and every check that
// fails adds to the count printed at the end as "failures = N".

module thermo_controller_tb;

    localparam real PERIOD = 4000.0;
    localparam real STROBE = 40.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en = 1'b0;
    logic        mode = 1'b0;
    logic        comp = 1'b0;
    logic        pwr_on, run, int_rst, sel_vbe, chop, drdy;
    logic [5:0]  unit;
    logic [16:0] result;

    thermo_controller dut (.*);

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    always #(PERIOD / 2) clk = ~clk;

    // reset test: no output is ever unknown, from time zero on
    logic [30:0] outputs;
    assign outputs = {pwr_on, run, int_rst, sel_vbe, unit, chop, result, drdy};

    always @(clk or rst_n or en)
        #1 check(!$isunknown(outputs), $sformatf("an output is unknown: %b", outputs));

    // behavioural modulator: the strobe resolves in the gap after phi2, and
    // the cycle's charge is integrated from the select applied at the falling edge
    int  cycles_since_release;
    real density = 0.4;
    real first_state, second_state;
    bit  force_first_high = 1'b0;

    // The first strobe after reset release sees integrators at exactly zero,
    // so the bench lets it resolve high to prove that the controller ignores it.
    always @(posedge clk) begin
        #(STROBE);
        if (int_rst || cycles_since_release == 0) comp <= force_first_high;
        else         comp <= first_state + 0.5 * second_state > 0.0;
    end

    always @(negedge clk)
        if (int_rst) begin
            first_state  = 0.0;
            second_state = 0.0;
        end else begin
            second_state = second_state + first_state;
            first_state  = first_state + density - (sel_vbe ? 1.0 : 0.0);
        end

    // record of the window as the bench sees it
    int bits[$];

    always @(negedge clk)
        if (int_rst) begin
            bits.delete();
            cycles_since_release = 0;
        end else begin
            if (cycles_since_release == 0)
                check(sel_vbe == 1'b0, "the first decision after reset release is not forced to 0");
            else
                bits.push_back(sel_vbe);
            cycles_since_release++;
        end

    function automatic int sinc2(input int osr);
        int sum = 0;
        for (int index = 0; index < 2 * osr - 1; index++)
            sum += bits[index] * (index < osr ? index + 1 : 2 * osr - 1 - index);
        return sum;
    endfunction

    // feedback is combinational from comp after the first cycle
    always @(comp or int_rst or sel_vbe)
        #1 if (!int_rst && cycles_since_release > 0 && pwr_on)
            check(sel_vbe == comp, "sel_vbe does not follow comp while converting");

    // unit and chop move only just after a rising edge, while the select
    // latches are still closed
    real last_rise = 0.0;
    always @(posedge clk) last_rise = $realtime;
    always @(unit or chop)
        if ($realtime > 0.0 && rst_n)
            check($realtime - last_rise < 10.0, "unit or chop changed away from a rising edge");

    always @(unit)
        check($countones(unit) == 1, "unit is not one-hot");

    // DEM rotation one cycle after every dVBE decision, chop every two cycles
    logic [5:0] unit_before;
    logic       chop_history [$];
    int         last;
    always @(posedge clk) begin
        unit_before = unit;
        #20;
        if (pwr_on && !int_rst && cycles_since_release > 0) begin
            if (bits.size() > 0 && bits[bits.size() - 1] == 0 || cycles_since_release == 1)
                check(unit == {unit_before[4:0], unit_before[5]}, "the DEM pointer did not rotate after a dVBE cycle");
            else
                check(unit == unit_before, "the DEM pointer moved after a VBE cycle");
        end
        if (pwr_on) chop_history.push_back(chop);
        else        chop_history.delete();
        last = chop_history.size() - 1;
        if (last >= 2)
            check(!(chop_history[last] != chop_history[last - 1] && chop_history[last - 1] != chop_history[last - 2]),
                  "chop changed on two cycles in a row");
        if (last >= 3)
            check(!(chop_history[last] == chop_history[last - 1] && chop_history[last - 1] == chop_history[last - 2]
                    && chop_history[last - 2] == chop_history[last - 3]), "chop held for more than two cycles");
    end

    // one whole conversion from a rising en at a given clock phase
    task automatic convert(input bit accurate, input real phase, input real mu, output real took);
        real start;
        int osr;
        osr = accurate ? 256 : 32;
        density = mu;
        @(posedge clk);
        #(phase);
        mode = accurate;
        en = 1'b1;
        start = $realtime;
        #1;
        check(!drdy, "drdy is still high just after en rose");
        #(PERIOD * 3);
        en = 1'b0;
        mode = ~accurate;
        wait (drdy === 1'b1);
        took = ($realtime - start) / 1000.0;
        $display("%s conversion at density %.2f: %.1f us, result %0d", accurate ? "accurate" : "fast", mu, took, result);
        check(result == sinc2(osr), $sformatf("result %0d is not the sinc2 sum %0d of the window", result, sinc2(osr)));
        check(result / real'(osr * osr) > mu - 3.0 / osr && result / real'(osr * osr) < mu + 3.0 / osr,
              $sformatf("result %0d is far from density %f", result, mu));
        @(posedge clk);
        #1;
        check(!pwr_on && !run && int_rst, "the blocks stay powered after drdy");
    endtask

    // a bound on simulated time, so that a hang is a failure and not a stall
    initial begin
        #20_000_000;
        failures++;
        $display("FAIL: the testbench did not finish within 20 ms of simulated time");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a conversion that is started and left running for `runs` ns
    task automatic start_only(input bit accurate, input real runs);
        @(posedge clk);
        mode = accurate;
        en = 1'b1;
        #(PERIOD * 3);
        en = 1'b0;
        #(runs);
    endtask

    real took;
    real phases [4] = '{100.0, 1000.0, 2500.0, 3900.0};

    initial begin
        rst_n = 1'b0;
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        check(!pwr_on && !run && int_rst && !drdy, "not idle after reset");

        // fast and accurate conversions
        force_first_high = 1'b1;
        convert(1'b0, 300.0, 0.40, took);
        check(took > 308.0 && took < 330.0, $sformatf("fast conversion took %f us", took));
        convert(1'b1, 1700.0, 0.31, took);
        check(took > 2100.0 && took < 2120.0, $sformatf("accurate conversion took %f us", took));
        check(drdy, "drdy fell before the next en");

        // drdy falls at once when en rises, whatever the clock phase
        foreach (phases[index]) begin
            convert(1'b0, phases[index], 0.53, took);
            check(took < 400.0, $sformatf("fast conversion took %f us", took));
        end

        // a rising en aborts a conversion and restarts it in the new mode
        density = 0.45;
        start_only(1'b1, 500_000);
        check(!drdy, "drdy rose in the middle of an accurate conversion");
        convert(1'b0, 800.0, 0.45, took);
        check(took < 400.0, $sformatf("restarted fast conversion took %f us", took));
        check(result <= 1024, "the restarted conversion kept the accurate scale");

        start_only(1'b0, 100_000);
        convert(1'b1, 2200.0, 0.35, took);
        check(took > 2100.0 && took < 2120.0, $sformatf("restarted accurate conversion took %f us", took));

        // asynchronous reset in the middle of a conversion
        @(posedge clk);
        en = 1'b1;
        #(PERIOD * 30);
        rst_n = 1'b0;
        #1;
        check(!pwr_on && !run && int_rst && !drdy && result == 0, "reset does not return the controller to idle");
        en = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD * 10);
        check(!pwr_on, "the controller woke up without an en edge after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
