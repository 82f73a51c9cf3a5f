// ----------------------------------------------------------------
// frame_timeout_tb.sv    dim pixels against the frame time-out
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module frame_timeout_tb;

    localparam int ROWS = 16;

    logic            clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [ROWS-1:0] req_row;
    logic            req_col;
    logic            reset, precharge_col, lock_col, ready, event_valid, frame_done;
    logic [ROWS-1:0] ack_row, lock_row, precharge_row;
    logic [3:0]      vth_code, event_addr;
    logic [15:0]     event_time;

    column_ctrl #(.SETTLE_CYCLES(16)) controller (
        .clk, .rst_n, .start, .fuse_code(4'd15), .req_row, .req_col,
        .reset, .precharge_row, .precharge_col, .lock_col, .ack_row, .lock_row, .vth_code,
        .ready, .event_valid, .event_addr, .event_time, .frame_done
    );

    always #500 clk = ~clk;

    // ---------------------------------------------------------------- pixels
    // Firing times from reset release, in us. Row 5 is the 50 pA pixel at
    // 0.55 V, code 15 and 1 pF (5.73 ms plus comparator delay); row 9 is
    // the 5 pA stretch case (about 40 ms); the rest are spread before them.
    real fire_us [ROWS] = '{310.0, 95.0, 2100.0, 870.0, 45.0, 5790.0, 1500.0, 150.0,
                            3300.0, 40100.0, 620.0, 230.0, 4400.0, 60.0, 1200.0, 440.0};
    logic [ROWS-1:0] fired, locked;
    int              reported [ROWS];
    realtime         frame_start;

    always_comb begin
        req_col = 1'b0;
        for (int row = 0; row < ROWS; row++) begin
            req_row[row] = fired[row] && !locked[row] && !precharge_row[row];
            req_col     |= fired[row] && !locked[row] && ack_row[row] && !precharge_col;
        end
    end

    always @(negedge reset) frame_start = $realtime;

    always @(posedge clk) begin
        for (int row = 0; row < ROWS; row++) begin
            if (reset) begin
                fired[row]  <= 1'b0;
                locked[row] <= 1'b0;
            end else begin
                if (frame_start > 0 && $realtime >= frame_start + fire_us[row] * 1000.0)
                    fired[row] <= 1'b1;
                if (lock_row[row] && lock_col)
                    locked[row] <= 1'b1;
            end
        end
        if (event_valid)
            reported[event_addr]++;
    end

    // ---------------------------------------------------------------- run
    int missed;

    initial begin
        fired       = '0;
        locked      = '0;
        frame_start = 0;
        for (int row = 0; row < ROWS; row++)
            reported[row] = 0;
        #3000 rst_n = 1'b1;
        wait (ready);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        wait (frame_done);
        missed = 0;
        for (int row = 0; row < ROWS; row++)
            if (reported[row] != 1)
                missed++;
        $display("late_missed = %0d", missed);
        $display("frame_end_ms = %0.3f", ($realtime - frame_start) / 1.0e6);
        $finish;
    end

    initial begin
        #100ms;
        $display("frame_timeout_tb: no frame_done within 100 ms");
        $fatal(1);
    end

endmodule
