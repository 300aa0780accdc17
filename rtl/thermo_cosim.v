// Controller with one input and one output vector, for ngspice d_cosim.
// d_cosim lists a vector's most significant bit first, so the bits below
// follow the order of the nodes on the deck's instance line.
module thermo_cosim (
    input  wire [4:0]  pins_in,
    output wire [28:0] pins_out
);

    thermo_controller controller (
        .clk     (pins_in[4]),
        .rst_n   (pins_in[3]),
        .por_n   (pins_in[2]),
        .mode    (pins_in[1]),
        .comp    (pins_in[0]),
        .pwr_on  (pins_out[28]),
        .run     (pins_out[27]),
        .int_rst (pins_out[26]),
        .sel_vbe (pins_out[25]),
        .unit    (pins_out[24:19]),
        .chop    (pins_out[18]),
        .result  (pins_out[17:1]),
        .drdy    (pins_out[0])
    );

endmodule
