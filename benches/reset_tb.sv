// ----------------------------------------------------------------
// reset_tb.sv    column_ctrl outputs known after rst_n
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int ROWS       = 16;
    localparam int HOLD       = 64;
    localparam int AFTER      = 200;
    localparam int PATTERNS   = 6;

    logic            clk = 1'b0, rst_n = 1'b1;
    logic            start, trim_start, req_col;
    logic [3:0]      fuse_code;
    logic [15:0]     trim_target;
    logic [ROWS-1:0] req_row;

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

    always #500 clk = ~clk;

    // ---------------------------------------------------------------- input patterns
    // Unknown, low, high, and fixed-seed random inputs, each held through
    // reset and the cycles after it.
    int seed = 20261221;

    task automatic drive(input int pattern);
        case (pattern)
            0: begin
                start = 1'bx;  trim_start = 1'bx;  req_col = 1'bx;
                fuse_code = 'x; trim_target = 'x;  req_row = 'x;
            end
            1: begin
                start = 1'b0;  trim_start = 1'b0;  req_col = 1'b0;
                fuse_code = '0; trim_target = '0;  req_row = '0;
            end
            2: begin
                start = 1'b1;  trim_start = 1'b1;  req_col = 1'b1;
                fuse_code = '1; trim_target = '1;  req_row = '1;
            end
            3: begin
                start = 1'bz;  trim_start = 1'bz;  req_col = 1'bz;
                fuse_code = 'z; trim_target = 'z;  req_row = 'z;
            end
            default: begin
                start       = $random(seed);
                trim_start  = $random(seed);
                req_col     = $random(seed);
                fuse_code   = $random(seed);
                trim_target = $random(seed);
                req_row     = $random(seed);
            end
        endcase
    endtask

    // ---------------------------------------------------------------- port checks
    // Each port is tested on its own: $isunknown on a concatenation gave
    // inconsistent answers in this Icarus.
    int unknown_outputs, checks;

    task automatic check(input string when_name, input int pattern);
        string bad = "";
        if ($isunknown(reset))         bad = {bad, " reset"};
        if ($isunknown(precharge_row)) bad = {bad, " precharge_row"};
        if ($isunknown(precharge_col)) bad = {bad, " precharge_col"};
        if ($isunknown(lock_col))      bad = {bad, " lock_col"};
        if ($isunknown(ack_row))       bad = {bad, " ack_row"};
        if ($isunknown(lock_row))      bad = {bad, " lock_row"};
        if ($isunknown(vth_code))      bad = {bad, " vth_code"};
        if ($isunknown(ready))         bad = {bad, " ready"};
        if ($isunknown(event_valid))   bad = {bad, " event_valid"};
        if ($isunknown(event_addr))    bad = {bad, " event_addr"};
        if ($isunknown(event_time))    bad = {bad, " event_time"};
        if ($isunknown(event_flag))    bad = {bad, " event_flag"};
        if ($isunknown(frame_done))    bad = {bad, " frame_done"};
        if ($isunknown(trim_code))     bad = {bad, " trim_code"};
        if ($isunknown(trim_done))     bad = {bad, " trim_done"};
        checks++;
        if (bad != "") begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("reset_tb: pattern %0d %s at %0t ns, unknown:%s", pattern, when_name, $time, bad);
        end
    endtask

    // The column must harvest while rst_n is low and through the power-up
    // hold after it (every lock line high, no reset, no grant). A start or
    // trim_start held high may begin a frame or a search after the hold.
    int harvest_failures;

    task automatic check_harvest(input int pattern);
        if (lock_row !== '1 || lock_col !== 1'b1 || reset !== 1'b0 || ack_row !== '0) begin
            harvest_failures++;
            if (harvest_failures <= 10)
                $display("reset_tb: pattern %0d at %0t ns not harvesting", pattern, $time);
        end
    endtask

    // ---------------------------------------------------------------- sequence
    // rst_n falls at a point of the clock that moves with the pattern, and
    // outputs are read on both clock edges from then on.
    initial begin
        drive(0);
        #1;
        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            drive(pattern);
            #(137 * pattern + 11);
            rst_n = 1'b0;
            #1;
            check("as rst_n falls", pattern);
            check_harvest(pattern);
            repeat (4) begin
                @(posedge clk) #1 check("in reset", pattern);
                check_harvest(pattern);
            end
            rst_n = 1'b1;
            for (int cycle = 0; cycle < AFTER; cycle++) begin
                @(posedge clk) #1 check("after reset", pattern);
                @(negedge clk) #1 check("after reset", pattern);
                if (cycle < HOLD)
                    check_harvest(pattern);
            end
        end

        if (checks < PATTERNS * (AFTER * 2 + 5)) begin
            $display("reset_tb: only %0d checks ran", checks);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_harvest_failures = %0d", harvest_failures);
        $finish;
    end

endmodule
