// ----------------------------------------------------------------
// column_ctrl_cosim.v    column_ctrl with packed ports for d_cosim
// ----------------------------------------------------------------

// The d_cosim shim for Verilator orders ports by width, so the controller is
// seen through one input vector and two equal output vectors of under
// 32 bits each. Bits run from the MSB, as the XSPICE port lists do.

`timescale 1ns / 1ps

module column_ctrl_cosim (
    input  wire [23:0] din,
    output wire [22:0] dout_a,
    output wire [22:0] dout_b
);

    wire        reset, precharge, lock_col, ready, event_valid, frame_done;
    wire [15:0] ack_row, lock_row, event_time;
    wire [3:0]  vth_code, event_addr;

    column_ctrl controller (
        .clk         (din[23]),
        .rst_n       (din[22]),
        .start       (din[21]),
        .fuse_code   (din[20:17]),
        .req_row     (din[16:1]),
        .req_col     (din[0]),
        .reset       (reset),
        .precharge   (precharge),
        .lock_col    (lock_col),
        .ack_row     (ack_row),
        .lock_row    (lock_row),
        .vth_code    (vth_code),
        .ready       (ready),
        .event_valid (event_valid),
        .event_addr  (event_addr),
        .event_time  (event_time),
        .frame_done  (frame_done)
    );

    assign dout_a = {reset, precharge, lock_col, ack_row, vth_code};
    assign dout_b = {lock_row, ready, event_valid, event_addr, frame_done};

endmodule
