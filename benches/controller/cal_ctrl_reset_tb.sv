`timescale 1ns / 1ps

// Reset test of cal_ctrl: one controller from power-up, reset released at random clock phases
module reset_trial #(
    parameter int SEED = 1
) (
    input  logic clk,
    output int   unknown_bits,
    output logic finished
);

    localparam real PERIOD_NS = 1000.0;

    logic rst_n;
    logic [3:0] code, a;
    logic cen, we, canary, locked, cal_error, cal;
    logic [15:0] din, dout;
    int limit_code;
    logic [15:0] weak_bits;

    cal_ctrl controller (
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
        .reads_to_fail(1),
        .weak_bits(weak_bits)
    );

    logic [29:0] outputs;
    logic [29:0] seen_unknown;
    assign outputs = {code, cen, we, canary, a, din, locked, cal_error, cal};

    // every value the outputs take from the first rising edge on
    initial begin
        seen_unknown = '0;
        @(posedge clk);
        #0.001;
        forever begin
            foreach (outputs[bit_index])
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    seen_unknown[bit_index] = 1'b1;
            @(outputs or clk);
        end
    end

    // Random delays in picoseconds, so a release can fall at any phase of the clock
    int state = SEED;

    function automatic real random_ns(input int range_ps);
        return ($unsigned($random(state)) % range_ps) / 1000.0;
    endfunction

    // Reset from power-up and released after two to three cycles, then asserted again at any
    // point of the search and released one to three cycles later.
    initial begin
        rst_n = 1'b0;
        finished = 1'b0;
        limit_code = int'($unsigned($random(state)) % 17) - 1;
        weak_bits = 16'h0001 << ($unsigned($random(state)) % 16);

        #(2 * PERIOD_NS + random_ns(1000000)) rst_n = 1'b1;
        #(random_ns(200000000)) rst_n = 1'b0;
        #(PERIOD_NS + random_ns(2000000)) rst_n = 1'b1;
        #(250 * PERIOD_NS);

        unknown_bits = 0;
        foreach (seen_unknown[bit_index])
            unknown_bits += seen_unknown[bit_index];
        if (unknown_bits > 0)
            $display("FAIL reset trial %0d, canary limit %0d: unknown output bits %b", SEED, limit_code,
                     seen_unknown);
        finished = 1'b1;
    end

endmodule

module cal_ctrl_reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int TRIALS = 16;
    localparam int SEED = 7;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = !clk;

    int unknown_bits [TRIALS];
    logic [TRIALS-1:0] finished;

    for (genvar trial = 0; trial < TRIALS; trial++) begin : trials
        reset_trial #(.SEED(SEED + trial)) run (
            .clk(clk), .unknown_bits(unknown_bits[trial]), .finished(finished[trial])
        );
    end

    int unknown_outputs;

    initial begin
        wait (&finished === 1'b1);
        unknown_outputs = 0;
        foreach (unknown_bits[trial])
            unknown_outputs += unknown_bits[trial];
        $display("reset_trials = %0d", TRIALS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
