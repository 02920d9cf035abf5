`timescale 1ns / 1ps

// Start-up calibration of the VDDL code from the canary row.
// After reset the macro is held idle at code 15 while the generator settles, and then the
// canary row is written with all ones. The code is stepped down from 15, and at each code the
// controller waits, reads the canary row and compares. The first read with a zero bit locks the
// code two codes higher (at 15 with cal_error when there is no room), and a search in which no
// read fails locks at code 0. CAL, which enables the canary's calibration-only aid, is high from
// reset until the lock.
module cal_ctrl #(
    parameter int SETTLE_CYCLES = 12,
    parameter int WAIT_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [3:0]  code,
    output logic        cen,
    output logic        we,
    output logic        canary,
    output logic [3:0]  a,
    output logic [15:0] din,
    input  logic [15:0] dout,
    output logic        locked,
    output logic        cal_error,
    output logic        cal
);

    // Every output is registered on the rising edge of clk, and the macro samples it at the
    // next rising edge. A read request set up in the read cycle is therefore accessed one edge
    // later, and dout is compared one edge after that, when it has been valid for a whole cycle.

    typedef enum logic [2:0] {
        SETTLE,
        WRITE,
        WRITE_HOLD,
        STEP,
        WAIT,
        READ,
        COMPARE,
        DONE
    } state_t;

    // A count below one would wrap to the counter's top value and stretch the phase to its
    // whole range, so it is refused.
    if (SETTLE_CYCLES < 1 || WAIT_CYCLES < 1) begin : parameter_check
        $error("cal_ctrl: SETTLE_CYCLES and WAIT_CYCLES must be at least 1");
    end

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES > WAIT_CYCLES ? SETTLE_CYCLES : WAIT_CYCLES) + 1;

    state_t state, next_state;
    logic [COUNT_BITS-1:0] count;
    logic count_done;
    logic read_failed;

    assign a = 4'd0;
    assign din = 16'hFFFF;

    assign read_failed = dout != 16'hFFFF;

    always_comb begin
        count_done = 1'b0;
        if (state == SETTLE)
            count_done = count == COUNT_BITS'(SETTLE_CYCLES - 1);
        else if (state == WAIT)
            count_done = count == COUNT_BITS'(WAIT_CYCLES - 1);
    end

    // next state
    always_comb begin
        next_state = state;
        case (state)
            SETTLE:     if (count_done) next_state = WRITE;
            WRITE:      next_state = WRITE_HOLD;
            WRITE_HOLD: next_state = STEP;
            STEP:       next_state = WAIT;
            WAIT:       if (count_done) next_state = READ;
            READ:       next_state = COMPARE;
            COMPARE:    if (read_failed || code == 4'd0) next_state = DONE;
                        else next_state = STEP;
            default:    next_state = DONE;
        endcase
    end

    // cycle counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (next_state != state)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    // search and lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            code <= 4'd15;
            locked <= 1'b0;
            cal_error <= 1'b0;
            cal <= 1'b1;
        end else begin
            state <= next_state;
            if (state == COMPARE) begin
                if (read_failed) begin
                    locked <= 1'b1;
                    cal <= 1'b0;
                    if (code >= 4'd14) begin
                        code <= 4'd15;
                        cal_error <= 1'b1;
                    end else begin
                        code <= code + 4'd2;
                    end
                end else if (code == 4'd0) begin
                    locked <= 1'b1;
                    cal <= 1'b0;
                end else begin
                    code <= code - 4'd1;
                end
            end
        end
    end

    // macro requests
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cen <= 1'b1;
            we <= 1'b0;
            canary <= 1'b0;
        end else begin
            cen <= !(next_state == WRITE || next_state == READ);
            we <= next_state == WRITE;
            canary <= next_state == WRITE || next_state == READ;
        end
    end

endmodule
