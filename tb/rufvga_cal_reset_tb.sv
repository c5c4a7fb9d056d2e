// rufvga calibration logic reset test
`timescale 1ns/1ps

module rufvga_cal_reset_tb;

    localparam int TICK_LIMIT = 4000;
    localparam int SYNC_EDGES = 2;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b1;
    logic [2:0] gain = 3'd5;
    logic       cmp;
    logic [7:0] sel;
    logic [5:0] trim;
    logic       half;
    logic       cmp_en;
    logic       cal_done;
    logic       through = 1'b0;
    logic [1:0] boost = 2'd2;
    logic       eq_cal;
    logic [2:0] bsel;
    logic [5:0] eqo_trim;
    logic       eqo_half;
    logic [5:0] eql_trim;
    logic       eql_half;

    bit armed = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;
    int sequence_errors = 0;
    int assertion_checks = 0;
    int assertion_errors = 0;
    int release_checks = 0;
    int release_errors = 0;
    int seed = 23;
    realtime last_clk_change = -1.0;

    rufvga_cal dut (
        .clk(clk), .rst_n(rst_n), .gain(gain), .cmp(cmp),
        .sel(sel), .trim(trim), .half(half), .cmp_en(cmp_en), .cal_done(cal_done),
        .through(through), .boost(boost), .eq_cal(eq_cal), .bsel(bsel),
        .eqo_trim(eqo_trim), .eqo_half(eqo_half), .eql_trim(eql_trim), .eql_half(eql_half)
    );

    // The comparator drives x whenever it is disabled, so a read outside the search shows up
    comparator_model #(.IDLE_UNKNOWN(1'b1), .SEED(5)) model (
        .clk(clk), .rst_n(rst_n), .cmp_en(cmp_en), .trim(trim), .half(half),
        .sel(sel), .bsel(bsel), .eq_cal(eq_cal), .eqo_trim(eqo_trim), .eqo_half(eqo_half),
        .eql_trim(eql_trim), .eql_half(eql_half), .cmp(cmp)
    );

    // Run the clock and the sampler for a bounded time, so a stalled test ends without a summary
    initial begin
        repeat (TICK_LIMIT) begin
            #10;
            if (clk_run)
                clk = ~clk;
        end
    end

    // Count a sample with any unknown output
    task automatic sample(input string where);
        samples++;
        if ((^{sel, trim, half, cmp_en, cal_done, eq_cal, bsel, eqo_trim, eqo_half, eql_trim, eql_half}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 50)
                $display("UNKNOWN %0t %s: sel %b trim %b half %b cmp_en %b cal_done %b eq_cal %b bsel %b eqo %b/%b eql %b/%b",
                         $time, where, sel, trim, half, cmp_en, cal_done, eq_cal, bsel, eqo_trim, eqo_half,
                         eql_trim, eql_half);
        end
    endtask

    // Sample every output once a nanosecond, offset from the clock edges
    initial begin
        #0.5;
        repeat (TICK_LIMIT * 10) begin
            if (armed)
                sample("periodic");
            #1;
        end
    end

    always @(posedge clk) begin
        #0.1;
        if (armed)
            sample("after rising edge");
    end

    always @(clk)
        last_clk_change = $realtime;

    // Check that assertion alone, with no clock edge since, sets the reset values
    always @(negedge rst_n) begin
        realtime asserted;
        asserted = $realtime;
        #0.1;
        if (armed) begin
            sample("after reset assertion");
            assertion_checks++;
            if (last_clk_change >= asserted) begin
                assertion_errors++;
                $display("FAIL %0t reset assertion: a clk edge came within 0.1 ns, so the check is not asynchronous", $time);
            end else if (!in_reset_state()) begin
                assertion_errors++;
                $display("FAIL %0t reset assertion: sel %b trim %b half %b cmp_en %b cal_done %b without a clock edge",
                         $time, sel, trim, half, cmp_en, cal_done);
            end
        end
    end

    function automatic bit in_reset_state();
        return sel === 8'b0 && trim === 6'b100000 && half === 1'b1 && cmp_en === 1'b0 && cal_done === 1'b0
            && eq_cal === 1'b0 && bsel === 3'b000 && eqo_trim === 6'b100000 && eqo_half === 1'b1
            && eql_trim === 6'b100000 && eql_half === 1'b1;
    endfunction

    // Check that the logic holds its reset values for two rising edges after release and starts on the third
    task automatic check_release(input string label);
        int started;
        started = 0;
        for (int n = 1; n <= SYNC_EDGES + 1; n++) begin
            @(posedge clk);
            #0.1;
            if (started == 0 && cmp_en === 1'b1)
                started = n;
            if (n == SYNC_EDGES + 1 && eq_cal !== through) begin
                release_errors++;
                $display("FAIL %0t %s: eq_cal %b on edge %0d after release with through %b", $time, label, eq_cal, n,
                         through);
            end
            if (n <= SYNC_EDGES && !in_reset_state()) begin
                release_errors++;
                $display("FAIL %0t %s: edge %0d after release: sel %b trim %b half %b cmp_en %b cal_done %b",
                         $time, label, n, sel, trim, half, cmp_en, cal_done);
            end
        end
        release_checks++;
        if (started != SYNC_EDGES + 1) begin
            release_errors++;
            $display("FAIL %0t %s: cmp_en rose on edge %0d after release, expected %0d", $time, label, started,
                     SYNC_EDGES + 1);
        end else begin
            $display("%s: reset values held for %0d edges after release, cmp_en rose on edge %0d", label,
                     SYNC_EDGES, started);
        end
    endtask

    // Run to cal_done within 200 edges
    task automatic run_to_done(input string label);
        int n;
        n = 0;
        while (cal_done !== 1'b1 && n < 200) begin
            @(posedge clk);
            #2;
            gain = 3'($random(seed));
            n++;
        end
        if (cal_done !== 1'b1) begin
            sequence_errors++;
            $display("FAIL %0t %s: cal_done not asserted after %0d edges", $time, label, n);
        end
    endtask

    task automatic release_reset();
        @(negedge clk);
        #5;
        rst_n = 1'b1;
    endtask

    // Reset after calibration, in the wait, in a search and with the clock stopped
    task automatic reset_sequence(input string mode);
        // Reset after calibration
        #3;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_reset();
        check_release({mode, "reset after calibration"});
        repeat (27) @(posedge clk);

        // Reset in the wait
        #7;
        rst_n = 1'b0;
        @(posedge clk);
        release_reset();
        check_release({mode, "reset in wait"});
        repeat (through ? 77 : 65) @(posedge clk);

        // Short reset pulse in the search, the output word's with through high
        #4;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;
        model.offset_mv = -12.7;
        check_release({mode, "short reset pulse"});
        run_to_done({mode, "after short reset pulse"});
        $display("%sreset in wait and search: calibrated, trim %0d, %0d unknown samples", mode, trim,
                 unknown_outputs);

        // Stop the clock, sweep the gain and boost, reset and release without a clock
        @(negedge clk);
        #1;
        clk_run = 1'b0;
        for (int code = 0; code < 8; code++) begin
            gain = 3'(code);
            boost = 2'(code);
            #9;
        end
        rst_n = 1'b0;
        #15;
        rst_n = 1'b1;
        #40;
        if (!in_reset_state()) begin
            release_errors++;
            $display("FAIL %0t %srelease with the clock stopped: outputs left their reset values", $time, mode);
        end
        clk_run = 1'b1;
        model.offset_mv = 19.9;
        check_release({mode, "reset with the clock stopped"});
        run_to_done({mode, "after reset with the clock stopped"});
        repeat (40) @(posedge clk);
        $display("%sstopped clock: calibrated, trim %0d, %0d unknown samples", mode, trim, unknown_outputs);
    endtask

    initial begin
        $display("rufvga_cal_reset_tb: unknown outputs after the first reset assertion");
        model.offset_mv = 4.1;
        model.eqo_offset_mv = -7.3;
        model.eql_offset_mv = 5.6;

        // Assert reset on the unknown power-up state
        #13;
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(posedge clk);
        release_reset();
        check_release("power-up");
        run_to_done("power-up");
        repeat (20) @(posedge clk);
        $display("power-up: calibrated, trim %0d, %0d unknown samples", trim, unknown_outputs);
        reset_sequence("");

        // Raise through while in reset and calibrate the three words
        #3;
        rst_n = 1'b0;
        through = 1'b1;
        boost = 2'd1;
        model.offset_mv = 4.1;
        repeat (2) @(posedge clk);
        release_reset();
        check_release("through");
        run_to_done("through");
        repeat (20) @(posedge clk);
        $display("through: calibrated, trim %0d, eqo %0d, eql %0d, %0d unknown samples", trim, eqo_trim, eql_trim,
                 unknown_outputs);
        reset_sequence("through ");

        armed = 1'b0;
        $display("reset_samples = %0d", samples);
        $display("reset_sequence_errors = %0d", sequence_errors);
        $display("reset_assertion_checks = %0d", assertion_checks);
        $display("reset_assertion_errors = %0d", assertion_errors);
        $display("reset_release_checks = %0d", release_checks);
        $display("reset_release_errors = %0d", release_errors);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
