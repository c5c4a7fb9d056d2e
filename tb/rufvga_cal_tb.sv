// rufvga calibration logic testbench
`timescale 1ns/1ps

module rufvga_cal_tb;

    localparam int SYNC_EDGES     = 2;
    localparam int WAIT_EDGES     = 64;
    localparam int FIRST_DECISION = SYNC_EDGES + WAIT_EDGES + 1;
    localparam int DONE_EDGE      = SYNC_EDGES + WAIT_EDGES + 6;
    localparam int RUN_EDGES      = DONE_EDGE + 8;

    // Through mode, with the waits of the logic between the searches
    localparam int SWITCH_EDGES      = 4;
    localparam int BOOST_EDGES       = 4;
    localparam int EQO_FIRST         = DONE_EDGE + SWITCH_EDGES + 1;
    localparam int EQO_LAST          = EQO_FIRST + 5;
    localparam int EQL_FIRST         = EQO_LAST + BOOST_EDGES + 1;
    localparam int THROUGH_DONE_EDGE = EQL_FIRST + 5;
    localparam int THROUGH_RUN_EDGES = THROUGH_DONE_EDGE + 8;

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
    logic       through = 1'b0;
    logic [1:0] boost = 2'd0;
    logic       eq_cal;
    logic [2:0] bsel;
    logic [5:0] eqo_trim;
    logic       eqo_half;
    logic [5:0] eql_trim;
    logic       eql_half;

    int checks = 0;
    int failures = 0;
    int first_decision_edge = -1;
    int switch_edge = -1;
    int eqo_first_edge = -1;
    int boost_edge = -1;
    int eql_first_edge = -1;
    int done_edge = -1;

    rufvga_cal dut (
        .clk(clk), .rst_n(rst_n), .gain(gain), .cmp(cmp),
        .sel(sel), .trim(trim), .half(half), .cmp_en(cmp_en), .cal_done(cal_done),
        .through(through), .boost(boost), .eq_cal(eq_cal), .bsel(bsel),
        .eqo_trim(eqo_trim), .eqo_half(eqo_half), .eql_trim(eql_trim), .eql_half(eql_half)
    );

    comparator_model model (
        .clk(clk), .rst_n(rst_n), .cmp_en(cmp_en), .trim(trim), .half(half),
        .sel(sel), .bsel(bsel), .eq_cal(eq_cal), .eqo_trim(eqo_trim), .eqo_half(eqo_half),
        .eql_trim(eql_trim), .eql_half(eql_half), .cmp(cmp)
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

    function automatic logic [2:0] boost_thermometer(input logic [1:0] code);
        return (code == 2'd3) ? 3'b111 : (code == 2'd2) ? 3'b011 : (code == 2'd1) ? 3'b001 : 3'b000;
    endfunction

    function automatic int decisions_by(input int edge_number, input int first);
        if (edge_number < first)
            return 0;
        return (edge_number - first >= 5) ? 6 : edge_number - first + 1;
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

    // Compute an equaliser word after a number of decisions, with the words searched before it
    // The sums are those of the comparator model, so a decision near a threshold goes the same way.
    function automatic logic [5:0] eq_reference(input bit lowpass, input int decisions, input logic [5:0] amp_code,
                                                input logic [5:0] eqo_code);
        logic [5:0] code;
        real value;
        int b;
        code = 6'b100000;
        for (int i = 0; i < decisions && i < 6; i++) begin
            b = 5 - i;
            if (lowpass)
                value = model.total_mv(amp_code, 1'b0, 1'b1, eqo_code, 1'b0, 1'b1, code, 1'b1);
            else
                value = model.total_mv(amp_code, 1'b0, 1'b1, code, 1'b1, 1'b0, 6'b100000, 1'b1);
            if (value > 0.0)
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
        check(eq_cal === 1'b0 && bsel === 3'b000,
              $sformatf("%s: eq_cal %b bsel %b in reset, expected 0 and 000", label, eq_cal, bsel));
        check(eqo_trim === 6'b100000 && eqo_half === 1'b1 && eql_trim === 6'b100000 && eql_half === 1'b1,
              $sformatf("%s: eqo %b/%b eql %b/%b in reset, expected 100000/1", label, eqo_trim, eqo_half,
                        eql_trim, eql_half));
        check(trim === 6'b100000, $sformatf("%s: trim %b in reset, expected 100000", label, trim));
        check(half === 1'b1, $sformatf("%s: half %b in reset, expected 1", label, half));
        check(cmp_en === 1'b0, $sformatf("%s: cmp_en %b in reset, expected 0", label, cmp_en));
        check(cal_done === 1'b0, $sformatf("%s: cal_done %b in reset, expected 0", label, cal_done));
        check(sel === 8'b0, $sformatf("%s: sel %b in reset, expected 0", label, sel));
    endtask

    // Assert reset now and release it mid clk-low
    task automatic apply_reset(input string label);
        gain = 3'd7;
        boost = 2'd3;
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
        logic [5:0] expected_eqo;
        logic [5:0] expected_eql;
        logic expected_done;
        logic expected_enable;
        logic amp_full;
        logic boost_full;
        logic [7:0] expected_sel;
        logic [2:0] expected_bsel;
        for (int n = 1; n <= last_edge; n++) begin
            @(posedge clk);
            #1;
            decisions = (n < FIRST_DECISION) ? 0 : ((n - FIRST_DECISION >= 5) ? 6 : n - FIRST_DECISION + 1);
            expected_trim = sar_reference(offset, decisions);
            expected_done = (n >= (through ? THROUGH_DONE_EDGE : DONE_EDGE));
            expected_enable = (n > SYNC_EDGES) && !expected_done;
            if (first_decision_edge < 0 && trim !== 6'b100000)
                first_decision_edge = n;
            if (switch_edge < 0 && sel === 8'hFF && !cal_done)
                switch_edge = n;
            if (eqo_first_edge < 0 && eqo_trim !== 6'b100000)
                eqo_first_edge = n;
            if (boost_edge < 0 && bsel === 3'b111 && !cal_done)
                boost_edge = n;
            if (eql_first_edge < 0 && eql_trim !== 6'b100000)
                eql_first_edge = n;
            if (done_edge < 0 && cal_done === 1'b1)
                done_edge = n;

            // Check the equaliser's words, eq_cal, the forced select and the boost
            expected_eqo = 6'b100000;
            expected_eql = 6'b100000;
            if (through) begin
                expected_eqo = eq_reference(1'b0, decisions_by(n, EQO_FIRST), sar_reference(offset, 6), 6'b100000);
                expected_eql = eq_reference(1'b1, decisions_by(n, EQL_FIRST), sar_reference(offset, 6), expected_eqo);
            end
            amp_full = through && n >= DONE_EDGE;
            boost_full = through && n >= EQO_LAST;
            expected_sel = expected_done ? thermometer(gain) : {8{amp_full}};
            expected_bsel = expected_done ? boost_thermometer(boost) : {3{boost_full}};
            check(eqo_trim === expected_eqo && eqo_half === !(through && n >= EQO_LAST),
                  $sformatf("%s edge %0d: eqo %b/%b, expected %b/%b", label, n, eqo_trim, eqo_half, expected_eqo,
                            !(through && n >= EQO_LAST)));
            check(eql_trim === expected_eql && eql_half === !(through && n >= THROUGH_DONE_EDGE),
                  $sformatf("%s edge %0d: eql %b/%b, expected %b/%b", label, n, eql_trim, eql_half, expected_eql,
                            !(through && n >= THROUGH_DONE_EDGE)));
            check(eq_cal === (through && expected_enable),
                  $sformatf("%s edge %0d: eq_cal %b, expected %b", label, n, eq_cal, through && expected_enable));
            check(bsel === expected_bsel,
                  $sformatf("%s edge %0d: bsel %b for boost %0d, expected %b", label, n, bsel, boost, expected_bsel));
            if (through)
                check(sel === expected_sel,
                      $sformatf("%s edge %0d: sel %b, expected %b", label, n, sel, expected_sel));
            check(trim === expected_trim,
                  $sformatf("%s edge %0d: trim %b, expected %b", label, n, trim, expected_trim));
            check(half === (n < DONE_EDGE),
                  $sformatf("%s edge %0d: half %b, expected %b", label, n, half, n < DONE_EDGE));
            check(cmp_en === expected_enable,
                  $sformatf("%s edge %0d: cmp_en %b, expected %b", label, n, cmp_en, expected_enable));
            check(cal_done === expected_done,
                  $sformatf("%s edge %0d: cal_done %b, expected %b", label, n, cal_done, expected_done));
            if (!through)
                check(sel === (expected_done ? thermometer(gain) : 8'b0),
                      $sformatf("%s edge %0d: sel %b for gain %0d, cal_done %b", label, n, sel, gain, cal_done));

            // Move the gain and boost pins between edges
            #3;
            gain = 3'(n);
            boost = 2'(n / 3);
            #1;
            expected_sel = expected_done ? thermometer(gain) : {8{amp_full}};
            expected_bsel = expected_done ? boost_thermometer(boost) : {3{boost_full}};
            check(sel === expected_sel,
                  $sformatf("%s edge %0d: sel %b after gain change to %0d", label, n, sel, gain));
            check(bsel === expected_bsel,
                  $sformatf("%s edge %0d: bsel %b after boost change to %0d", label, n, bsel, boost));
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

    // Check the equaliser's words against the offsets left at their nodes
    // The LP node's target includes what the output word leaves, because that word's half step,
    // weighed at the output, is larger than the LP node's own step.
    task automatic check_equaliser(input string label);
        real left_mv;
        real value;
        int target;
        target = nearest_code(model.eqo_offset_mv);
        check(int'(eqo_trim) >= target - 1 && int'(eqo_trim) <= target + 1,
              $sformatf("%s: eqo offset %0.4f mV word %0d, target %0d", label, model.eqo_offset_mv, eqo_trim, target));
        left_mv = model.total_mv(trim, 1'b0, 1'b1, eqo_trim, 1'b0, 1'b0, 6'b100000, 1'b1);
        target = nearest_code(model.eql_offset_mv + left_mv / model.eql_weight);
        check(int'(eql_trim) >= target - 1 && int'(eql_trim) <= target + 1,
              $sformatf("%s: eql offset %0.4f mV with %0.4f mV left, word %0d, target %0d", label,
                        model.eql_offset_mv, left_mv, eql_trim, target));
        value = model.total_mv(trim, half, 1'b1, eqo_trim, eqo_half, 1'b1, eql_trim, eql_half);
        if (target > 0 && target < 63)
            check(value <= model.eql_weight * step() / 2.0 + 1e-9 && value >= -model.eql_weight * step() / 2.0 - 1e-9,
                  $sformatf("%s: residual %0.4f mV at boost 3 beyond half an LP step", label, value));
    endtask

    // Check every word once calibration is done
    task automatic check_words(input real offset, input string label);
        check_final(offset, label);
        if (through)
            check_equaliser(label);
        else
            check(eqo_trim === 6'b100000 && eqo_half === 1'b1 && eql_trim === 6'b100000 && eql_half === 1'b1,
                  $sformatf("%s: eqo %b/%b eql %b/%b moved with through low", label, eqo_trim, eqo_half,
                            eql_trim, eql_half));
    endtask

    function automatic int run_length();
        return through ? THROUGH_RUN_EDGES : RUN_EDGES;
    endfunction

    task automatic clear_phase_edges();
        first_decision_edge = -1;
        switch_edge = -1;
        eqo_first_edge = -1;
        boost_edge = -1;
        eql_first_edge = -1;
        done_edge = -1;
    endtask

    task automatic calibrate(input real offset, input string label);
        model.offset_mv = offset;
        apply_reset(label);
        run_edges(offset, run_length(), label);
        check_words(offset, label);
    endtask

    task automatic calibrate_through(input real offset, input real eqo_offset, input real eql_offset,
                                     input string label);
        model.eqo_offset_mv = eqo_offset;
        model.eql_offset_mv = eql_offset;
        calibrate(offset, label);
    endtask

    // Reset after some edges of one calibration, then calibrate another offset from the start
    task automatic reset_at_edge(input int stop, input real offset, input string label);
        model.offset_mv = -offset;
        apply_reset(label);
        run_edges(-offset, stop, $sformatf("%s at edge %0d, first pass", label, stop));
        model.offset_mv = offset;
        apply_reset(label);
        clear_phase_edges();
        run_edges(offset, run_length(), $sformatf("%s at edge %0d, second pass", label, stop));
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("%s: first decision on edge %0d", label, first_decision_edge));
        check_words(offset, label);
    endtask

    // Hold the words, then decode every gain and boost with the clock stopped
    task automatic hold_and_decode(input string mode);
        logic [5:0] held_trim;
        logic [5:0] held_eqo;
        logic [5:0] held_eql;
        int evaluations_before;
        int failures_before;

        failures_before = failures;
        model.eqo_offset_mv = step() * -6.35;
        model.eql_offset_mv = step() * 11.15;
        calibrate(step() * 3.65, {mode, "hold"});
        held_trim = trim;
        held_eqo = eqo_trim;
        held_eql = eql_trim;
        evaluations_before = model.evaluations;
        repeat (100) begin
            @(posedge clk);
            #1;
            check(trim === held_trim && cal_done === 1'b1 && cmp_en === 1'b0 && half === 1'b0,
                  $sformatf("%shold: trim %b cal_done %b cmp_en %b half %b after calibration", mode, trim, cal_done,
                            cmp_en, half));
            check(eqo_trim === held_eqo && eql_trim === held_eql && eqo_half === !through && eql_half === !through
                  && eq_cal === 1'b0,
                  $sformatf("%shold: eqo %b/%b eql %b/%b eq_cal %b after calibration", mode, eqo_trim, eqo_half,
                            eql_trim, eql_half, eq_cal));
        end
        check(model.evaluations == evaluations_before, {mode, "hold: comparator evaluated after calibration"});
        $display("%shold: 100 clocks after calibration with a random idle comparator, %0d failures", mode,
                 failures - failures_before);

        // Decode every gain and boost with the clock stopped
        failures_before = failures;
        @(negedge clk);
        #1;
        clk_run = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            for (int code = 0; code < 8; code++) begin
                gain = 3'(code);
                boost = 2'(code);
                #7;
                check(sel === thermometer(3'(code)),
                      $sformatf("%sclock stopped: gain %0d sel %b, expected %b", mode, code, sel,
                                thermometer(3'(code))));
                check(bsel === boost_thermometer(2'(code)),
                      $sformatf("%sclock stopped: boost %0d bsel %b, expected %b", mode, code % 4, bsel,
                                boost_thermometer(2'(code))));
                check(trim === held_trim && eqo_trim === held_eqo && eql_trim === held_eql && cal_done === 1'b1,
                      $sformatf("%sclock stopped: trim %b eqo %b eql %b cal_done %b", mode, trim, eqo_trim, eql_trim,
                                cal_done));
            end
            #2000;
        end

        // Reset with the clock stopped still clears sel and bsel
        rst_n = 1'b0;
        #1;
        check_reset_state({mode, "reset with clock stopped"});
        #20;
        rst_n = 1'b1;
        #20;
        check(cal_done === 1'b0 && sel === 8'b0 && bsel === 3'b000 && cmp_en === 1'b0 && eq_cal === 1'b0,
              $sformatf("%srelease with clock stopped: cal_done %b sel %b bsel %b cmp_en %b eq_cal %b", mode,
                        cal_done, sel, bsel, cmp_en, eq_cal));
        #9;
        clk_run = 1'b1;
        run_edges(step() * 3.65, run_length(), {mode, "restart after stopped clock"});
        check_words(step() * 3.65, {mode, "restart after stopped clock"});
        $display("%sgain and boost decode: 8 gain and 4 boost codes with the clock stopped, %0d failures", mode,
                 failures - failures_before);
    endtask

    real offset;
    real eqo_offset;
    real eql_offset;
    int  failures_before;
    int  saturated;
    int  seed = 7;

    initial begin
        $display("rufvga_cal_tb: step %0.3f mV, clk 50 MHz", model.step_mv);
        #3;

        // Measure the wait
        clear_phase_edges();
        calibrate(0.3, "wait");
        $display("wait: first decision read on rising edge %0d after reset release (%0d-edge synchroniser, %0d-edge wait)",
                 first_decision_edge, SYNC_EDGES, first_decision_edge - SYNC_EDGES - 1);
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("wait: first decision on edge %0d, expected %0d", first_decision_edge, FIRST_DECISION));
        check(done_edge == DONE_EDGE, $sformatf("wait: cal_done on edge %0d, expected %0d", done_edge, DONE_EDGE));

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
        clear_phase_edges();
        run_edges(offset, RUN_EDGES, "reset in wait, second pass");
        check(first_decision_edge == FIRST_DECISION,
              $sformatf("reset in wait: first decision on edge %0d", first_decision_edge));
        check_words(offset, "reset in wait");

        for (int stop = SYNC_EDGES + WAIT_EDGES; stop <= DONE_EDGE; stop++)
            reset_at_edge(stop, step() * (-13.3 + stop - FIRST_DECISION), "reset in search");

        calibrate(step() * 20.2, "reset after calibration, first");
        model.offset_mv = step() * -17.6;
        apply_reset("reset after calibration");
        run_edges(step() * -17.6, RUN_EDGES, "reset after calibration, second");
        check_words(step() * -17.6, "reset after calibration");
        $display("reset: in the synchroniser, in the wait, at each search edge and after calibration, %0d failures",
                 failures - failures_before);

        hold_and_decode("");

        // Measure the phases of the through mode
        through = 1'b1;
        clear_phase_edges();
        calibrate_through(step() * 2.3, step() * -4.15, step() * 9.45, "through");
        $display("through: amplifier decisions on edges %0d to %0d, select switched on edge %0d",
                 first_decision_edge, first_decision_edge + 5, switch_edge);
        $display("through: output word decisions from edge %0d (%0d-clock wait), boost switched on edge %0d",
                 eqo_first_edge, eqo_first_edge - switch_edge - 1, boost_edge);
        $display("through: LP word decisions from edge %0d (%0d-clock wait), cal_done on edge %0d",
                 eql_first_edge, eql_first_edge - boost_edge - 1, done_edge);
        check(first_decision_edge == FIRST_DECISION && switch_edge == DONE_EDGE,
              $sformatf("through: first decision on edge %0d, select on edge %0d, expected %0d and %0d",
                        first_decision_edge, switch_edge, FIRST_DECISION, DONE_EDGE));
        check(eqo_first_edge == EQO_FIRST && boost_edge == EQO_LAST,
              $sformatf("through: first output word decision on edge %0d, boost on edge %0d, expected %0d and %0d",
                        eqo_first_edge, boost_edge, EQO_FIRST, EQO_LAST));
        check(eql_first_edge == EQL_FIRST && done_edge == THROUGH_DONE_EDGE,
              $sformatf("through: first LP word decision on edge %0d, cal_done on edge %0d, expected %0d and %0d",
                        eql_first_edge, done_edge, EQL_FIRST, THROUGH_DONE_EDGE));

        // Sweep the three offsets together
        failures_before = failures;
        for (int i = 0; i < 400; i++) begin
            offset = step() * ($itor($random(seed) % 3100) / 100.0);
            eqo_offset = step() * ($itor($random(seed) % 3000) / 100.0);
            eql_offset = step() * ($itor($random(seed) % 2900) / 100.0);
            calibrate_through(offset, eqo_offset, eql_offset, "through sweep");
        end
        $display("through sweep: 400 offset sets within the three trim ranges, %0d failures", failures - failures_before);

        // Saturate each equaliser word on its own
        failures_before = failures;
        saturated = 0;
        for (int sign = -1; sign <= 1; sign += 2) begin
            calibrate_through(step() * 1.3, sign * step() * 40.2, step() * 2.1, "through eqo saturated");
            saturated += (eqo_trim === (sign > 0 ? 6'd0 : 6'd63));
            calibrate_through(step() * -1.3, step() * 0.4, sign * step() * 40.2, "through eql saturated");
            saturated += (eql_trim === (sign > 0 ? 6'd0 : 6'd63));
        end
        check(saturated == 4, $sformatf("through saturated: %0d of 4 words at the end of their range", saturated));
        $display("through saturated: each equaliser word at both ends, %0d failures", failures - failures_before);

        // Reset in each phase after the amplifier's search
        failures_before = failures;
        for (int stop = DONE_EDGE; stop <= THROUGH_DONE_EDGE + 1; stop++) begin
            model.eqo_offset_mv = step() * (8.2 - 0.7 * (stop - DONE_EDGE));
            model.eql_offset_mv = step() * (-5.1 + 0.9 * (stop - DONE_EDGE));
            reset_at_edge(stop, step() * (6.6 - stop + DONE_EDGE), "through reset");
            check(eqo_first_edge == EQO_FIRST && eql_first_edge == EQL_FIRST && done_edge == THROUGH_DONE_EDGE,
                  $sformatf("through reset at edge %0d: decisions from %0d and %0d, cal_done on %0d", stop,
                            eqo_first_edge, eql_first_edge, done_edge));
        end
        $display("through reset: at each edge from %0d to %0d, %0d failures", DONE_EDGE, THROUGH_DONE_EDGE + 1,
                 failures - failures_before);

        hold_and_decode("through ");
        through = 1'b0;

        // Count trial changes away from a rising edge
        check(model.hold_errors == 0, $sformatf("comparator model: %0d trial changes away from a rising edge", model.hold_errors));

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
