// ------------------------------------------------------------------------------
// nitsar_logic_tb.sv    Self-checking testbench of the SAR logic
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module nitsar_logic_tb;

    localparam logic [14:0] SAMPLE_STATE = 15'b101_0101_0101_0100;
    localparam longint      PERIOD       = 100000;
    localparam longint      COMPARE      = 1500;
    localparam longint      SETTLE       = 100;
    localparam longint      RESET_AT     = 1;
    localparam longint      CHECK_FROM   = 100;
    localparam int          MAX_PERIODS  = 100000;
    localparam int          REPORTED     = 20;

    logic        clk       = 1'b0;
    logic        ck_sample = 1'b0;
    logic        rst_n;
    logic        cmp       = 1'b0;
    logic        ckc;
    logic [14:0] dp;
    logic [14:0] dn;
    logic [8:0]  dout;
    logic        done;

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
    // Vectors
    // ==========================================================================

    int     count;
    longint release_time;
    int     vin_half[];
    int     code[];
    longint skew[];
    longint reset_at[];
    longint reset_length[];

    task automatic read_vectors();
        string  path;
        int     file;
        int     fields;
        int     extra;
        int     row_vin;
        int     row_code;
        longint row_skew;
        longint row_at;
        longint row_length;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "logic: no +vectors= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic: can't open %0s", path);

        fields = $fscanf(file, "%d %d\n", count, release_time);
        if (fields != 2 || count < 1 || count > MAX_PERIODS || release_time < CHECK_FROM
                || release_time > PERIOD)
            $fatal(1, "logic: bad header in %0s", path);

        vin_half     = new[count];
        code         = new[count];
        skew         = new[count];
        reset_at     = new[count];
        reset_length = new[count];
        for (int row = 0; row < count; row++) begin
            fields = $fscanf(file, "%d %d %d %d %d\n",
                             row_vin, row_code, row_skew, row_at, row_length);
            if (fields != 5)
                $fatal(1, "logic: row %0d of %0s can't be read", row, path);
            if (row_vin % 2 == 0 || row_code < 0 || row_code > 511
                    || row_skew < -1000 || row_skew > 1000
                    || row_at < 0 || row_at >= PERIOD || row_length < 0)
                $fatal(1, "logic: row %0d of %0s is out of range", row, path);
            vin_half[row]     = row_vin;
            code[row]         = row_code;
            skew[row]         = row_skew;
            reset_at[row]     = row_at;
            reset_length[row] = row_length;
        end
        if ($fscanf(file, "%d", extra) != -1)
            $fatal(1, "logic: %0s holds more than %0d rows", path, count);
        $fclose(file);
    endtask

    // ==========================================================================
    // Clock times
    // ==========================================================================

    // CLK edge e at e * PERIOD / 24, falling for even e; F0 of period n is e = 24 (n + 1)
    function automatic longint edge_time(input longint edge_index);
        return (edge_index * PERIOD) / 24;
    endfunction

    function automatic longint falling(input int period, input int k);
        return edge_time(24 * (period + 1) + 2 * k);
    endfunction

    function automatic longint rising(input int period, input int k);
        return edge_time(24 * (period + 1) + 2 * k - 1);
    endfunction

    task automatic wait_until(input longint target, input string what);
        if (target < $time)
            $fatal(1, "logic: %0s at %0d ps is out of order", what, target);
        #(target - $time);
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    task automatic drive_clock();
        for (longint edge_index = 1; edge_index <= 24 * (count + 1) + 1; edge_index++) begin
            wait_until(edge_time(edge_index), "CLK edge");
            clk = edge_index[0];
        end
    endtask

    // The run opens in the low phase of period -1, so a first release before
    // 75 ns comes in the middle of a conversion.
    task automatic drive_sample_clock();
        wait_until(falling(-1, 9) + 500, "CK_SAMPLE rise");
        ck_sample = 1'b1;
        for (int period = 0; period < count; period++) begin
            wait_until(falling(period, 0) + skew[period], "CK_SAMPLE fall");
            ck_sample = 1'b0;
            wait_until(falling(period, 9) + skew[period], "CK_SAMPLE rise");
            ck_sample = 1'b1;
        end
    endtask

    // RST_N starts unknown and falls at 1 ps, so that the asynchronous reset
    // sees an edge. Outputs are checked from 100 ps on, while CLK is still
    // in its first low phase.
    task automatic drive_reset();
        wait_until(RESET_AT, "reset");
        rst_n = 1'b0;
        wait_until(release_time, "reset release");
        rst_n = 1'b1;
        for (int period = 0; period < count; period++) begin
            if (reset_length[period] > 0) begin
                wait_until(falling(period, 0) + reset_at[period], "reset");
                rst_n = 1'b0;
                wait_until($time + reset_length[period], "reset release");
                rst_n = 1'b1;
            end
        end
    endtask

    // ==========================================================================
    // Comparator
    // ==========================================================================

    // Units of a bottom plate: L0, then halves A and B of groups 1 to 7
    function automatic int units(input int bit_index);
        return bit_index == 0 ? 1 : 1 << ((bit_index - 1) / 2);
    endfunction

    // Top-plate difference in half LSB, from the driver inputs (1 puts a plate at VSS)
    function automatic int difference(input int vin, input logic [14:0] p, input logic [14:0] n);
        int sum;
        sum = vin;
        for (int bit_index = 0; bit_index < 15; bit_index++)
            sum += 2 * units(bit_index) * (int'(n[bit_index]) - int'(p[bit_index]));
        return sum;
    endfunction

    // ==========================================================================
    // Checks
    // ==========================================================================

    int          failures;
    int          conversions;
    int          cut;
    int          idle;
    int          resets;
    int          reset_unknowns;
    int          reset_checks;

    // one window per CK_SAMPLE period, from its sampling edge to the next
    int          window = -2;
    bit          started;
    bit          aborted;
    bit          armed;
    bit          checking;
    longint      abort_time;
    longint      reset_after_done;
    int          ckc_rises;
    longint      ckc_times[0:15];
    bit          decision_wrong;
    int          done_rises;
    longint      done_rise;
    longint      done_fall;
    logic [8:0]  dout_read;
    bit          dac_returned;
    int          toggles[0:29];
    int          stray_moves;
    logic [14:0] last_dp;
    logic [14:0] last_dn;

    task automatic fail(input string message);
        if (failures < REPORTED)
            $display("logic: period %0d: %0s", window, message);
        failures++;
    endtask

    task automatic open_window();
        window++;
        started          = rst_n === 1'b1 && armed;
        aborted          = 1'b0;
        abort_time       = 0;
        reset_after_done = 0;
        ckc_rises        = 0;
        decision_wrong   = 1'b0;
        done_rises       = 0;
        done_rise        = 0;
        done_fall        = 0;
        dout_read        = 'x;
        dac_returned     = 1'b0;
        stray_moves      = 0;
        for (int index = 0; index < 30; index++)
            toggles[index] = 0;
        last_dp = dp;
        last_dn = dn;
        if (window >= 0 && (dp !== SAMPLE_STATE || dn !== SAMPLE_STATE))
            fail("DAC not in its sampling state at the sampling edge");
    endtask

    task automatic close_window();
        longint expected_fall;

        if (window < -1)
            return;

        // completed conversion
        if (window >= 0 && started && !aborted) begin
            conversions++;
            if (ckc_rises != 9)
                fail($sformatf("%0d CKC pulses, not 9", ckc_rises));
            for (int k = 1; k <= 9 && k <= ckc_rises; k++)
                if (ckc_times[k - 1] != rising(window, k))
                    fail($sformatf("CKC pulse %0d at %0d ps, not at R%0d", k, ckc_times[k - 1], k));
            if (decision_wrong)
                fail("a comparator decision differs from the model's");
            if (done_rises != 1)
                fail($sformatf("%0d DONE pulses, not 1", done_rises));
            else begin
                if (done_rise != rising(window, 10))
                    fail($sformatf("DONE rose at %0d ps, not at R10", done_rise));
                expected_fall = reset_after_done > 0 ? reset_after_done : rising(window, 11);
                if (done_fall != expected_fall)
                    fail($sformatf("DONE fell at %0d ps, not at %0d ps", done_fall, expected_fall));
                if (dout_read !== 9'(code[window]))
                    fail($sformatf("DOUT %0d, model %0d", dout_read, code[window]));
                if (!dac_returned)
                    fail("DAC not back in its sampling state at R10");
            end
            if (stray_moves != 0)
                fail("DAC moved after R10");
            for (int index = 0; index < 30; index++)
                if (toggles[index] > 1)
                    fail($sformatf("driver %0s[%0d] switched %0d times",
                                   index < 15 ? "DP" : "DN", index % 15, toggles[index]));
        end

        // conversion cut by reset
        else if (window >= 0 && started) begin
            cut++;
            if (done_rises != 0)
                fail($sformatf("DONE after a conversion cut by reset, DOUT %0d", dout_read));
            if (ckc_rises > 9)
                fail($sformatf("%0d CKC pulses in a cut conversion", ckc_rises));
            for (int k = 1; k <= 9 && k <= ckc_rises; k++)
                if (ckc_times[k - 1] != rising(window, k) || ckc_times[k - 1] > abort_time)
                    fail($sformatf("CKC pulse %0d at %0d ps in a cut conversion", k, ckc_times[k - 1]));
            if (stray_moves != 0)
                fail("DAC moved after the reset that cut the conversion");
        end

        // no conversion
        else begin
            if (window >= 0)
                idle++;
            if (ckc_rises != 0)
                fail($sformatf("%0d CKC pulses with no conversion", ckc_rises));
            if (done_rises != 0)
                fail("DONE with no conversion");
            if (stray_moves != 0)
                fail("DAC left its sampling state with no conversion");
        end
    endtask

    // Expected start, by the sampling clock seen on rising CLK edges
    always @(posedge clk)
        if (rst_n === 1'b1 && ck_sample === 1'b1)
            armed = 1'b1;

    always @(negedge rst_n) begin
        armed = 1'b0;
        if (window >= -1)
            resets++;
        if (window >= 0 && started && !aborted) begin
            if (done_rises == 0)
                aborted = 1'b1;
            else if (done_fall == 0)
                reset_after_done = $time;
            abort_time = $time;
        end
    end

    always @(negedge ck_sample) begin
        close_window();
        open_window();
    end

    // Comparator: decides on the DAC state at the CKC edge and holds it like its latch
    always @(posedge ckc) begin
        logic decision;
        logic expected;
        if (ckc_rises < 16)
            ckc_times[ckc_rises] = $time;
        ckc_rises++;
        decision = difference(window >= 0 ? vin_half[window] : 1, dp, dn) > 0;
        if (window >= 0 && started && ckc_rises <= 9) begin
            expected = 1'((code[window] >> (9 - ckc_rises)) & 1);
            if (decision !== expected)
                decision_wrong = 1'b1;
        end
        cmp <= #(COMPARE) decision;
    end

    always @(posedge done) begin
        done_rises++;
        done_rise = $time;
        #(SETTLE);
        dout_read    = dout;
        dac_returned = dp === SAMPLE_STATE && dn === SAMPLE_STATE;
    end

    always @(negedge done)
        if (done_rises > 0 && done_fall == 0)
            done_fall = $time;

    // Drivers move only between the sampling edge and R10, and return at R10
    // or at a reset that cuts the conversion.
    always @(dp or dn) begin
        logic [29:0] changed;
        changed = {dn ^ last_dn, dp ^ last_dp};
        last_dp = dp;
        last_dn = dn;
        if (window >= 0 && started && !aborted && $time < rising(window, 10)) begin
            for (int index = 0; index < 30; index++)
                if (changed[index] !== 1'b0)
                    toggles[index]++;
        end else if (changed !== '0 && !(window >= 0 && started
                     && $time == (aborted ? abort_time : rising(window, 10))))
            stray_moves++;
    end

    // ==========================================================================
    // Unknown outputs after reset
    // ==========================================================================

    // Icarus misreads $isunknown of a concatenation, so the outputs are packed first.
    task automatic check_known();
        logic [40:0] outputs;
        outputs = {ckc, dp, dn, dout, done};
        reset_checks++;
        if ($isunknown(outputs)) begin
            if (reset_unknowns < REPORTED)
                $display("logic: unknown output at %0d ps: CKC %b DP %b DN %b DOUT %b DONE %b",
                         $time, ckc, dp, dn, dout, done);
            reset_unknowns++;
        end
    endtask

    always @(ckc or dp or dn or dout or done)
        if (checking)
            check_known();

    always @(clk) begin
        #(SETTLE);
        if (checking)
            check_known();
    end

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        read_vectors();
        fork
            drive_clock();
            drive_sample_clock();
            drive_reset();
            begin
                wait_until(CHECK_FROM, "first check");
                checking = 1'b1;
                open_window();
            end
        join
        #(SETTLE);
        close_window();

        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $display("cut_conversions = %0d", cut);
        $display("idle_periods = %0d", idle);
        $display("resets = %0d", resets);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_checks = %0d", reset_checks);
        $finish;
    end

endmodule
