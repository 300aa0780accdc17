// Real-number model of the analog front end: chopped bias and bjt_core,
// integrator1, integrator2 with its feed-forward sum, and the comparator. Each
// clock cycle it strobes the comparator, lets integrator2 take the last y1 in
// phase 1, and moves the net charge of a dVBE or VBE cycle in phase 2, in the
// order of the switch drivers. Its numbers come from transistor runs at one
// corner and temperature, in a file named by +params=FILE.

`timescale 1ns / 1ps

module thermo_frontend (
    input  logic       clk,
    input  logic       pwr_on,
    input  logic       run,
    input  logic       int_rst,
    input  logic       sel_vbe,
    input  logic [5:0] unit,
    input  logic       chop,
    input  logic [5:0] trim,
    output logic       comp
);

    localparam real BOLTZMANN_OVER_CHARGE = 8.617333262e-5;
    localparam real DVBE_RATIO = 5.0;
    localparam int  STROBE_NS = 6;
    localparam int  TRANSFER_NS = 1000;

    // core: QL with one unit at trim code code_sim, for chop phases 0 and 1
    real temp_c, emission, code_sim;
    real vbe_chop0, vbe_chop1, dvbe_chop0, dvbe_chop1;
    real unit_error [0:5];

    // integrators, sum and comparator
    real gain_dvbe, gain_vbe, leak, after_vbe, after_dvbe, release_step, residual_step;
    real integrator2_gain, weight_y1, weight_y2, sum_kick, comparator_offset;

    // parameter file, one "name value" a line
    localparam int COUNT = 25;
    string NAMES [0:COUNT-1] = '{
        "temp_c", "emission", "code_sim", "vbe_chop0_v", "vbe_chop1_v", "dvbe_chop0_v", "dvbe_chop1_v",
        "unit_error0", "unit_error1", "unit_error2", "unit_error3", "unit_error4", "unit_error5",
        "gain_dvbe", "gain_vbe", "leak", "after_vbe_v", "after_dvbe_v", "release_step_v", "residual_step_v",
        "integrator2_gain", "weight_y1", "weight_y2", "sum_kick_v", "comparator_offset_v"};

    initial begin : load
        string path, line, name;
        real value, values [0:COUNT-1];
        int handle, count, slot;
        logic [COUNT-1:0] seen;

        seen = '0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "thermo_frontend: no +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "thermo_frontend: cannot open %s", path);
        while ($fgets(line, handle)) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count < 1 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "thermo_frontend: %s: no number in '%s'", path, line);
            slot = -1;
            for (int i = 0; i < COUNT; i++)
                if (name == NAMES[i])
                    slot = i;
            if (slot < 0)
                $fatal(1, "thermo_frontend: %s: unknown parameter %s", path, name);
            values[slot] = value;
            seen[slot] = 1'b1;
        end
        $fclose(handle);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "thermo_frontend: %s does not set %s", path, NAMES[i]);

        temp_c            = values[0];
        emission          = values[1];
        code_sim          = values[2];
        vbe_chop0         = values[3];
        vbe_chop1         = values[4];
        dvbe_chop0        = values[5];
        dvbe_chop1        = values[6];
        for (int k = 0; k < 6; k++)
            unit_error[k] = values[7 + k];
        gain_dvbe         = values[13];
        gain_vbe          = values[14];
        leak              = values[15];
        after_vbe         = values[16];
        after_dvbe        = values[17];
        release_step      = values[18];
        residual_step     = values[19];
        integrator2_gain  = values[20];
        weight_y1         = values[21];
        weight_y2         = values[22];
        sum_kick          = values[23];
        comparator_offset = values[24];
        if (emission <= 0.0 || vbe_chop0 <= 0.0 || vbe_chop1 <= 0.0 || dvbe_chop0 <= 0.0 || dvbe_chop1 <= 0.0)
            $fatal(1, "thermo_frontend: %s: VBE, dVBE and the emission coefficient must be positive", path);
    end

    function automatic real thermal_voltage();
        return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15);
    endfunction

    // trim DAC: the unit current is Iu*(35 + code)/64
    function automatic real unit_current(input real code);
        return (35.0 + code) / 64.0;
    endfunction

    // VBE of QL with unit k alone, as a VBE cycle presents it
    function automatic real vbe(input int k, input logic phase);
        real slope = emission * thermal_voltage();
        return (phase ? vbe_chop1 : vbe_chop0)
             + slope * $ln(unit_current(trim) / unit_current(code_sim))
             + slope * $ln(1.0 + unit_error[k]);
    endfunction

    // dVBE of a 1:5 split with unit k alone, the same for QL and QR
    function automatic real dvbe(input int k, input logic phase);
        real others = 0.0;
        for (int j = 0; j < 6; j++)
            if (j != k)
                others += 1.0 + unit_error[j];
        return (phase ? dvbe_chop1 : dvbe_chop0)
             + emission * thermal_voltage() * $ln(others / DVBE_RATIO / (1.0 + unit_error[k]));
    endfunction

    function automatic int pointer(input logic [5:0] onehot);
        for (int k = 0; k < 6; k++)
            if (onehot == 6'b000001 << k)
                return k;
        $fatal(1, "thermo_frontend: unit select %b is not one-hot", onehot);
        return 0;
    endfunction

    // integrator states, differential volts
    real y1 = 0.0, y2 = 0.0, held = 0.0;
    real y1_peak = 0.0, y2_peak = 0.0;
    logic last_vbe = 1'b0, released = 1'b0;

    initial comp = 1'b0;

    // Strobe, once p2 has fallen. It stays low while int_rst is high, and the
    // output latch is cleared in power-down.
    always @(posedge clk) begin
        #(STROBE_NS);
        if (!pwr_on)
            comp = 1'b0;
        else if (run && !int_rst)
            comp = held > comparator_offset;
    end

    // phase 1: integrator2 takes the y1 it tracked in phase 2
    always @(posedge clk) begin
        #(TRANSFER_NS);
        if (!pwr_on || int_rst) begin
            y1 = 0.0;
            y2 = 0.0;
            held = 0.0;
            last_vbe = 1'b0;
            released = 1'b0;
        end else if (run) begin
            y2 = y2 + integrator2_gain * y1;
            if (y2 > y2_peak || -y2 > y2_peak)
                y2_peak = y2 < 0.0 ? -y2 : y2;
        end
    end

    // phase 2: the selects hold what their latches took at the end of phase 1
    always @(negedge clk) begin : integrate
        real step;
        int k;

        if (pwr_on && run && !int_rst) begin
            k = pointer(unit);
            if (sel_vbe)
                step = -gain_vbe * vbe(k, chop) + (last_vbe ? 0.0 : after_dvbe);
            else
                step = gain_dvbe * dvbe(k, chop) + (last_vbe ? after_vbe : 0.0);
            step += leak * y1 + residual_step;
            if (!released)
                step += release_step;
            y1 = y1 + step;
            held = weight_y1 * y1 + weight_y2 * y2 + sum_kick;
            last_vbe = sel_vbe;
            released = 1'b1;
            if (y1 > y1_peak || -y1 > y1_peak)
                y1_peak = y1 < 0.0 ? -y1 : y1;
        end
    end

endmodule
