// Self-checking testbench for the calibration search
`timescale 1ns / 1ps

module calibration_tb;

    parameter int W = 144;
    parameter int S = 32;
    parameter int N = 4;

    localparam realtime PERIOD = 1.0e9 / 32768.0;
    localparam int TRIAL_CLOCKS = N + S;
    localparam int DONE_EDGE = W + 6 * N + 5 * S + 2;
    localparam int HOLD_EDGES = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       ab = 1'b0;
    logic [5:0] code;
    logic       step;
    logic       cal_en;
    logic       done;
    logic       ab_en;

    // The gate netlist is built with the default W, S and N.
`ifdef GATE_LEVEL
    calibration dut (
`else
    calibration #(.W(W), .S(S), .N(N)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .ab(ab),
        .code(code),
        .step(step),
        .cal_en(cal_en),
        .done(done),
        .ab_en(ab_en)
    );

    // clock, which stops low while clock_running is cleared
    logic clock_running = 1'b1;
    int   clock_edges = 0;

    always #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;
    always @(posedge clk) clock_edges = clock_edges + 1;

    // replica and comparator model
    // A replica whose code is above the target passes half its step half a
    // clock before the Nth edge, any other passes half a clock after it. Both
    // hold cmp for one clock, so sampling one edge early or late reads the
    // wrong answer in every trial.
    int          target = 0;
    int unsigned trial_id = 0;

    task automatic replica(input int unsigned id, input bit passed);
        #((passed ? N - 0.5 : N + 0.5) * PERIOD);
        if (id == trial_id) cmp = 1'b1;
        #(PERIOD);
        if (id == trial_id) cmp = 1'b0;
    endtask

    always @(posedge step) begin
        trial_id = trial_id + 1;
        cmp = 1'b0;
        fork
            replica(trial_id, code > target);
        join_none
    end

    always @(negedge rst_n) begin
        trial_id = trial_id + 1;
        cmp = 1'b0;
    end

    // bookkeeping
    int errors = 0;
    int reset_unknowns = 0;
    int passed_cases = 0;
    int failed_cases = 0;
    int searched_targets = 0;
    int observed_done_edge = -1;

    task automatic fail(input string message);
        errors = errors + 1;
        if (errors <= 20) $display("FAIL at %0t ns: %s", $realtime, message);
    endtask

    task automatic check_known(input string where);
        // Icarus 13 reports $isunknown of a concatenation as 1 even when every
        // bit is known, so reduce with XOR instead.
        if ((^{code, step, cal_en, done, ab_en}) === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            fail($sformatf("unknown output %s: code=%b step=%b cal_en=%b done=%b ab_en=%b",
                           where, code, step, cal_en, done, ab_en));
        end
    endtask

    task automatic check_reset_state(input string where);
        check_known(where);
        if (code !== 6'b100000 || step !== 1'b0 || cal_en !== 1'b1 || done !== 1'b0 || ab_en !== 1'b0)
            fail($sformatf("not in reset state %s: code=%b step=%b cal_en=%b done=%b ab_en=%b ab=%b",
                           where, code, step, cal_en, done, ab_en, ab));
    endtask

    // The search must run in class A, so ab_en may never leave 0 before done,
    // not even for a moment between the checks. The watch starts once the
    // first reset has settled the outputs.
    bit ab_en_watched = 1'b0;

    always @(ab_en)
        if (ab_en_watched && ab_en !== 1'b0 && done !== 1'b1)
            fail($sformatf("ab_en went to %b with done %b", ab_en, done));

    // expected outputs
    function automatic logic [5:0] trial_code(input int target_code, input int bit_index);
        trial_code = ((target_code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    function automatic logic [5:0] expected_code(input int target_code, input int edge_number);
        int decided = 0;
        for (int trial = 0; trial < 6; trial++)
            if (edge_number >= W + trial * TRIAL_CLOCKS + N + 2) decided = trial + 1;
        if (decided == 6) expected_code = 6'(target_code);
        else expected_code = trial_code(target_code, 5 - decided);
    endfunction

    function automatic logic expected_step(input int edge_number);
        expected_step = 1'b0;
        for (int trial = 0; trial < 6; trial++)
            if (edge_number >= W + trial * TRIAL_CLOCKS && edge_number < W + trial * TRIAL_CLOCKS + N)
                expected_step = 1'b1;
    endfunction

    // Once done is high ab_en must follow ab with the clock stopped low. The
    // task returns a quarter clock after the first edge of the restarted clock,
    // where the search makes its checks.
    task automatic follow_without_clock(input int target_code);
        int edges_before;

        clock_running = 1'b0;
        #(PERIOD);
        edges_before = clock_edges;

        for (int toggle = 0; toggle < 6; toggle++) begin
            ab = ~ab;
            #10;
            if (ab_en !== ab)
                fail($sformatf("target %0d, clock stopped: ab_en %b 10 ns after ab went to %b",
                               target_code, ab_en, ab));
            #(2.5 * PERIOD);
            check_known("with the clock stopped");
            if (ab_en !== ab || code !== 6'(target_code) || done !== 1'b1 || cal_en !== 1'b0 || step !== 1'b0)
                fail($sformatf("target %0d, clock stopped: ab=%b ab_en=%b code=%0d done=%b cal_en=%b step=%b",
                               target_code, ab, ab_en, code, done, cal_en, step));
        end

        if (clock_edges != edges_before)
            fail($sformatf("clock gave %0d edges while stopped", clock_edges - edges_before));

        // The reset that follows must find ab high.
        ab = 1'b1;
        #10;
        if (ab_en !== 1'b1) fail($sformatf("target %0d, clock stopped: ab_en %b with ab high", target_code, ab_en));

        clock_running = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    // Release rst_n half a clock before an edge and compare every output a
    // quarter clock after every edge. With abort_edge > 0 the reset is asserted
    // again part way through the clock after that edge, away from any edge.
    // With ab_every > 0, ab toggles in the same time step as every ab_every-th
    // edge, and with class_ab set the held code is also checked with the clock
    // stopped.
    task automatic search(input int target_code, input int abort_edge, input int ab_every, input bit class_ab);
        int done_edge = 0;
        logic [5:0] want_code;
        logic want_step;
        logic want_done;

        target = target_code;
        @(negedge clk);
        rst_n = 1'b1;

        for (int edge_number = 1; edge_number <= DONE_EDGE + HOLD_EDGES; edge_number++) begin
            @(posedge clk);
            if (ab_every > 0 && edge_number % ab_every == 0) ab = ~ab;
            #(PERIOD / 4);
            check_known($sformatf("at edge %0d", edge_number));

            want_code = expected_code(target_code, edge_number);
            want_step = expected_step(edge_number);
            want_done = edge_number >= DONE_EDGE;
            if (code !== want_code)
                fail($sformatf("target %0d edge %0d: code %b, expected %b",
                               target_code, edge_number, code, want_code));
            if (step !== want_step)
                fail($sformatf("target %0d edge %0d: step %b, expected %b",
                               target_code, edge_number, step, want_step));
            if (done !== want_done)
                fail($sformatf("target %0d edge %0d: done %b, expected %b",
                               target_code, edge_number, done, want_done));
            if (cal_en !== !done)
                fail($sformatf("target %0d edge %0d: cal_en %b with done %b",
                               target_code, edge_number, cal_en, done));
            if (ab_en !== (want_done & ab))
                fail($sformatf("target %0d edge %0d: ab_en %b with ab %b, expected done %b",
                               target_code, edge_number, ab_en, ab, want_done));
            if (done === 1'b1 && done_edge == 0) done_edge = edge_number;

            if (edge_number == abort_edge) begin
                #(PERIOD / 3);
                rst_n = 1'b0;
                #10;
                check_reset_state($sformatf("after reset at edge %0d", abort_edge));
                return;
            end
        end

        if (done_edge != DONE_EDGE)
            fail($sformatf("target %0d: done at edge %0d, expected %0d", target_code, done_edge, DONE_EDGE));

        // The done edge printed at the end is the one that every complete
        // search saw, or 0 once two searches disagree.
        if (observed_done_edge < 0) observed_done_edge = done_edge;
        else if (observed_done_edge != done_edge) observed_done_edge = 0;

        if (code !== 6'(target_code))
            fail($sformatf("target %0d: final code %0d", target_code, code));

        if (class_ab) follow_without_clock(target_code);

        #(PERIOD / 3);
        rst_n = 1'b0;
        #10;
        check_reset_state("after reset following done");
    endtask

    task automatic close_case(input int errors_before, input string name);
        if (errors == errors_before) passed_cases = passed_cases + 1;
        else begin
            failed_cases = failed_cases + 1;
            $display("case failed: %s", name);
        end
    endtask

    // interrupted searches: wait, step, decision edge, settle, last trial
    int abort_edges[5];

    // class AB requested before the search and held, or toggled every 1, 3 or 7 edges
    int ab_targets[4];
    int ab_periods[4];
    int ab_cases = 0;

    initial begin
        int errors_before;

        rst_n = 1'b0;
        ab = 1'b1;
        abort_edges = '{W / 2, W + 2, W + N + 2, W + TRIAL_CLOCKS + N + S / 2, DONE_EDGE - 1};
        ab_targets = '{45, 0, 63, 22};
        ab_periods = '{0, 1, 3, 7};

        #10;
        check_reset_state("before the first clock");
        ab_en_watched = 1'b1;
        repeat (3) @(posedge clk);
        #10;
        check_reset_state("with the clock running in reset");
        ab = 1'b0;

        // every target
        for (int target_code = 0; target_code < 64; target_code++) begin
            errors_before = errors;
            search(target_code, 0, 0, 1'b0);
            searched_targets = searched_targets + 1;
            close_case(errors_before, $sformatf("target %0d", target_code));
            repeat (2) @(posedge clk);
        end

        // reset during the search
        // Every other one is made with ab high, which ab_en must not pass on.
        foreach (abort_edges[index]) begin
            errors_before = errors;
            ab = index % 2;
            search(63 - 9 * index, abort_edges[index], 0, 1'b0);
            repeat (3) @(posedge clk);
            #10;
            check_reset_state("held in reset");
            search(7 + 11 * index, 0, 0, 1'b0);
            close_case(errors_before, $sformatf("reset at edge %0d", abort_edges[index]));
            repeat (2) @(posedge clk);
        end

        // class AB requested during the search
        foreach (ab_targets[index]) begin
            errors_before = errors;
            ab = ab_periods[index] == 0;
            search(ab_targets[index], 0, ab_periods[index], 1'b1);
            ab_cases = ab_cases + 1;
            close_case(errors_before, ab_periods[index] == 0
                       ? $sformatf("target %0d with ab held high", ab_targets[index])
                       : $sformatf("target %0d with ab toggled every %0d edges", ab_targets[index], ab_periods[index]));
            repeat (2) @(posedge clk);
        end
        ab = 1'b0;

        $display("done_edge = %0d", observed_done_edge);
        $display("cases = %0d", searched_targets);
        $display("ab_cases = %0d", ab_cases);
        $display("failures = %0d", errors);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed_cases, failed_cases);
        $finish;
    end

endmodule
