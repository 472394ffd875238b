`timescale 1ns / 1ps

// d_cosim sees one input vector and one output vector, because Verilator's
// wrapper generator reorders separate ports
module tot_counter_cosim (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    tot_counter counter (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .hit      (inputs[2]),
        .code     (outputs[7:0]),
        .overflow (outputs[8]),
        .valid    (outputs[9])
    );

endmodule
