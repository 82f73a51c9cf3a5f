// ----------------------------------------------------------------
// model_frame_tb.sv    one frame of the column model and controller
// ----------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus 13 cannot pass a top-level parameter on to a string parameter of
// an instance, so the parameter file comes in as a macro. The currents,
// 16 numbers in amperes, come from +currents=FILE, and +fuse_code=N sets
// the fused code (0 to 15, default 8).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif

module model_frame_tb;
    localparam int  ROWS       = 16;
    localparam real CLOCK_NS   = 1000.0;
    localparam real TIMEOUT_NS = 70.0e6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        reset, precharge_col, lock_col, ready, event_valid, event_flag, frame_done;
    logic [15:0] req_row, ack_row, lock_row, precharge_row, event_time;
    logic        req_col;
    logic [3:0]  vth_code, event_addr;
    logic [3:0]  fuse_code = 4'd8;

    always #(CLOCK_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------- column and controller
    column_model #(.PARAM_FILE(`MODEL_PARAMS)) column (
        .reset         (reset),
        .ack_row       (ack_row),
        .lock_row      (lock_row),
        .lock_col      (lock_col),
        .precharge_row (precharge_row),
        .precharge_col (precharge_col),
        .vth_code      (vth_code),
        .req_row       (req_row),
        .req_col       (req_col)
    );

    // The trim ports exist only in later versions of column_ctrl, so the
    // bench defines COLUMN_CTRL_TRIM when the source declares them.
    column_ctrl #(.SETTLE_CYCLES(16)) controller (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .fuse_code     (fuse_code),
`ifdef COLUMN_CTRL_TRIM
        .trim_start    (1'b0),
        .trim_target   (16'd400),
        .trim_code     (),
        .trim_done     (),
`endif
        .req_row       (req_row),
        .req_col       (req_col),
        .reset         (reset),
        .precharge_row (precharge_row),
        .precharge_col (precharge_col),
        .lock_col      (lock_col),
        .ack_row       (ack_row),
        .lock_row      (lock_row),
        .vth_code      (vth_code),
        .ready         (ready),
        .event_valid   (event_valid),
        .event_addr    (event_addr),
        .event_time    (event_time),
        .event_flag    (event_flag),
        .frame_done    (frame_done)
    );

    // ---------------------------------------------------------------- photocurrents
    initial begin
        int    file, count;
        real   value;
        string path;
        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "model_frame_tb: no +currents=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_frame_tb: no current file %s", path);
        for (int row = 0; row < ROWS; row++) begin
            count = $fscanf(file, "%f", value);
            if (count != 1)
                $fatal(1, "model_frame_tb: %s holds fewer than %0d currents", path, ROWS);
            column.photocurrent[row] = value;
        end
        $fclose(file);
    end

    // ---------------------------------------------------------------- fuse code
    // Read as text, because %d takes the leading digits of a garbled value.
    initial begin
        string text;
        int    code;
        if ($value$plusargs("fuse_code=%s", text)) begin
            code = 0;
            if (text.len() == 0 || text.len() > 2)
                $fatal(1, "model_frame_tb: +fuse_code=%s is not a code from 0 to 15", text);
            for (int place = 0; place < text.len(); place++) begin
                if (text[place] < "0" || text[place] > "9")
                    $fatal(1, "model_frame_tb: +fuse_code=%s is not a code from 0 to 15", text);
                code = 10 * code + (text[place] - "0");
            end
            if (code > 15)
                $fatal(1, "model_frame_tb: +fuse_code=%s is not a code from 0 to 15", text);
            fuse_code = code[3:0];
        end
    end

    // ---------------------------------------------------------------- stimulus
    initial begin
        #(2 * CLOCK_NS) rst_n = 1'b1;
        #(40 * CLOCK_NS) start = 1'b1;
        #(4 * CLOCK_NS) start = 1'b0;
    end

    // ---------------------------------------------------------------- records
    // T_int runs from reset release to each row's first request.
    real release_ns = -1.0;
    bit  [ROWS-1:0] seen = '0;

    always @(negedge reset)
        release_ns = $realtime;

    for (genvar r = 0; r < ROWS; r++) begin : record
        always @(posedge req_row[r])
            if (release_ns >= 0.0 && !seen[r]) begin
                seen[r] = 1'b1;
                $display("model_tint %0d %.3f", r, $realtime - release_ns);
            end
    end

    always @(posedge clk)
        if (event_valid)
            $display("model_event %0d %0d %0d", event_addr, event_time, event_flag);

    initial begin
        bit done;
        done = 1'b0;
        wait (release_ns >= 0.0);
        fork
            begin
                @(posedge frame_done);
                done = 1'b1;
            end
            #(TIMEOUT_NS);
        join_any
        $display("model_frame_ns %.3f", $realtime - release_ns);
        $display("model_done %0d", done);
        $finish;
    end

endmodule
