// Trim search for d_cosim

// vlnggen can reorder the ports of a model, so the search is seen through
// one input vector and one output vector. The first node of each vector on
// the ngspice instance is its highest bit.
module trim_cosim (
    input  logic [5:0]  in,
    output logic [10:0] out
);

    trim_sar search (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .start   (in[2]),
        .decision(in[3]),
        .pd      (in[4]),
        .chop    (in[5]),
        .code    (out[5:0]),
        .trim    (out[6]),
        .strobe  (out[7]),
        .half    (out[8]),
        .done    (out[9]),
        .chopclk (out[10])
    );

endmodule
