// ----------------------------------------------------------------
// column_ctrl_cosim.v    column_ctrl with packed ports for d_cosim
// ----------------------------------------------------------------

// The d_cosim shim for Verilator orders ports by width, so the controller is
// seen through one input vector and three output vectors of 17 to 31
// bits each. Bits run from the MSB, as the XSPICE port lists do.
//
// The column benches start from an operating point in which the ladder has
// already settled, so the power-up hold is cut to 16 cycles here. The hold
// itself is sized from the ladder bench's supply ramp at slow. trim_start is
// tied low, so these benches never start a trim search.

`timescale 1ns / 1ps

module column_ctrl_cosim (
    input  wire [23:0] din,
    output wire [21:0] dout_a,
    output wire [22:0] dout_b,
    output wire [16:0] dout_c
);

    wire        reset, precharge_col, lock_col, ready, event_valid, event_flag, frame_done;
    wire [15:0] ack_row, lock_row, precharge_row, event_time;
    wire [3:0]  vth_code, event_addr;

    column_ctrl #(
        .SETTLE_CYCLES (16)
    ) controller (
        .clk         (din[23]),
        .rst_n       (din[22]),
        .start       (din[21]),
        .fuse_code   (din[20:17]),
        .req_row     (din[16:1]),
        .req_col     (din[0]),
        .reset       (reset),
        .precharge_row (precharge_row),
        .precharge_col (precharge_col),
        .lock_col    (lock_col),
        .ack_row     (ack_row),
        .lock_row    (lock_row),
        .vth_code    (vth_code),
        .ready       (ready),
        .event_valid (event_valid),
        .event_addr  (event_addr),
        .event_time  (event_time),
        .event_flag  (event_flag),
        .frame_done  (frame_done),
        .trim_start  (1'b0),
        .trim_target (16'd400),
        .trim_code   (),
        .trim_done   ()
    );

    assign dout_a = {reset, lock_col, ack_row, vth_code};
    assign dout_b = {lock_row, ready, event_valid, event_addr, frame_done};
    assign dout_c = {precharge_col, precharge_row};

    // Events are logged from the Verilog side. A d_cosim output that
    // changes inside a time step which ngspice then rejects is not sent
    // again, so a one-cycle strobe can be lost on the way to the record.
    // event_flag has no place in the output vectors, which the rig's bridge
    // lists follow, so a flagged row is logged on a line of its own.
    always @(posedge din[23])
        if (event_valid) begin
            $display("column_event %0d %0d", event_addr, event_time);
            if (event_flag)
                $display("column_flag %0d %0d", event_addr, event_time);
        end

endmodule
