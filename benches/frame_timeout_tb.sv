// ----------------------------------------------------------------
// frame_timeout_tb.sv    column_ctrl frames, handshakes and time-out
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module frame_timeout_tb;

    localparam int      ROWS          = 16;
    localparam int      RESET_CODE    = 8;
    localparam int      TIMEOUT_US    = 65535;
    localparam realtime PERIOD        = 1000.0;
    localparam realtime LINE_DELAY    = 1500.0;
    localparam realtime FRAME_BOUND   = 70.0e6;

    // event_time counts the clock edge that first sampled the request,
    // from the edge at which reset fell. A row that fires just after edge k
    // is sampled at edge k + 1, so event_time lies 0 to 1 cycle after the
    // firing cycle.
    localparam int      LATENCY_MIN   = 0;
    localparam int      LATENCY_MAX   = 1;

    logic            clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [3:0]      fuse_code = 4'bx;
    logic [ROWS-1:0] req_row;
    logic            req_col;
    logic            reset, precharge_col, lock_col, ready, event_valid, event_flag, frame_done;
    logic [ROWS-1:0] ack_row, lock_row, precharge_row;
    logic [3:0]      vth_code, event_addr;
    logic [15:0]     event_time;

    column_ctrl #(.SETTLE_CYCLES(16)) controller (
        .clk, .rst_n, .start, .fuse_code, .req_row, .req_col,
        .reset, .precharge_row, .precharge_col, .lock_col, .ack_row, .lock_row, .vth_code,
        .ready, .event_valid, .event_addr, .event_time, .event_flag, .frame_done,
        .trim_start (1'b0), .trim_target (16'd400), .trim_code (), .trim_done ()
    );

    always #500 clk = ~clk;

    // ---------------------------------------------------------------- pixels
    // Firing times from reset release, in us. A negative time never fires.
    // A stuck row pulls its line low again LINE_DELAY after each precharge,
    // even when locked. A mute row never pulls the column line.
    real             fire_us [ROWS];
    logic [ROWS-1:0] stuck, mute, fired, locked;
    logic            repull [ROWS];
    realtime         fire_at [ROWS];
    realtime         frame_start, frame_end;

    for (genvar line = 0; line < ROWS; line++) begin : lines
        always @(posedge precharge_row[line]) repull[line] = 1'b0;
        always @(negedge precharge_row[line]) repull[line] <= #(LINE_DELAY) 1'b1;
    end

    always_comb begin
        req_col = 1'b0;
        for (int row = 0; row < ROWS; row++) begin
            req_row[row] = fired[row] && !precharge_row[row] && (!locked[row] || (stuck[row] && repull[row]));
            req_col     |= fired[row] && !locked[row] && !mute[row] && ack_row[row] && !precharge_col;
        end
    end

    always @(negedge reset) frame_start = $realtime;

    always @(posedge clk) begin
        for (int row = 0; row < ROWS; row++) begin
            if (reset) begin
                fired[row]  <= 1'b0;
                locked[row] <= 1'b0;
            end else begin
                if (!fired[row] && fire_us[row] >= 0.0 && frame_start > 0 &&
                    $realtime >= frame_start + fire_us[row] * 1000.0) begin
                    fired[row]   <= 1'b1;
                    fire_at[row]  = $realtime;
                end
                if (lock_row[row] && lock_col)
                    locked[row] <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------- record
    int              reported [ROWS], flagged [ROWS], grants [ROWS];
    int              seen [64];
    realtime         seen_at [64];
    int              events, frames, time_failures;
    logic [ROWS-1:0] ack_last;

    always @(posedge reset) frames++;

    always @(posedge clk) begin
        for (int row = 0; row < ROWS; row++)
            if (ack_row[row] && !ack_last[row])
                grants[row]++;
        ack_last <= ack_row;

        if (event_valid) begin
            reported[event_addr]++;
            if (event_flag)
                flagged[event_addr]++;
            if (events < 64) begin
                seen[events]    = event_addr;
                seen_at[events] = $realtime;
            end
            events++;
            if (fire_at[event_addr] < frame_start) begin
                time_failures++;
                $display("frame_timeout_tb: row %0d reported with no firing", event_addr);
            end else if (int'(event_time) - firing_cycle(event_addr) < LATENCY_MIN ||
                         int'(event_time) - firing_cycle(event_addr) > LATENCY_MAX) begin
                time_failures++;
                $display("frame_timeout_tb: row %0d event_time %0d, fired in cycle %0d",
                         event_addr, event_time, firing_cycle(event_addr));
            end
        end
    end

    function automatic int firing_cycle(input int row);
        return int'((fire_at[row] - frame_start) / PERIOD);
    endfunction

    // ---------------------------------------------------------------- frame runner
    task automatic clear_frame;
        for (int row = 0; row < ROWS; row++) begin
            reported[row] = 0;
            flagged[row]  = 0;
            grants[row]   = 0;
            fire_at[row]  = 0.0;
            repull[row]   = 1'b1;
        end
        events = 0;
        frames = 0;
    endtask

    // One start pulse of hold cycles, then wait for frame_done and for the
    // start pulse to end, and long enough after it for a second frame to begin.
    task automatic run_frame(input string name, input int hold);
        clear_frame();
        wait (ready);
        @(posedge clk) start <= 1'b1;
        fork
            begin
                repeat (hold) @(posedge clk);
                start <= 1'b0;
            end
        join_none
        fork : bounded
            @(posedge frame_done) frame_end = $realtime;
            begin
                #(FRAME_BOUND);
                $display("frame_timeout_tb: frame '%s' did not end within %0.1f ms", name, FRAME_BOUND / 1.0e6);
                $fatal(1);
            end
        join_any
        disable bounded;
        wait (!start);
        repeat (40) @(posedge clk);
    endtask

    // A row is due if it fires at least 3 cycles before the timer stops, so
    // that it is taken. Every due row is reported once, flagged only
    // if it is stuck or mute, granted once, in firing order (lowest row on a
    // tie), and every pixel is locked once the frame is over.
    function automatic int frame_failures(input string name);
        int failures, count, held;
        int expected [ROWS];
        bit due;
        failures = 0;
        count    = 0;
        for (int row = 0; row < ROWS; row++) begin
            due = fire_us[row] >= 0.0 && fire_us[row] < TIMEOUT_US - 3;
            if (reported[row] != (due ? 1 : 0) || flagged[row] != ((due && (stuck[row] || mute[row])) ? 1 : 0) ||
                grants[row] > 1) begin
                failures++;
                $display("frame_timeout_tb: %s row %0d reported %0d, flagged %0d, granted %0d",
                         name, row, reported[row], flagged[row], grants[row]);
            end
            if (due)
                expected[count++] = row;
        end
        for (int first = 1; first < count; first++)
            for (int other = first; other > 0; other--)
                if (firing_cycle(expected[other]) < firing_cycle(expected[other - 1]) ||
                    (firing_cycle(expected[other]) == firing_cycle(expected[other - 1]) &&
                     expected[other] < expected[other - 1])) begin
                    held                = expected[other];
                    expected[other]     = expected[other - 1];
                    expected[other - 1] = held;
                end
        for (int index = 0; index < count && index < events; index++)
            if (seen[index] != expected[index]) begin
                failures++;
                $display("frame_timeout_tb: %s event %0d is row %0d, expected row %0d",
                         name, index, seen[index], expected[index]);
            end
        if (frames != 1) begin
            failures++;
            $display("frame_timeout_tb: %s ran %0d frames", name, frames);
        end
        if (lock_row !== '1 || lock_col !== 1'b1 || locked !== '1) begin
            failures++;
            $display("frame_timeout_tb: %s left pixels unlocked (%b)", name, locked);
        end
        return failures;
    endfunction

    // ---------------------------------------------------------------- firing patterns
    real dim [ROWS] = '{310.0, 95.0, 2100.0, 870.0, 45.0, 5790.0, 1500.0, 150.0,
                        3300.0, 40100.0, 620.0, 230.0, 4400.0, 60.0, 1200.0, 440.0};
    real spread [ROWS] = '{150.0, 95.0, 410.0, 270.0, 45.0, 520.0, 330.0, 120.0,
                           460.0, 600.0, 220.0, 190.0, 380.0, 60.0, 250.0, 300.0};
    real order [ROWS] = '{300.0, 200.4, 100.0, 302.0, 250.0, 500.0, 105.0, 450.0,
                          302.0, 250.0, 550.0, 150.0, 103.0, 600.0, 200.4, 650.0};
    real late [ROWS] = '{-1.0, 65200.0, -1.0, 65520.0, -1.0, -1.0, 66000.0, -1.0,
                         65524.0, -1.0, -1.0, 65527.0, -1.0, -1.0, -1.0, -1.0};

    typedef enum int { DIM, SPREAD, ORDER, LATE } pattern_t;

    task automatic set_frame(input pattern_t pattern);
        for (int row = 0; row < ROWS; row++)
            case (pattern)
                DIM:     fire_us[row] = dim[row];
                SPREAD:  fire_us[row] = spread[row];
                ORDER:   fire_us[row] = order[row];
                default: fire_us[row] = late[row];
            endcase
        stuck = '0;
        mute  = '0;
    endtask

    // ---------------------------------------------------------------- known outputs
    // Outputs are checked port by port while fuse_code is unknown.
    function automatic int unknown_outputs;
        int failures = 0;
        if ($isunknown(reset))         failures++;
        if ($isunknown(precharge_row)) failures++;
        if ($isunknown(precharge_col)) failures++;
        if ($isunknown(lock_col))      failures++;
        if ($isunknown(ack_row))       failures++;
        if ($isunknown(lock_row))      failures++;
        if ($isunknown(ready))         failures++;
        if ($isunknown(event_valid))   failures++;
        if ($isunknown(event_addr))    failures++;
        if ($isunknown(event_time))    failures++;
        if ($isunknown(event_flag))    failures++;
        if ($isunknown(frame_done))    failures++;
        if (vth_code !== 4'(RESET_CODE)) failures++;
        return failures;
    endfunction

    // ---------------------------------------------------------------- run
    int missed, reset_failures, stuck_failures, mute_failures, order_failures;
    int timeout_failures, start_failures, fuse_failures;

    initial begin
        fired       = '0;
        locked      = '0;
        stuck       = '0;
        mute        = '0;
        frame_start = 0;
        set_frame(DIM);
        clear_frame();
        time_failures = 0;

        // reset, with fuse_code unknown
        #2700 reset_failures = unknown_outputs();
        #300 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        reset_failures += unknown_outputs();
        fuse_code = 4'd15;

        // dim pixels against the time-out
        run_frame("dim", 1);
        missed = 0;
        for (int row = 0; row < ROWS; row++)
            if (reported[row] != 1)
                missed++;
        $display("late_missed = %0d", missed);
        $display("frame_end_ms = %0.3f", (frame_end - frame_start) / 1.0e6);

        // a row still pulled low after its lock
        set_frame(SPREAD);
        stuck[7] = 1'b1;
        run_frame("stuck", 1);
        stuck_failures = frame_failures("stuck");

        // a row that never pulls the column line
        set_frame(SPREAD);
        mute[10] = 1'b1;
        run_frame("mute", 1);
        mute_failures = frame_failures("mute");

        // ties, rows firing while another is served, fuse_code moved mid-frame
        set_frame(ORDER);
        fork
            begin
                wait (reset);
                @(negedge reset);
                #(300.0 * PERIOD) fuse_code = 4'd3;
            end
        join_none
        run_frame("order", 1);
        order_failures = frame_failures("order");
        fuse_failures  = (vth_code !== 4'd15);
        set_frame(SPREAD);
        run_frame("fuse", 1);
        fuse_failures += (vth_code !== 4'd3);
        fuse_failures += frame_failures("fuse");

        // rows pending at the time-out, one firing after it
        set_frame(LATE);
        run_frame("timeout", 1);
        timeout_failures = frame_failures("timeout");
        if (events < 1 || seen_at[events - 1] < frame_start + TIMEOUT_US * PERIOD) begin
            timeout_failures++;
            $display("frame_timeout_tb: timeout frame served no row after the time-out");
        end

        // one start pulse longer than the frame
        set_frame(SPREAD);
        run_frame("start", 3000);
        start_failures = frame_failures("start");

        $display("reset_failures = %0d", reset_failures);
        $display("stuck_failures = %0d", stuck_failures);
        $display("mute_failures = %0d", mute_failures);
        $display("order_failures = %0d", order_failures);
        $display("fuse_failures = %0d", fuse_failures);
        $display("timeout_failures = %0d", timeout_failures);
        $display("start_failures = %0d", start_failures);
        $display("event_time_failures = %0d", time_failures);
        $finish;
    end

    initial begin
        #400ms;
        $display("frame_timeout_tb: cases not finished within 400 ms");
        $fatal(1);
    end

endmodule
