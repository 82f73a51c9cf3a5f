// ----------------------------------------------------------------
// logic_tb.sv    column_ctrl around the column model, self-checking
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam int      ROWS        = 16;
    localparam int      HOLD        = 16;
    localparam realtime PERIOD      = 1000.0;
    localparam realtime FRAME_BOUND = 70.0e6;
    localparam realtime TRIM_BOUND  = 3.0e9;
    localparam realtime CASES_BOUND = 10.0e9;

    logic            clk = 1'b0, rst_n = 1'b0, start = 1'b0, trim_start = 1'b0;
    logic [3:0]      fuse_code = 4'd8;
    logic [15:0]     trim_target = 16'd400;
    logic [ROWS-1:0] model_row, stuck = '0, req_row;
    logic            req_col;
    logic            reset, precharge_col, lock_col, ready, event_valid, event_flag, frame_done, trim_done;
    logic [ROWS-1:0] ack_row, lock_row, precharge_row;
    logic [3:0]      vth_code, event_addr, trim_code;
    logic [15:0]     event_time;

    column_ctrl #(.SETTLE_CYCLES(HOLD)) controller (
        .clk, .rst_n, .start, .fuse_code, .req_row, .req_col, .trim_start, .trim_target,
        .reset, .precharge_row, .precharge_col, .lock_col, .ack_row, .lock_row, .vth_code,
        .ready, .event_valid, .event_addr, .event_time, .event_flag, .frame_done,
        .trim_code, .trim_done
    );

    column_model model (
        .reset, .ack_row, .lock_row, .lock_col, .precharge_row, .precharge_col, .vth_code,
        .req_row (model_row), .req_col
    );

    // A stuck row line reads low (requesting) whatever its pixel does.
    assign req_row = model_row | stuck;

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- firing record
    // A row's firing is the first rise of its request after reset falls, as
    // the controller's input sees it; its sample is the first clock edge
    // that finds it high.
    realtime         frame_start;
    realtime         fire_at [ROWS];
    int              sample_edge [ROWS];
    int              edge_count;
    logic [ROWS-1:0] fired, sampled;

    always @(negedge reset) begin
        frame_start = $realtime;
        edge_count  = 0;
        fired       = '0;
        sampled     = '0;
    end

    for (genvar row = 0; row < ROWS; row++) begin : record
        always @(posedge req_row[row])
            if (!reset && !fired[row] && frame_start > 0) begin
                fired[row]   = 1'b1;
                fire_at[row] = $realtime;
            end
    end

    always @(posedge clk) begin
        edge_count++;
        for (int row = 0; row < ROWS; row++)
            if (fired[row] && !sampled[row]) begin
                sampled[row]     = 1'b1;
                sample_edge[row] = edge_count;
            end
    end

    // ---------------------------------------------------------------- event record
    int      reported [ROWS], flagged [ROWS];
    int      seen [64], seen_time [64];
    int      events, frames;

    always @(posedge reset) frames++;

    always @(posedge clk)
        if (event_valid) begin
            reported[event_addr]++;
            if (event_flag)
                flagged[event_addr]++;
            if (events < 64) begin
                seen[events]      = event_addr;
                seen_time[events] = event_time;
            end
            events++;
        end

    task automatic clear_record;
        for (int row = 0; row < ROWS; row++) begin
            reported[row] = 0;
            flagged[row]  = 0;
        end
        events = 0;
        frames = 0;
    endtask

    // ---------------------------------------------------------------- failures
    int failures;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("logic_tb: %s", message);
    endtask

    // ---------------------------------------------------------------- scoreboard
    // Every row that fired is reported once and unflagged, in the order of
    // its sample edge (lowest row on a tie), with an event_time 0 to 1
    // cycle after its firing cycle, and the rows fire in photocurrent order.
    // Rows in skip are checked by the case itself.
    task automatic score(input string name, input logic [ROWS-1:0] skip);
        int expected [ROWS];
        int size, next;

        size = 0;
        for (int row = 0; row < ROWS; row++) begin
            if (skip[row])
                continue;
            if (!fired[row]) begin
                fail($sformatf("%s: row %0d (%0.3g A) never fired", name, row, model.photocurrent[row]));
                continue;
            end
            if (reported[row] != 1 || flagged[row] != 0)
                fail($sformatf("%s: row %0d reported %0d times, flagged %0d", name, row,
                               reported[row], flagged[row]));
            expected[size++] = row;
        end

        // expected event order
        for (int i = 1; i < size; i++)
            for (int j = i; j > 0 && sample_edge[expected[j]] * ROWS + expected[j] <
                                     sample_edge[expected[j - 1]] * ROWS + expected[j - 1]; j--) begin
                int held = expected[j];
                expected[j]     = expected[j - 1];
                expected[j - 1] = held;
            end

        next = 0;
        for (int index = 0; index < events && index < 64; index++) begin
            int row = seen[index];
            int cycle;
            if (skip[row])
                continue;
            if (next < size) begin
                if (row != expected[next])
                    fail($sformatf("%s: event %0d is row %0d, expected row %0d", name, index, row, expected[next]));
                next++;
            end
            cycle = int'($floor((fire_at[row] - frame_start) / PERIOD));
            if (seen_time[index] - cycle < 0 || seen_time[index] - cycle > 1)
                fail($sformatf("%s: row %0d event_time %0d, fired in cycle %0d", name, row,
                               seen_time[index], cycle));
        end

        // photocurrent order of the firings
        for (int a = 0; a < ROWS; a++)
            for (int b = 0; b < ROWS; b++)
                if (!skip[a] && !skip[b] && fired[a] && fired[b] &&
                    model.photocurrent[a] > model.photocurrent[b] && fire_at[a] > fire_at[b])
                    fail($sformatf("%s: row %0d (%0.3g A) fired after row %0d (%0.3g A)", name,
                                   a, model.photocurrent[a], b, model.photocurrent[b]));

        if (frames != 1)
            fail($sformatf("%s: %0d frames ran", name, frames));
        if (model.locked !== '1)
            fail($sformatf("%s: pixels left unlocked (%b)", name, model.locked));
    endtask

    // A locked pixel delivers its photocurrent into V_EH.
    task automatic check_harvest(input string name);
        real total = 0.0;
        for (int row = 0; row < ROWS; row++)
            total += model.photocurrent[row];
        if (total > 0.0 && (model.veh_current < 0.95 * total || model.veh_current > 1.05 * total))
            fail($sformatf("%s: %0.3g A into V_EH, photocurrents sum to %0.3g A", name,
                           model.veh_current, total));
    endtask

    // The column bench's currents, 50 pA to 5 nA log-spaced and shuffled,
    // with 500 pA in place of 428.8 pA.
    real column_set [ROWS] = '{7.924e-10, 9.239e-11, 3.678e-09, 2.321e-10,
                               1.464e-09, 5.000e-11, 5.000e-10, 2.706e-09,
                               1.256e-10, 5.000e-09, 3.155e-10, 6.797e-11,
                               1.077e-09, 1.707e-10, 1.991e-09, 5.830e-10};
    // ---------------------------------------------------------------- frame runner
    realtime frame_length;

    task automatic run_frame(input string name);
        realtime began;
        clear_record();
        wait (ready);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        began = $realtime;
        fork
            begin
                @(posedge frame_done);
                frame_length = $realtime - frame_start;
                repeat (8) @(posedge clk);
            end
            begin
                #(FRAME_BOUND);
                fail($sformatf("%s: frame did not end within %0.1f ms", name, FRAME_BOUND / 1.0e6));
            end
        join_any
        disable fork;
    endtask

    real amps [ROWS];

    task automatic set_currents;
        for (int row = 0; row < ROWS; row++)
            model.photocurrent[row] = amps[row];
    endtask

    task automatic column_currents;
        for (int row = 0; row < ROWS; row++)
            amps[row] = column_set[row];
    endtask

    task automatic power_up;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- trim runner
    // count[k] is the reference row's event_time in a frame at code k, the
    // same clock count that the search compares, up to a fixed latency.
    int count [16];

    task automatic run_trim(input string name, input int target, output int code);
        trim_target = 16'(target);
        wait (ready);
        @(posedge clk) trim_start <= 1'b1;
        @(posedge clk) trim_start <= 1'b0;
        // trim_done stays high from the last search until this one starts
        fork
            begin
                wait (!trim_done);
                wait (trim_done);
            end
            begin
                #(TRIM_BOUND);
                fail($sformatf("%s: search did not end within %0.1f ms", name, TRIM_BOUND / 1.0e6));
            end
        join_any
        disable fork;
        code = trim_code;
        for (int row = 1; row < ROWS; row++)
            if (model.fire_count[row] != 0)
                fail($sformatf("%s: row %0d fired during the search", name, row));
        repeat (8) @(posedge clk);
    endtask

    // ---------------------------------------------------------------- cases
    int  code, best, reached;
    int  rst_frames;

    initial begin
        failures = 0;
        column_currents();
        set_currents();
        power_up();

        // column frame
        run_frame("column");
        score("column", '0);
        check_harvest("column");

        // rows 3 and 9, and rows 4, 5 and 6, firing in the same cycle
        column_currents();
        amps[3] = 1.0e-9;  amps[9] = 1.0e-9;
        amps[4] = 3.0e-10; amps[5] = 3.0e-10; amps[6] = 3.0e-10;
        set_currents();
        run_frame("same cycle");
        score("same cycle", '0);
        if (sample_edge[3] != sample_edge[9] || sample_edge[4] != sample_edge[6])
            fail("same cycle: equal currents did not fire in the same cycle");

        // rows 2, 7 and 12 firing while row 9 is served
        column_currents();
        amps[9] = 5.0e-9; amps[2] = 4.6e-9; amps[7] = 4.3e-9; amps[12] = 4.0e-9;
        set_currents();
        run_frame("while served");
        score("while served", '0);

        // row 6 never fires: the frame ends at the time-out, with row 6
        // locked and not reported
        column_currents();
        amps[6] = 0.0;
        set_currents();
        run_frame("never fires");
        score("never fires", 16'h0040);
        if (fired[6] || reported[6] != 0)
            fail($sformatf("never fires: row 6 fired %0d, reported %0d", fired[6], reported[6]));
        if (frame_length < 65.5e6)
            fail($sformatf("never fires: frame ended after %0.3f ms, before the time-out", frame_length / 1.0e6));

        // row 11's line stuck low once it has fired: served once and flagged
        column_currents();
        set_currents();
        fork
            begin
                @(negedge reset);
                wait (fired[11]);
                stuck[11] = 1'b1;
            end
        join_none
        run_frame("stuck low");
        disable fork;
        stuck = '0;
        score("stuck low", 16'h0800);
        if (reported[11] != 1 || flagged[11] != 1)
            fail($sformatf("stuck low: row 11 reported %0d, flagged %0d", reported[11], flagged[11]));

        // start again mid-frame: one frame only
        column_currents();
        set_currents();
        clear_record();
        wait (ready);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        #(800.0e3);
        @(posedge clk) start <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b0;
        @(posedge frame_done);
        repeat (8) @(posedge clk);
        score("start mid-frame", '0);

        // rst_n mid-frame: harvest at once, then a clean frame
        clear_record();
        wait (ready);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        #(900.0e3);
        rst_n = 1'b0;
        #(10.0);
        if (lock_row !== '1 || lock_col !== 1'b1 || reset !== 1'b0 || ack_row !== '0 || event_valid !== 1'b0)
            fail("rst_n mid-frame: outputs not harvesting while rst_n is low");
        repeat (3) @(posedge clk);
        #(10.0);
        if (model.locked !== '1)
            fail($sformatf("rst_n mid-frame: pixels not locked in reset (%b)", model.locked));
        rst_n = 1'b1;
        run_frame("after rst_n");
        score("after rst_n", '0);

        // counts of the reference row over the codes, uniform 500 pA
        for (int row = 0; row < ROWS; row++)
            amps[row] = 5.0e-10;
        set_currents();
        for (int k = 0; k < 16; k++) begin
            fuse_code = 4'(k);
            run_frame($sformatf("code %0d", k));
            count[k] = -1;
            for (int index = 0; index < events && index < 64; index++)
                if (seen[index] == 0)
                    count[k] = seen_time[index];
            if (k > 0 && count[k] <= count[k - 1])
                fail($sformatf("code %0d: count %0d not above code %0d's %0d", k, count[k], k - 1, count[k - 1]));
        end
        fuse_code = 4'd8;
        $display("logic_tb: reference counts %0d at code 0, %0d at code 8, %0d at code 15",
                 count[0], count[8], count[15]);

        // trim search at a reachable target
        run_trim("trim 400", 400, code);
        best = 0;
        for (int k = 1; k < 16; k++)
            if ((count[k] - 400) ** 2 < (count[best] - 400) ** 2)
                best = k;
        reached = count[code] - 400;
        if (reached < 0) reached = -reached;
        if (reached > ((count[best] - 400) < 0 ? 400 - count[best] : count[best] - 400) + 2)
            fail($sformatf("trim 400: code %0d (count %0d), best code %0d (count %0d)",
                           code, count[code], best, count[best]));
        $display("logic_tb: trim 400 gave code %0d, count %0d", code, count[code]);

        // targets out of reach end at the ends of the range
        run_trim("trim 100", 100, code);
        if (code != 0)
            fail($sformatf("trim 100: code %0d, expected 0", code));
        run_trim("trim 5000", 5000, code);
        if (code != 15)
            fail($sformatf("trim 5000: code %0d, expected 15", code));

        // a frame after the searches runs at fuse_code
        column_currents();
        set_currents();
        run_frame("after trim");
        score("after trim", '0);
        if (vth_code !== fuse_code)
            fail($sformatf("after trim: vth_code %0d, fuse_code %0d", vth_code, fuse_code));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(CASES_BOUND);
        $display("logic_tb: cases not finished within %0.1f ms", CASES_BOUND / 1.0e6);
        $fatal(1);
    end

endmodule
