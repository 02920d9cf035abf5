`timescale 1ns / 1ps

// Behavioural macro seen by the controller: canary row, ordinary rows and DOUT timing
module canary_macro #(
    parameter real HOLD_NS = 1.0,
    parameter real ACCESS_NS = 6.0
) (
    input  logic        clk,
    input  logic [3:0]  code,
    input  logic        cen,
    input  logic        we,
    input  logic        canary,
    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic        cal,
    output logic [15:0] dout,

    // canary behaviour, set by the bench
    input  int          limit_code,
    input  int          reads_to_fail,
    input  logic [15:0] weak_bits
);

    // limit_code is the highest code at which the weak canary cells lose their ones, and -1 for
    // a canary that holds at every code. They flip at the reads_to_fail-th read made at or below
    // it, and only while CAL is high, since the aid that makes them flip within the wait is
    // enabled by CAL.

    logic [15:0] canary_row;
    logic [15:0] rows [16];
    int reads_below_limit;

    // power-up state
    task automatic power_up();
        canary_row = 'x;
        foreach (rows[row])
            rows[row] = 'x;
        reads_below_limit = 0;
        dout = 'x;
    endtask

    initial power_up();

    // DOUT keeps the last read until shortly after the next read edge, is unknown while the
    // sense amplifiers resolve, and holds the new word from ACCESS_NS on.
    task automatic read_out(input logic [15:0] word);
        dout <= #(HOLD_NS) 'x;
        dout <= #(ACCESS_NS) word;
    endtask

    always @(posedge clk) begin
        if (cen === 1'b0 && canary === 1'b1 && we === 1'b1) begin
            canary_row = din;
            reads_below_limit = 0;
        end else if (cen === 1'b0 && canary === 1'b1 && we === 1'b0) begin
            if (cal === 1'b1 && int'(code) <= limit_code) begin
                reads_below_limit++;
                if (reads_below_limit >= reads_to_fail)
                    canary_row = canary_row & ~weak_bits;
            end
            read_out(canary_row);
        end else if (cen === 1'b0 && canary === 1'b0 && we === 1'b1) begin
            rows[a] = din;
        end else if (cen === 1'b0 && canary === 1'b0 && we === 1'b0) begin
            read_out(rows[a]);
        end else if (cen !== 1'b1) begin
            // an unknown request corrupts the accessed row, which could be any of them
            canary_row = 'x;
            read_out('x);
        end
    end

endmodule
