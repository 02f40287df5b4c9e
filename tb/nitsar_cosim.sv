// ------------------------------------------------------------------------------
// nitsar_cosim.sv    Vector wrapper of the SAR logic for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module nitsar_cosim (
    input  logic [3:0]  inputs,
    output logic [15:0] p_side,
    output logic [14:0] n_side,
    output logic [9:0]  result
);

    // d_cosim hands over the leftmost bit first, so inputs[3] is the first node.
    // Its Icarus interface hangs on a port wider than 32 bits, so the outputs
    // are split into three ports whose nodes follow one another.
    logic        clk;
    logic        ck_sample;
    logic        rst_n;
    logic        cmp;
    logic        cmp_enable;
    logic [14:0] dp;
    logic [14:0] dn;
    logic [8:0]  dout;
    logic        done;

    assign {clk, ck_sample, rst_n, cmp} = inputs;
    assign p_side = {cmp_enable, dp};
    assign n_side = dn;
    assign result = {dout, done};

    nitsar_sar_core core (
        .clk        (clk),
        .ck_sample  (ck_sample),
        .rst_n      (rst_n),
        .cmp        (cmp),
        .cmp_enable (cmp_enable),
        .dp         (dp),
        .dn         (dn),
        .dout       (dout),
        .done       (done)
    );

endmodule
