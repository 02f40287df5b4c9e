// ------------------------------------------------------------------------------
// activity_tb.v    Conversions on the routed netlist for power
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity_tb;

    localparam real HALF_PERIOD  = 4.1665;
    localparam real CMP_DELAY    = 1.0;
    localparam real SAMPLE_DELAY = 0.1;
    localparam integer CYCLES    = 12;
    localparam integer SETTLE    = 2;
    localparam integer RECORDED  = 8;

    reg         clk       = 1'b0;
    reg         ck_sample = 1'b1;
    reg         rst_n     = 1'b0;
    reg         cmp       = 1'b0;
    wire        ckc;
    wire [14:0] dp;
    wire [14:0] dn;
    wire [8:0]  dout;
    wire        done;

    integer     seed      = 7;
    integer     cycle     = CYCLES - 3;
    integer     pulses    = 0;
    integer     checked   = 0;
    integer     failures  = 0;
    reg  [8:0]  expected  = 9'd0;

    nitsar_sar dut (
        .CLK       (clk),
        .CK_SAMPLE (ck_sample),
        .RST_N     (rst_n),
        .CMP       (cmp),
        .CKC       (ckc),
        .DP        (dp),
        .DN        (dn),
        .DOUT      (dout),
        .DONE      (done)
    );

    // ==========================================================================
    // Clock, sample clock and comparator
    // ==========================================================================

    always #HALF_PERIOD clk = ~clk;

    // CK_SAMPLE falls at F0 and rises at F9, 25% high
    always @(negedge clk) begin
        cycle = (cycle + 1) % CYCLES;
        if (cycle == 0)
            ck_sample <= #SAMPLE_DELAY 1'b0;
        else if (cycle == 9)
            ck_sample <= #SAMPLE_DELAY 1'b1;
    end

    // Random decisions with a fixed seed, held until the next CKC pulse
    always @(posedge ckc) begin
        #CMP_DELAY;
        cmp      = $random(seed);
        expected = {expected[7:0], cmp};
        pulses   = pulses + 1;
    end

    // ==========================================================================
    // Code check
    // ==========================================================================

    // DOUT is read as DONE falls, since both move on the same edge. A race in
    // the zero-delay netlist would show as a wrong code.
    always @(negedge done) begin
        if (pulses == 9) begin
            checked = checked + 1;
            if (dout !== expected)
                failures = failures + 1;
        end
    end

    always @(negedge ck_sample)
        pulses = 0;

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        #20 rst_n = 1'b1;
        repeat (SETTLE) @(negedge ck_sample);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (RECORDED) @(negedge ck_sample);
        $dumpflush;
        $display("activity: %0d codes checked, %0d wrong", checked, failures);
        if (checked < RECORDED || failures != 0)
            $fatal(1, "activity: the netlist did not convert");
        $finish;
    end

endmodule
