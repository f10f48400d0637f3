// Integral path behind one input and one output vector for the d_cosim model.
module integral_cosim (
    input  logic [15:0] din,
    output logic [10:0] dout
);

    integral_path path (
        .clk_ref (din[1]),
        .rst_n   (din[0]),
        .early   (din[2]),
        .acquire (din[4]),
        .hold    (din[3]),
        .preset  (din[15:5]),
        .dac_code(dout)
    );

endmodule
