`timescale 1ns / 1ps

// Calibration controller wrapped in vectors for d_cosim
// d_cosim under Icarus hangs on a port wider than 32 bits, so the outputs are split in two.
// Its pins follow the order in which the ports are declared here.
module cal_bench_top (
    input  logic [17:0] inputs,
    output logic [26:0] requests,
    output logic [7:0]  status
);

    logic clk, rst_n;
    logic [15:0] dout;
    logic [3:0] code, a;
    logic cen, we, canary, locked, cal_error, cal;
    logic [15:0] din;

    assign {clk, rst_n, dout} = inputs;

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

    // first failing code, seen from the macro side
    // A canary read registered by the macro at one edge is judged from dout at the next edge,
    // while code still holds the value that the read was made at.
    logic read_registered;
    logic flip_seen;
    logic [3:0] flip_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_registered <= 1'b0;
            flip_seen <= 1'b0;
            flip_code <= 4'd0;
        end else begin
            read_registered <= !cen && !we && canary;
            if (read_registered && dout != 16'hFFFF && !flip_seen) begin
                flip_seen <= 1'b1;
                flip_code <= code;
            end
        end
    end

    assign requests = {code, cen, we, canary, a, din};
    assign status = {cal, locked, cal_error, flip_seen, flip_code};

endmodule
