// ----------------------------------------------------------------
// trim_ctrl_cosim.v    column_ctrl with packed ports for the trim bench
// ----------------------------------------------------------------

// The trim bench holds the reference pixel alone, so only row 0 and the
// column line come in, and only the outputs that reach row 0, the shared
// lines and the ladder go out. One input and one output vector keep the
// port order that vlnggen writes. Bits run from the MSB.
//
// The bench starts the ladder from its operating point at the reset code,
// so the power-up hold is cut to 16 cycles here. The trim settle count is
// the controller's own.

`timescale 1ns / 1ps

module trim_ctrl_cosim #(
    parameter logic [15:0] TARGET = 16'd400
) (
    input  wire [4:0]  din,
    output wire [14:0] dout
);

    wire        clk = din[4];
    wire        reset, precharge_col, lock_col, trim_done;
    wire [15:0] ack_row, lock_row, precharge_row;
    wire [3:0]  vth_code, trim_code;

    column_ctrl #(
        .SETTLE_CYCLES (16)
    ) controller (
        .clk           (clk),
        .rst_n         (din[3]),
        .start         (1'b0),
        .trim_start    (din[2]),
        .trim_target   (TARGET),
        .fuse_code     (4'd8),
        .req_row       ({15'd0, din[1]}),
        .req_col       (din[0]),
        .reset         (reset),
        .precharge_row (precharge_row),
        .precharge_col (precharge_col),
        .lock_col      (lock_col),
        .ack_row       (ack_row),
        .lock_row      (lock_row),
        .vth_code      (vth_code),
        .ready         (),
        .event_valid   (),
        .event_addr    (),
        .event_time    (),
        .event_flag    (),
        .frame_done    (),
        .trim_code     (trim_code),
        .trim_done     (trim_done)
    );

    assign dout = {reset, lock_col, lock_row[0], ack_row[0], precharge_row[0], precharge_col,
                   vth_code, trim_done, trim_code};

    // ---------------------------------------------------------------- trial record
    // Each trial's code and the controller's own count are logged from the
    // Verilog side, because an output edge can be lost in a time step that
    // ngspice rejects.
    logic done_last = 1'b0;

    always @(posedge clk) begin
        if (controller.trial_over)
            $display("trim_trial %0d %0d", controller.vth_code, controller.measured);
        if (trim_done && !done_last)
            $display("trim_result %0d", trim_code);
        done_last <= trim_done;
    end

endmodule
