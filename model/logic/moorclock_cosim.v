// moorclock_ctrl behind one input and one output vector for d_cosim

module moorclock_cosim #(
    parameter int TOL  = 7,
    parameter int WAIT = 100
) (
    input  logic [15:0] in,
    output logic [18:0] out
);

    moorclock_ctrl #(
        .TOL (TOL),
        .WAIT(WAIT)
    ) ctrl (
        .\ref     (in[15]),
        .fb       (in[14]),
        .rst_n    (in[13]),
        .on_byp   (in[12]),
        .reg_we   (in[11]),
        .reg_addr (in[10:8]),
        .reg_wdata(in[7:0]),
        .reg_rdata(out[18:11]),
        .band     (out[10:7]),
        .nsel     (out[6:5]),
        .hold     (out[4]),
        .preset   (out[3]),
        .sel      (out[2]),
        .rstb     (out[1]),
        .pd       (out[0])
    );

endmodule
