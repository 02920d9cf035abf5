`timescale 1ns / 1ps

// Self-checking bench of cal_ctrl: one controller and its macro against a reference search
module search_harness #(
    parameter int SETTLE_CYCLES = 12,
    parameter int WAIT_CYCLES = 8,
    parameter int CYCLE_BUDGET = 0
) (
    input  logic        clk,
    output int          failures,
    output logic [16:0] covered,
    output logic        finished
);

    localparam int NO_FAILURE = -1;
    localparam int TOP_CODE = 15;
    localparam int BACK_OFF = 2;
    localparam real PERIOD_NS = 1000.0;

    logic rst_n;
    logic [3:0] code, a;
    logic cen, we, canary, locked, cal_error, cal;
    logic [15:0] din, dout;
    int limit_code, reads_to_fail;
    logic [15:0] weak_bits;

    // Icarus 13 can misjudge $isunknown of a concatenation once a string has been formatted,
    // so the outputs are gathered in one vector and tested with a reduction.
    logic [29:0] outputs;
    assign outputs = {code, cen, we, canary, a, din, locked, cal_error, cal};

    cal_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) controller (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .cen(cen),
        .we(we),
        .canary(canary),
        .a(a),
        .din(din),
        .dout(dout),
        .locked(locked),
        .cal_error(cal_error),
        .cal(cal)
    );

    canary_macro macro (
        .clk(clk),
        .code(code),
        .cen(cen),
        .we(we),
        .canary(canary),
        .a(a),
        .din(din),
        .cal(cal),
        .dout(dout),
        .limit_code(limit_code),
        .reads_to_fail(reads_to_fail),
        .weak_bits(weak_bits)
    );

    // reference search
    function automatic int expected_code(input int first_failure);
        if (first_failure == NO_FAILURE)
            return 0;
        if (first_failure + BACK_OFF > TOP_CODE)
            return TOP_CODE;
        return first_failure + BACK_OFF;
    endfunction

    function automatic bit expected_error(input int first_failure);
        return first_failure != NO_FAILURE && first_failure + BACK_OFF > TOP_CODE;
    endfunction

    function automatic int expected_reads(input int first_failure);
        return first_failure == NO_FAILURE ? TOP_CODE + 1 : TOP_CODE + 1 - first_failure;
    endfunction

    // Settle, then a write and its hold cycle. Each code read costs a step, the wait, the read
    // request and the compare, and the lock is registered at the last compare's edge.
    function automatic int expected_lock_cycles(input int first_failure);
        return SETTLE_CYCLES + 2 + expected_reads(first_failure) * (WAIT_CYCLES + 3);
    endfunction

    function automatic int read_request_cycle(input int read_code);
        return SETTLE_CYCLES + (TOP_CODE + 1 - read_code) * (WAIT_CYCLES + 3);
    endfunction

    // failure report, the first few printed
    localparam int PRINTED_FAILURES = 40;
    string label;

    task fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL wait %0d, %s: %s", WAIT_CYCLES, label, message);
    endtask

    // reset, released in the middle of the low phase
    task reset_controller();
        @(negedge clk);
        #(PERIOD_NS / 8) rst_n = 1'b0;
        #1;
        check_reset_values();
        repeat (2) begin
            @(negedge clk);
            check_reset_values();
        end
        #(PERIOD_NS / 4) rst_n = 1'b1;
    endtask

    task check_reset_values();
        if ({code, cen, we, canary, locked, cal_error, cal} !== {4'd15, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1})
            fail($sformatf("in reset code %b cen %b we %b canary %b locked %b cal_error %b cal %b",
                           code, cen, we, canary, locked, cal_error, cal));
    endtask

    // One search from the release of reset, checked at every falling edge. Cycle n is the
    // clock period that starts at the nth rising edge after the release. When stop_cycle is
    // positive the search is left before that cycle's falling edge, so that reset can be
    // asserted in it.
    task follow_search(input int first_failure, input int stop_cycle);
        int cycle, code_cycle, writes, reads, next_read_code, lock_cycle, last_cycle;
        logic [3:0] last_code;
        logic last_locked;
        logic [3:0] lock_code;
        logic lock_error;
        bit unknown_seen;

        cycle = 0;
        code_cycle = 0;
        writes = 0;
        reads = 0;
        next_read_code = TOP_CODE;
        lock_cycle = 0;
        last_code = code;
        last_locked = locked;
        unknown_seen = 0;
        last_cycle = expected_lock_cycles(first_failure) + 2 * (WAIT_CYCLES + 3) + 8;

        while (cycle < last_cycle && (stop_cycle <= 0 || cycle + 1 < stop_cycle)) begin
            @(negedge clk);
            cycle++;

            // known outputs
            if ((^outputs) === 1'bx) begin
                if (!unknown_seen)
                    fail($sformatf("cycle %0d: unknown output", cycle));
                unknown_seen = 1;
                continue;
            end

            if (cal !== !locked)
                fail($sformatf("cycle %0d: cal %b with locked %b", cycle, cal, locked));
            if (!locked && cal_error)
                fail($sformatf("cycle %0d: cal_error before the lock", cycle));

            // code steps
            if (code != last_code) begin
                if (!last_locked && locked) begin
                    // checked with the lock below
                end else if (!locked && code == last_code - 4'd1 && last_code != 4'd0) begin
                    code_cycle = cycle;
                end else begin
                    fail($sformatf("cycle %0d: code moved from %0d to %0d", cycle, last_code, code));
                end
            end

            // requests
            if (!cen) begin
                if (locked)
                    fail($sformatf("cycle %0d: access after the lock", cycle));
                if (!canary)
                    fail($sformatf("cycle %0d: ordinary row %0d accessed", cycle, a));
                if (we) begin
                    writes++;
                    if (writes > 1)
                        fail($sformatf("cycle %0d: canary written again", cycle));
                    if (reads > 0)
                        fail($sformatf("cycle %0d: canary written after a read", cycle));
                    if (cycle < SETTLE_CYCLES)
                        fail($sformatf("cycle %0d: canary written before the generator settled", cycle));
                    if (code != 4'd15)
                        fail($sformatf("cycle %0d: canary written at code %0d", cycle, code));
                    if (din !== 16'hFFFF)
                        fail($sformatf("cycle %0d: canary written with %h", cycle, din));
                end else begin
                    reads++;
                    if (writes == 0)
                        fail($sformatf("cycle %0d: canary read before it was written", cycle));
                    if (int'(code) != next_read_code)
                        fail($sformatf("cycle %0d: read at code %0d, expected %0d", cycle, code,
                                       next_read_code));
                    if (cycle - code_cycle < WAIT_CYCLES)
                        fail($sformatf("cycle %0d: read %0d cycles after the step to code %0d",
                                       cycle, cycle - code_cycle, code));
                    next_read_code = int'(code) - 1;
                end
            end

            // lock against the reference
            if (!last_locked && locked) begin
                lock_cycle = cycle;
                lock_code = code;
                lock_error = cal_error;
                if (int'(code) != expected_code(first_failure))
                    fail($sformatf("locked at code %0d, expected %0d", code, expected_code(first_failure)));
                if (cal_error !== expected_error(first_failure))
                    fail($sformatf("cal_error %b, expected %b", cal_error, expected_error(first_failure)));
                if (cycle != expected_lock_cycles(first_failure))
                    fail($sformatf("locked after %0d cycles, expected %0d", cycle,
                                   expected_lock_cycles(first_failure)));
                if (CYCLE_BUDGET > 0 && cycle > CYCLE_BUDGET)
                    fail($sformatf("locked after %0d cycles, over the budget of %0d", cycle, CYCLE_BUDGET));
                if (reads != expected_reads(first_failure))
                    fail($sformatf("%0d canary reads, expected %0d", reads, expected_reads(first_failure)));
            end

            // held after the lock
            if (last_locked && (!locked || code != lock_code || cal_error != lock_error))
                fail($sformatf("cycle %0d: lock not held (locked %b, code %0d, cal_error %b)", cycle,
                               locked, code, cal_error));

            last_code = code;
            last_locked = locked;
        end

        if (stop_cycle <= 0 && lock_cycle == 0)
            fail($sformatf("no lock within %0d cycles", last_cycle));
    endtask

    // One case: the canary's limit, the reads it takes to flip there, its weak cells, and the
    // cycle in which reset is asserted again (0 for none).
    task run_case(input int limit, input int reads, input logic [15:0] weak_cells, input int reset_cycle);
        int first_failure;

        first_failure = limit - (reads - 1);
        if (first_failure < 0)
            first_failure = NO_FAILURE;
        covered[first_failure == NO_FAILURE ? 16 : first_failure] = 1'b1;

        label = $sformatf("limit %0d, flip on read %0d, weak cells %h", limit, reads, weak_cells);
        limit_code = limit;
        reads_to_fail = reads;
        weak_bits = weak_cells;
        macro.power_up();
        reset_controller();
        if (reset_cycle > 0) begin
            label = $sformatf("%s, reset at cycle %0d", label, reset_cycle);
            follow_search(first_failure, reset_cycle);
            reset_controller();
        end
        follow_search(first_failure, 0);
    endtask

    initial begin
        failures = 0;
        covered = '0;
        finished = 1'b0;
        rst_n = 1'b0;
        limit_code = NO_FAILURE;
        reads_to_fail = 1;
        weak_bits = 16'hFFFF;

        // every first-failure code and none, all cells weak
        for (int limit = TOP_CODE; limit >= NO_FAILURE; limit--)
            run_case(limit, 1, 16'hFFFF, 0);

        // one weak cell, a different bit at each code
        for (int limit = TOP_CODE; limit >= 0; limit--)
            run_case(limit, 1, 16'h0001 << limit, 0);

        // a slow canary, which flips only at the second read at or below its limit
        run_case(15, 2, 16'h8000, 0);
        run_case(8, 2, 16'h0100, 0);
        run_case(0, 2, 16'h0001, 0);

        // reset in the settle, with the write requested, in a wait, between the failing read
        // and its compare, and after the lock
        run_case(9, 1, 16'h0200, SETTLE_CYCLES / 2);
        run_case(9, 1, 16'h0200, SETTLE_CYCLES);
        run_case(9, 1, 16'h0200, read_request_cycle(11) - 1);
        run_case(9, 1, 16'h0200, read_request_cycle(9) + 1);
        run_case(9, 1, 16'h0200, expected_lock_cycles(9) + 2);

        finished = 1'b1;
    end

endmodule

module cal_ctrl_tb;

    localparam real PERIOD_NS = 1000.0;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = !clk;

    int failures [3];
    logic [16:0] covered [3];
    logic [2:0] finished;

    search_harness #(.WAIT_CYCLES(8), .CYCLE_BUDGET(200)) typical (
        .clk(clk), .failures(failures[0]), .covered(covered[0]), .finished(finished[0])
    );

    search_harness #(.WAIT_CYCLES(1)) shortest (
        .clk(clk), .failures(failures[1]), .covered(covered[1]), .finished(finished[1])
    );

    search_harness #(.WAIT_CYCLES(1000)) longest (
        .clk(clk), .failures(failures[2]), .covered(covered[2]), .finished(finished[2])
    );

    // counted in a loop, since Icarus 13 miscounts $countones of an expression
    logic [16:0] all_covered;
    int cases;

    initial begin
        wait (finished === 3'b111);
        all_covered = covered[0] | covered[1] | covered[2];
        cases = 0;
        foreach (all_covered[index])
            cases += all_covered[index];
        $display("failures = %0d", failures[0] + failures[1] + failures[2]);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
