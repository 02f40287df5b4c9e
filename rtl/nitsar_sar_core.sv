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
    localparam logic [3:0]  DECISIONS    = 4'd9;

    logic        tracking;
    logic [3:0]  step;
    logic [8:0]  decision;
    logic [14:0] dp_state;
    logic [14:0] dn_state;
    logic [14:0] dp_next;
    logic [14:0] dn_next;

    // Comparator clock enable, into the clock gate's latch while clk is low
    assign cmp_enable = rst_n & ~ck_sample;

    // ==========================================================================
    // Sample clock, seen on rising edges
    // ==========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking <= 1'b1;
            dout     <= '0;
            done     <= 1'b0;
        end else begin
            tracking <= ck_sample;
            done     <= ck_sample & ~tracking;
            if (ck_sample & ~tracking)
                dout <= decision;
        end
    end

    // ==========================================================================
    // Decisions, captured on falling edges F1 to F9
    // ==========================================================================

    always_comb begin
        dp_next = dp_state;
        dn_next = dn_state;
        if (step < 4'd7) begin
            // group 7 - step: a 1 pulls the P-side A half down and lifts the N-side B half
            if (cmp) begin
                dp_next[13 - 2 * step] = 1'b1;
                dn_next[14 - 2 * step] = 1'b0;
            end else begin
                dn_next[13 - 2 * step] = 1'b1;
                dp_next[14 - 2 * step] = 1'b0;
            end
        end else if (step == 4'd7) begin
            // L0 of the higher side alone
            if (cmp)
                dp_next[0] = 1'b1;
            else
                dn_next[0] = 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= '0;
            decision <= '0;
            dp_state <= SAMPLE_STATE;
            dn_state <= SAMPLE_STATE;
        end else if (tracking) begin
            step     <= '0;
            dp_state <= SAMPLE_STATE;
            dn_state <= SAMPLE_STATE;
        end else if (step < DECISIONS) begin
            step                 <= step + 4'd1;
            decision[8 - step]   <= cmp;
            dp_state             <= dp_next;
            dn_state             <= dn_next;
        end
    end

    // ==========================================================================
    // Driver inputs
    // ==========================================================================

    // The DAC returns to its sampling state at R10, half a cycle before the
    // state registers are reset at F10, so the outputs pass through a mux.
    assign dp = tracking ? SAMPLE_STATE : dp_state;
    assign dn = tracking ? SAMPLE_STATE : dn_state;

endmodule
