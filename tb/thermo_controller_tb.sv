`timescale 1ns / 1ps

// Self-checking testbench of the conversion controller. A behavioural
// second-order modulator closes the loop through comp, and every check that
// fails adds to the count printed at the end as "failures = N".

module thermo_controller_tb;

    localparam real PERIOD = 4000.0;
    localparam real STROBE = 40.0;

    // cycles from the first rising edge after en to drdy: one for por_n, then
    // START, 12 of wake-up, the forced first decision and 2*OSR-1 samples
    localparam int FAST_CYCLES = 77;
    localparam int ACCURATE_CYCLES = 525;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic        mode = 1'b0;
    logic        comp = 1'b0;
    logic        pwr_on, run, int_rst, sel_vbe, chop, drdy;
    logic [5:0]  unit;
    logic [16:0] result;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    always #(PERIOD / 2) clk = ~clk;

    // power_switch: en gates the clock, and por_n is cleared while en is low
    // and released a few ns after the first rising clock edge with en high.
    // Its flip-flop and en start unknown. The controller's flip-flops take
    // their reset on an edge of rst_n & por_n, so a por_n that was low from
    // time zero would leave them unknown until the first conversion.
    localparam real RELEASE = 5.0;

    wire  gated_clk = clk & en;
    logic armed, armed_late;

    always @(posedge clk or negedge en)
        if (!en) armed <= 1'b0;
        else     armed <= 1'b1;

    always @(armed) armed_late <= #(RELEASE) armed;

    wire por_n = en & armed & armed_late;

    thermo_controller dut (.clk(gated_clk), .*);

    // reset test: no output is ever unknown, from time zero on
    logic [30:0] outputs;
    assign outputs = {pwr_on, run, int_rst, sel_vbe, unit, chop, result, drdy};

    always @(clk or rst_n or en or por_n)
        #1 check(!$isunknown(outputs), $sformatf("an output is unknown: %b", outputs));

    // powered down: every output at its reset value and no clock at the controller
    localparam logic [30:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b1, 1'b0, 6'b000001, 1'b0, 17'd0, 1'b0};

    always @(clk or en)
        #1 if (!en)
            check(outputs === RESET_OUTPUTS, $sformatf("an output moved while en is low: %b", outputs));

    always @(posedge gated_clk)
        check(en === 1'b1, "a rising clock edge reached the controller while en is low");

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
    // latches are still closed. In reset they are isolated in switch_drivers.
    real last_rise = 0.0;
    always @(posedge clk) last_rise = $realtime;
    always @(unit or chop)
        if ($realtime > 0.0 && rst_n && por_n)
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

    // host side: raise en, wait for drdy, read result, lower en
    real started, expected_us;

    // en rises now; drdy follows FAST_CYCLES or ACCURATE_CYCLES after the next rising edge
    task automatic raise(input bit accurate, input real mu);
        density = mu;
        mode = accurate;
        en = 1'b1;
        started = $realtime;
        expected_us = (PERIOD - (started - last_rise) + (accurate ? ACCURATE_CYCLES : FAST_CYCLES) * PERIOD) / 1000.0;
        #1;
        check(!drdy && !pwr_on, "drdy or pwr_on is high just after en rose");

        // mode is sampled at wake-up and may change after it
        fork
            begin
                wait (pwr_on === 1'b1);
                #(PERIOD / 2);
                mode = ~accurate;
            end
        join_none
    endtask

    task automatic collect(input bit accurate, input real mu, output real took);
        int osr, sum;
        osr = accurate ? 256 : 32;
        wait (drdy === 1'b1);
        took = ($realtime - started) / 1000.0;
        $display("%s conversion at density %.2f: %.1f us, result %0d", accurate ? "accurate" : "fast", mu, took, result);
        check(took > expected_us - 0.001 && took < expected_us + 0.001,
              $sformatf("data-ready after %f us, expected %f us", took, expected_us));
        check(bits.size() == 2 * osr - 1, $sformatf("the window held %0d samples", bits.size()));
        sum = sinc2(osr);
        check(result == sum, $sformatf("result %0d is not the sinc2 sum %0d of the window", result, sum));
        check(result / real'(osr * osr) > mu - 3.0 / osr && result / real'(osr * osr) < mu + 3.0 / osr,
              $sformatf("result %0d is far from density %f", result, mu));
        #1;
        check(!pwr_on && !run && int_rst, "the blocks stay powered after drdy");

        // drdy and result hold until en falls, with the blocks off
        repeat (3) begin
            @(posedge clk);
            #100;
            check(drdy && result == sum, "drdy or result did not hold until en fell");
            check(!pwr_on && !run && int_rst, "the blocks were powered again after drdy");
        end
    endtask

    task automatic lower();
        en = 1'b0;
        #1;
        check(!drdy && result == 0, "drdy or result is not low once en is low");
    endtask

    // one whole conversion from a rising en at a given clock phase
    task automatic convert(input bit accurate, input real phase, input real mu, output real took);
        @(posedge clk);
        #(phase);
        raise(accurate, mu);
        collect(accurate, mu, took);
        #(0.3 * PERIOD);
        lower();
        #(2 * PERIOD);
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

    real took;
    real phases [4] = '{100.0, 1000.0, 2500.0, 3900.0};
    real pulses [5] = '{1.0, 4.0, 30.0, 1500.0, 3980.0};

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        check(!pwr_on && !run && int_rst && !drdy, "not idle after reset");

        // fast and accurate conversions
        force_first_high = 1'b1;
        convert(1'b0, 300.0, 0.40, took);
        check(took > 308.0 && took < 312.0, $sformatf("fast conversion took %f us", took));
        convert(1'b1, 1700.0, 0.31, took);
        check(took > 2100.0 && took < 2104.0, $sformatf("accurate conversion took %f us", took));

        // en rising at four clock phases, two of them while the clock is high
        foreach (phases[index]) begin
            convert(1'b0, phases[index], 0.53, took);
            check(took > 308.0 && took < 312.0 && took < 400.0, $sformatf("fast conversion took %f us", took));
        end

        // en falling in the middle of a conversion ends it, and the next
        // rising en starts afresh in the new mode
        @(posedge clk);
        #(700.0);
        raise(1'b1, 0.45);
        #(500_000);
        check(!drdy, "drdy rose in the middle of an accurate conversion");
        lower();
        #(3 * PERIOD);
        convert(1'b0, 800.0, 0.45, took);
        check(result <= 1024, "the restarted conversion kept the accurate scale");

        @(posedge clk);
        #(2200.0);
        raise(1'b0, 0.35);
        #(100_000);
        lower();
        #(PERIOD);
        convert(1'b1, 2200.0, 0.35, took);

        // en low for exactly one clock cycle between two conversions
        @(posedge clk);
        #(1300.0);
        raise(1'b0, 0.38);
        collect(1'b0, 0.38, took);
        @(posedge clk);
        #(3100.0);
        lower();
        #(PERIOD);
        raise(1'b0, 0.49);
        collect(1'b0, 0.49, took);
        lower();
        #(PERIOD);
        raise(1'b1, 0.41);
        collect(1'b1, 0.41, took);
        lower();
        #(2 * PERIOD);

        // en pulses shorter than a clock cycle, from just before a rising
        // edge (so that por_n may release) and from just after one
        foreach (pulses[index]) begin
            @(posedge clk);
            #(PERIOD - 2.0);
            en = 1'b1;
            #(pulses[index]);
            lower();
            #(PERIOD);
            @(posedge clk);
            #(10.0);
            en = 1'b1;
            #(pulses[index]);
            lower();
            #(2 * PERIOD);
        end
        convert(1'b0, 1900.0, 0.47, took);

        // en dropping for less than a cycle in a conversion still restarts it
        @(posedge clk);
        #(400.0);
        raise(1'b0, 0.33);
        #(40 * PERIOD + 500.0);
        en = 1'b0;
        #(3.0);
        raise(1'b0, 0.33);
        collect(1'b0, 0.33, took);
        lower();
        #(2 * PERIOD);

        // rst_n pulsed with en high restarts a conversion after its release,
        // in the mode set while rst_n was low
        @(posedge clk);
        #(600.0);
        raise(1'b1, 0.42);
        #(30 * PERIOD);
        rst_n = 1'b0;
        #1;
        check(!pwr_on && !run && int_rst && !drdy && result == 0, "rst_n does not reset the controller");
        mode = 1'b0;
        density = 0.52;
        @(posedge clk);
        #(0.2 * PERIOD);
        rst_n = 1'b1;
        started = $realtime;
        expected_us = (PERIOD - 0.2 * PERIOD + (FAST_CYCLES - 1) * PERIOD) / 1000.0;
        collect(1'b0, 0.52, took);
        lower();

        // rst_n with en low changes nothing
        #(2 * PERIOD);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(20 * PERIOD);
        check(!pwr_on && !drdy, "the controller woke up with en low");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
