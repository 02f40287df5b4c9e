// ------------------------------------------------------------------------------
// nitsar_sar.sv    SAR logic with the comparator clock gate
// ------------------------------------------------------------------------------

module nitsar_sar (
    input  logic        CLK,
    input  logic        CK_SAMPLE,
    input  logic        RST_N,
    input  logic        CMP,
    output logic        CKC,
    output logic [14:0] DP,
    output logic [14:0] DN,
    output logic [8:0]  DOUT,
    output logic        DONE
);

    logic cmp_enable;

    nitsar_sar_core core (
        .clk        (CLK),
        .ck_sample  (CK_SAMPLE),
        .rst_n      (RST_N),
        .cmp        (CMP),
        .cmp_enable (cmp_enable),
        .dp         (DP),
        .dn         (DN),
        .dout       (DOUT),
        .done       (DONE)
    );

    // Kit latch-based gate: CKC rises at R1 to R9 only
    sg13g2_lgcp_1 clock_gate (
        .GCLK (CKC),
        .CLK  (CLK),
        .GATE (cmp_enable)
    );

endmodule
