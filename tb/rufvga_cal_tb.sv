// rufvga calibration logic testbench
`timescale 1ns/1ps

module rufvga_cal_tb;

    localparam int SYNC_EDGES     = 2;
    localparam int WAIT_EDGES     = 64;
    localparam int FIRST_DECISION = SYNC_EDGES + WAIT_EDGES + 1;
    localparam int DONE_EDGE      = SYNC_EDGES + WAIT_EDGES + 6;
    localparam int RUN_EDGES      = DONE_EDGE + 8;
    localparam int MAX_PRINTED    = 200;
    localparam int TICK_LIMIT     = 400000;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b1;
    logic [2:0] gain = 3'd0;
    logic       cmp;
    logic [7:0] sel;
    logic [5:0] trim;
    logic       half;
    logic       cmp_en;
    logic       cal_done;

    int checks = 0;
    int failures = 0;
    int first_decision_edge = -1;

    rufvga_cal dut (
        .clk(clk), .rst_n(rst_n), .gain(gain), .cmp(cmp),
        .sel(sel), .trim(trim), .half(half), .cmp_en(cmp_en), .cal_done(cal_done)
    );

    comparator_model model (
        .clk(clk), .rst_n(rst_n), .cmp_en(cmp_en), .trim(trim), .half(half), .cmp(cmp)
    );

    // Run a 50 MHz clock that can be stopped low, for a bounded number of ticks
    initial begin
        repeat (TICK_LIMIT) begin
            #10;
            if (clk_run)
                clk = ~clk;
        end
    end

    // Record a check
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_PRINTED)
                $display("FAIL %0t %s", $time, what);
            else if (failures == MAX_PRINTED + 1)
                $display("FAIL further failures are counted but not printed");
        end
    endtask

    function automatic real step();
        return model.step_mv;
    endfunction

    function automatic real residual(input real offset, input logic [5:0] code, input logic half_on);
        return offset + step() * ($itor(code) - 32.0) + (half_on ? 0.0 : step() / 2.0);
    endfunction

    function automatic logic [7:0] thermometer(input logic [2:0] code);
        logic [7:0] value;
        for (int k = 0; k < 8; k++)
            value[k] = (code >= 3'(k));
        return value;
    endfunction

    // Compute the trim after a number of decisions with an ideal comparator
    function automatic logic [5:0] sar_reference(input real offset, input int decisions);
        logic [5:0] code;
        int b;
        code = 6'b100000;
        for (int i = 0; i < decisions && i < 6; i++) begin
            b = 5 - i;
            if (residual(offset, code, 1'b1) > 0.0)
                code[b] = 1'b0;
            if (b > 0)
                code[b - 1] = 1'b1;
        end
        return code;
    endfunction

    function automatic int nearest_code(input real offset);
        int code;
        code = $rtoi($floor(31.5 - offset / step() + 0.5));
        if (code < 0)
            code = 0;
        if (code > 63)
            code = 63;
        return code;
    endfunction

    // Check the reset state
    task automatic check_reset_state(input string label);
        check(trim === 6'b100000, $sformatf("%s: trim %b in reset, expected 100000", label, trim));
        check(half === 1'b1, $sformatf("%s: half %b in reset, expected 1", label, half));
        check(cmp_en === 1'b0, $sformatf("%s: cmp_en %b in reset, expected 0", label, cmp_en));
        check(cal_done === 1'b0, $sformatf("%s: cal_done %b in reset, expected 0", label, cal_done));
        check(sel === 8'b0, $sformatf("%s: sel %b in reset, expected 0", label, sel));
    endtask

    // Assert reset now and release it mid clk-low
    task automatic apply_reset(input string label);
        gain = 3'd7;
        rst_n = 1'b0;
        #1;
        check_reset_state({label, " (asynchronous)"});
        repeat (2) begin
            @(posedge clk);
            #1;
            check_reset_state({label, " (clocked)"});
        end
        @(negedge clk);
        #5;
        rst_n = 1'b1;
    endtask

    // Check every output on each rising edge after reset release
    task automatic run_edges(input real offset, input int last_edge, input string label);
        int decisions;
        logic [5:0] expected_trim;
        logic expected_done;
        logic expected_enable;
        for (int n = 1; n <= last_edge; n++) begin
            @(posedge clk);
            #1;
            decisions = (n < FIRST_DECISION) ? 0 : ((n - FIRST_DECISION >= 5) ? 6 : n - FIRST_DECISION + 1);
            expected_trim = sar_reference(offset, decisions);
            expected_done = (n >= DONE_EDGE);
            expected_enable = (n > SYNC_EDGES) && !expected_done;
            if (first_decision_edge < 0 && trim !== 6'b100000)
                first_decision_edge = n;
            check(trim === expected_trim,
                  $sformatf("%s edge %0d: trim %b, expected %b", label, n, trim, expected_trim));
            check(half === !expected_done,
                  $sformatf("%s edge %0d: half %b, expected %b", label, n, half, !expected_done));
            check(cmp_en === expected_enable,
                  $sformatf("%s edge %0d: cmp_en %b, expected %b", label, n, cmp_en, expected_enable));
            check(cal_done === expected_done,
                  $sformatf("%s edge %0d: cal_done %b, expected %b", label, n, cal_done, expected_done));
            check(sel === (expected_done ? thermometer(gain) : 8'b0),
                  $sformatf("%s edge %0d: sel %b for gain %0d, cal_done %b", label, n, sel, gain, cal_done));

            // Move the gain pins between edges
            #3;
            gain = 3'(n);
            #1;
            check(sel === (expected_done ? thermometer(gain) : 8'b0),
                  $sformatf("%s edge %0d: sel %b after gain change to %0d", label, n, sel, gain));
        end
    endtask

    // Check the settled trim against the nearest code
    task automatic check_final(input real offset, input string label);
        real value;
        int expected;
        expected = nearest_code(offset);
        value = residual(offset, trim, half);
        check(cal_done === 1'b1, $sformatf("%s: cal_done %b at the end", label, cal_done));
        check(trim === 6'(expected),
              $sformatf("%s: offset %0.4f mV trim %0d, nearest code %0d", label, offset, trim, expected));
        if (offset < 32.0 * step() && offset > -32.0 * step())
            check(value <= step() / 2.0 + 1e-9 && value >= -step() / 2.0 - 1e-9,
                  $sformatf("%s: offset %0.4f mV residual %0.4f mV beyond half a step", label, offset, value));
    endtask

    task automatic calibrate(input real offset, input string label);
        model.offset_mv = offset;
        apply_reset(label);
        run_edges(offset, RUN_EDGES, label);
        check_final(offset, label);
    endtask

    // Reset after some edges of one calibration, then calibrate another offset from the start
    task automatic reset_at_edge(input int stop, input real offset, input string label);
        model.offset_mv = -offset;
        apply_reset(label);
        run_edges(-offset, stop, $sformatf("%s at edge %0d, first pass", label, stop));
        model.offset_mv = offset;
        apply_reset(label);
        first_decision_edge = -1;
        run_edges(offset, RUN_EDGES, $sformatf("%s at edge %0d, second pass", label, stop));
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("%s: first decision on edge %0d", label, first_decision_edge));
        check_final(offset, label);
    endtask

    real offset;
    int  failures_before;
    int  evaluations_before;
    logic [5:0] held_trim;

    initial begin
        $display("rufvga_cal_tb: step %0.3f mV, clk 50 MHz", model.step_mv);
        #3;

        // Measure the wait
        first_decision_edge = -1;
        calibrate(0.3, "wait");
        $display("wait: first decision read on rising edge %0d after reset release (%0d-edge synchroniser, %0d-edge wait)",
                 first_decision_edge, SYNC_EDGES, first_decision_edge - SYNC_EDGES - 1);
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("wait: first decision on edge %0d, expected %0d", first_decision_edge, FIRST_DECISION));

        // Sweep the whole trim range and beyond
        failures_before = failures;
        for (int i = 0; i < 640; i++) begin
            offset = step() * (-31.95 + 0.1 * i);
            calibrate(offset, "sweep");
        end
        for (int i = 0; i < 4; i++) begin
            offset = step() * (32.3 + 4.0 * i);
            calibrate(offset, "saturate high");
            calibrate(-offset, "saturate low");
        end
        $display("sweep: 648 offsets from %0.2f to %0.2f mV, %0d failures",
                 -44.3 * step(), 44.3 * step(), failures - failures_before);

        // Calibrate 0.9 and 0.1 step above every seventh trial threshold
        failures_before = failures;
        for (int code = 1; code < 64; code += 7) begin
            calibrate(step() * (32.0 - code + 0.9), $sformatf("edge+0.9 code %0d", code));
            calibrate(step() * (32.0 - code + 0.1), $sformatf("edge+0.1 code %0d", code));
        end
        $display("code edges: offsets 0.9 and 0.1 step above thresholds, %0d failures", failures - failures_before);

        // Split the threshold between codes 40 and 41
        failures_before = failures;
        calibrate(step() * (-9.0 + 0.05), "threshold 40/41 above");
        check(trim === 6'd40, $sformatf("threshold 40/41 above: trim %0d, expected 40", trim));
        calibrate(step() * (-9.0 - 0.05), "threshold 40/41 below");
        check(trim === 6'd41, $sformatf("threshold 40/41 below: trim %0d, expected 41", trim));
        $display("threshold 40/41: %0d failures", failures - failures_before);

        // Reset in the synchroniser, in the wait, at each search edge and after calibration
        failures_before = failures;
        for (int stop = 1; stop <= SYNC_EDGES; stop++)
            reset_at_edge(stop, step() * (5.2 - stop), "reset in synchroniser");

        offset = step() * 7.4;
        model.offset_mv = offset;
        apply_reset("reset in wait");
        run_edges(offset, 30, "reset in wait, first pass");
        apply_reset("reset in wait");
        first_decision_edge = -1;
        run_edges(offset, RUN_EDGES, "reset in wait, second pass");
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("reset in wait: first decision on edge %0d", first_decision_edge));
        check_final(offset, "reset in wait");

        for (int stop = SYNC_EDGES + WAIT_EDGES; stop <= DONE_EDGE; stop++)
            reset_at_edge(stop, step() * (-13.3 + stop - FIRST_DECISION), "reset in search");

        calibrate(step() * 20.2, "reset after calibration, first");
        model.offset_mv = step() * -17.6;
        apply_reset("reset after calibration");
        run_edges(step() * -17.6, RUN_EDGES, "reset after calibration, second");
        check_final(step() * -17.6, "reset after calibration");
        $display("reset: in the synchroniser, in the wait, at each search edge and after calibration, %0d failures",
                 failures - failures_before);

        // Hold the trim and ignore the comparator once done
        failures_before = failures;
        calibrate(step() * 3.65, "hold");
        held_trim = trim;
        evaluations_before = model.evaluations;
        repeat (100) begin
            @(posedge clk);
            #1;
            check(trim === held_trim && cal_done === 1'b1 && cmp_en === 1'b0 && half === 1'b0,
                  $sformatf("hold: trim %b cal_done %b cmp_en %b half %b after calibration", trim, cal_done, cmp_en, half));
        end
        check(model.evaluations == evaluations_before, "hold: comparator evaluated after calibration");
        $display("hold: 100 clocks after calibration with a random idle comparator, %0d failures",
                 failures - failures_before);

        // Decode every gain with the clock stopped
        failures_before = failures;
        @(negedge clk);
        #1;
        clk_run = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            for (int code = 0; code < 8; code++) begin
                gain = 3'(code);
                #7;
                check(sel === thermometer(3'(code)),
                      $sformatf("clock stopped: gain %0d sel %b, expected %b", code, sel, thermometer(3'(code))));
                check(trim === held_trim && cal_done === 1'b1,
                      $sformatf("clock stopped: trim %b cal_done %b", trim, cal_done));
            end
            #2000;
        end

        // Reset with the clock stopped still clears sel
        rst_n = 1'b0;
        #1;
        check_reset_state("reset with clock stopped");
        #20;
        rst_n = 1'b1;
        #20;
        check(cal_done === 1'b0 && sel === 8'b0 && cmp_en === 1'b0,
              $sformatf("release with clock stopped: cal_done %b sel %b cmp_en %b", cal_done, sel, cmp_en));
        #9;
        clk_run = 1'b1;
        run_edges(step() * 3.65, RUN_EDGES, "restart after stopped clock");
        check_final(step() * 3.65, "restart after stopped clock");
        $display("gain decode: 8 codes with the clock stopped, %0d failures", failures - failures_before);

        // Count trial changes away from a rising edge
        check(model.hold_errors == 0, $sformatf("comparator model: %0d trial changes away from a rising edge", model.hold_errors));

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
