// ------------------------------------------------------------------------------
// nitsar_sar_core.sv    Successive-approximation register and DAC control
// ------------------------------------------------------------------------------

module nitsar_sar_core (
    input  logic        clk,
    input  logic        ck_sample,
    input  logic        rst_n,
    input  logic        cmp,
    output logic        cmp_enable,
    output logic [14:0] dp,
    output logic [14:0] dn,
    output logic [8:0]  dout,
    output logic        done
);

    // Driver inputs in the sampling state: A halves and L0 at VREF, B halves at VSS
    localparam logic [14:0] SAMPLE_STATE = 15'b101_0101_0101_0100;
    localparam int          STEPS        = 9;

    logic             armed;
    logic             tracking;
    logic             converting;
    logic             finished;
    logic             sequence_enable;
    logic             sequence_clock;
    logic             result_clock;
    logic             decision_clock;
    logic [STEPS-1:0] step_enable;
    logic [STEPS-1:0] step_clock;
    logic [7:0]       one;
    logic [7:0]       zero;
    logic [7:0]       decided;
    logic             last;
    logic             complete;
    logic [14:0]      dp_state;
    logic [14:0]      dn_state;

    // Comparator clock enable, into the clock gate's latch while clk is low.
    // It stays low until CK_SAMPLE has been seen high after reset release,
    // because a release while CK_SAMPLE is low must not start a conversion,
    // and it falls after the ninth decision, so a long low phase of CK_SAMPLE
    // gives no tenth CKC pulse.
    assign cmp_enable = armed & ~ck_sample & ~complete;

    // DONE only after all nine decisions
    assign finished = ck_sample & ~tracking & complete;

    // ==========================================================================
    // Sample clock, seen on rising edges
    // ==========================================================================

    // These registers are clocked only on the edges where one of them
    // changes (R1, R10 and R11 of a conversion, and once after reset).
    assign sequence_enable = (~armed & ck_sample) | (tracking ^ (ck_sample | ~armed)) | done;

    sg13g2_lgcp_1 sequence_gate (
        .GCLK (sequence_clock),
        .CLK  (clk),
        .GATE (sequence_enable)
    );

    // converting releases the decision registers at R1 and clears them at
    // R11, a cycle after DOUT has read them.
    always_ff @(posedge sequence_clock or negedge rst_n) begin
        if (!rst_n) begin
            armed      <= 1'b0;
            tracking   <= 1'b1;
            converting <= 1'b0;
            done       <= 1'b0;
        end else begin
            armed      <= armed | ck_sample;
            tracking   <= ck_sample | ~armed;
            converting <= ~done & ~(ck_sample & tracking);
            done       <= finished;
        end
    end

    // Result, loaded at R10
    sg13g2_lgcp_1 result_gate (
        .GCLK (result_clock),
        .CLK  (clk),
        .GATE (finished)
    );

    always_ff @(posedge result_clock or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else
            dout <= {one[0], one[1], one[2], one[3], one[4], one[5], one[6], one[7], last};
    end

    // ==========================================================================
    // Decisions, captured on falling edges F1 to F9
    // ==========================================================================

    // Copy of CKC, pulsing at R1 to R9 only
    sg13g2_lgcp_1 decision_gate (
        .GCLK (decision_clock),
        .CLK  (clk),
        .GATE (cmp_enable)
    );

    assign decided = one | zero;
    assign step_enable = {decided[7] & ~complete, decided[6:0] & ~decided[7:1], ~decided[0]};

    // Each step's registers are loaded once, as its own CKC pulse ends. A NAND
    // stands in for a latch-based gate, because a step enable changes only
    // while decision_clock is low (after the falling edge that loads the
    // step before it, or as converting clears the registers at R11) or at a
    // reset, which holds the registers cleared.
    for (genvar step = 0; step < STEPS; step++) begin : steps
        sg13g2_nand2_1 gate (
            .Y (step_clock[step]),
            .A (decision_clock),
            .B (step_enable[step])
        );
    end

    // A decision of 1 marks one, a 0 marks zero
    for (genvar step = 0; step < 8; step++) begin : decisions
        logic is_one;
        logic is_zero;

        always_ff @(posedge step_clock[step] or negedge converting) begin
            if (!converting) begin
                is_one  <= 1'b0;
                is_zero <= 1'b0;
            end else begin
                is_one  <= cmp;
                is_zero <= ~cmp;
            end
        end

        assign one[step]  = is_one;
        assign zero[step] = is_zero;
    end

    // D0 moves no driver
    always_ff @(posedge step_clock[8] or negedge converting) begin
        if (!converting) begin
            last     <= 1'b0;
            complete <= 1'b0;
        end else begin
            last     <= cmp;
            complete <= 1'b1;
        end
    end

    // ==========================================================================
    // Driver inputs
    // ==========================================================================

    // Group 7 - step: a 1 pulls the P-side A half down and lifts the N-side B half
    always_comb begin
        for (int step = 0; step < 7; step++) begin
            dp_state[13 - 2 * step] = one[step];
            dn_state[14 - 2 * step] = ~one[step];
            dn_state[13 - 2 * step] = zero[step];
            dp_state[14 - 2 * step] = ~zero[step];
        end

        // L0 of the higher side alone
        dp_state[0] = one[7];
        dn_state[0] = zero[7];
    end

    // Every driver input is a two-input gate of tracking and one decision
    // register, which never change on the same edge, so it can't glitch.
    // The DAC returns to its sampling state at R10, a cycle before the
    // decision registers are cleared.
    assign dp = tracking ? SAMPLE_STATE : dp_state;
    assign dn = tracking ? SAMPLE_STATE : dn_state;

endmodule
