// One input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module modgen_cosim (
    input  logic [15:0] pins_in,
    output logic [7:0]  pins_out
);

    modgen generator (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .ramp     (pins_in[2]),
        .rate     (pins_in[4:3]),
        .hold_code(pins_in[12:5]),
        .profile  (pins_in[15:13]),
        .code     (pins_out)
    );

endmodule
