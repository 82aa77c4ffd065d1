`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, so the ports are packed here
module tsense_ctrl_cosim (
    input  logic [6:0]  in,
    output logic [17:0] out
);

    tsense_ctrl ctrl (
        .clkg   (in[6]),
        .pd     (in[5]),
        .osr    (in[4:1]),
        .b      (in[0]),
        .run    (out[17]),
        .rst_int(out[16]),
        .chop   (out[15]),
        .count  (out[14:1]),
        .done   (out[0])
    );

endmodule
