// ----------------------------------------------------------------
// column_ctrl.sv    dome-spike column readout and frame control
// ----------------------------------------------------------------

`timescale 1ns / 1ps

// A trim trial holds reset for TRIM_SETTLE_CYCLES, which covers the tap's
// recovery at slow from every code step of the search to 0.5% of the swing.
module column_ctrl #(
    parameter int ROWS               = 16,
    parameter int RESET_CYCLES       = 8,
    parameter int LOCK_CYCLES        = 2,
    parameter int CHARGE_CYCLES      = 2,
    parameter int QUIET_CYCLES       = 4,
    parameter int WAIT_CYCLES        = 32,
    parameter int SETTLE_CYCLES      = 1048576,
    parameter int TRIM_SETTLE_CYCLES = 16384,
    parameter logic [3:0]  RESET_CODE    = 4'd8,
    parameter logic [15:0] FRAME_TIMEOUT = 16'hFFFF
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  trim_start,
    input  logic [15:0]           trim_target,
    input  logic [3:0]            fuse_code,
    input  logic [ROWS-1:0]       req_row,
    input  logic                  req_col,
    output logic                  reset,
    output logic [ROWS-1:0]       precharge_row,
    output logic                  precharge_col,
    output logic                  lock_col,
    output logic [ROWS-1:0]       ack_row,
    output logic [ROWS-1:0]       lock_row,
    output logic [3:0]            vth_code,
    output logic                  ready,
    output logic                  event_valid,
    output logic [3:0]            event_addr,
    output logic [15:0]           event_time,
    output logic                  event_flag,
    output logic                  frame_done,
    output logic [3:0]            trim_code,
    output logic                  trim_done
);

    typedef enum logic [3:0] {
        HARVEST, UNLOCK, RESET, SCAN, GRANT, LOCK, CHARGE, RELEASE,
        TRIM_UNLOCK, TRIM_RESET, TRIM_COUNT
    } state_t;

    // Samples of a line reach row_sync and col_sync this many cycles after
    // they are taken.
    localparam int SYNC_DEPTH = 2;

    state_t state;

    // ---------------------------------------------------------------- reset release
    logic rst_meta, rst_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    wire rst_local_n = rst_sync;

    // ---------------------------------------------------------------- input synchronisers
    logic [ROWS-1:0] row_meta, row_sync, row_last;
    logic            col_meta, col_sync;
    logic            start_meta, start_sync, start_last;
    logic            trim_meta, trim_sync, trim_last;

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            row_meta   <= '0;
            row_sync   <= '0;
            row_last   <= '0;
            col_meta   <= 1'b0;
            col_sync   <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            trim_meta  <= 1'b0;
            trim_sync  <= 1'b0;
            trim_last  <= 1'b0;
        end else begin
            row_meta   <= req_row;
            row_sync   <= row_meta;
            row_last   <= row_sync;
            col_meta   <= req_col;
            col_sync   <= col_meta;
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            trim_meta  <= trim_start;
            trim_sync  <= trim_meta;
            trim_last  <= trim_sync;
        end
    end

    wire [ROWS-1:0] row_rise   = row_sync & ~row_last;
    wire            start_rise = start_sync & ~start_last;
    wire            trim_rise  = trim_sync & ~trim_last;

    // ---------------------------------------------------------------- frame timer
    // The timer reads k from the k-th edge after reset falls. A request
    // first sampled at edge k is seen SYNC_DEPTH edges later, when the timer
    // reads k + 1, so its stamp is the timer less one.
    logic [15:0] timer;
    wire         timed_out = (timer == FRAME_TIMEOUT);
    wire         running   = (state == SCAN) || (state == GRANT) || (state == LOCK) ||
                             (state == CHARGE) || (state == RELEASE);
    wire         counting  = running || (state == TRIM_COUNT);
    wire [15:0]  stamp     = (timer == 16'd0) ? 16'd0 : timer - 16'd1;

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n)
            timer <= '0;
        else if (state == RESET || state == TRIM_RESET)
            timer <= '0;
        else if (counting && !timed_out)
            timer <= timer + 16'd1;
    end

    // ---------------------------------------------------------------- per-row event times
    // Rows are taken up to the time-out, and a row pending then is still served.
    logic [15:0]     row_time [ROWS];
    logic [ROWS-1:0] pending, served;

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            pending <= '0;
            for (int row = 0; row < ROWS; row++)
                row_time[row] <= '0;
        end else if (state == RESET) begin
            pending <= '0;
        end else if (running && !timed_out) begin
            for (int row = 0; row < ROWS; row++)
                if (row_rise[row] && !pending[row] && !served[row]) begin
                    pending[row]  <= 1'b1;
                    row_time[row] <= stamp;
                end
        end
    end

    // ---------------------------------------------------------------- oldest pending row
    logic [3:0]  oldest;
    logic        any_pending;
    logic [15:0] oldest_time;

    always_comb begin
        oldest      = '0;
        oldest_time = '1;
        any_pending = 1'b0;
        for (int row = 0; row < ROWS; row++)
            if (pending[row] && !served[row] && (!any_pending || row_time[row] < oldest_time)) begin
                oldest      = row[3:0];
                oldest_time = row_time[row];
                any_pending = 1'b1;
            end
    end

    // ---------------------------------------------------------------- power-up hold
    // Start is held off until the ladder and V_th line have settled from a
    // supply ramp.
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

    logic [SETTLE_BITS-1:0] settle;
    wire settled = (settle == SETTLE_CYCLES[SETTLE_BITS-1:0]);

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n)
            settle <= '0;
        else if (!settled)
            settle <= settle + 1'b1;
    end

    // ---------------------------------------------------------------- trim trial timing
    // The reference's request is first sampled at edge k and reaches row_sync
    // at edge k + 1, where the timer reads k + 1. Taking SYNC_DEPTH - 1 off
    // gives the edge that first sampled it, as event_time does in frames.
    localparam logic [15:0] TRIM_LATENCY   = 16'(SYNC_DEPTH - 1);
    localparam int          TRIM_WAIT_BITS = $clog2(TRIM_SETTLE_CYCLES + 1);
    localparam logic [TRIM_WAIT_BITS-1:0] TRIM_WAIT_LAST   = TRIM_WAIT_BITS'(TRIM_SETTLE_CYCLES - 1);
    localparam logic [TRIM_WAIT_BITS-1:0] TRIM_CHARGE_FROM = TRIM_WAIT_BITS'(TRIM_SETTLE_CYCLES - CHARGE_CYCLES);

    logic [TRIM_WAIT_BITS-1:0] trim_wait;

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n)
            trim_wait <= '0;
        else if (state == TRIM_RESET)
            trim_wait <= trim_wait + 1'b1;
        else
            trim_wait <= '0;
    end

    // ---------------------------------------------------------------- trim search state
    // A higher code gives a lower V_th and a longer count, so a bit is kept
    // while the count does not exceed the target. The last kept trial then
    // ran at the result code and the last dropped one at the code above it,
    // so both counts of the final choice are already measured. Only when
    // every bit is dropped does an extra trial (last_trial) measure code 0.
    // A reference that never fires counts as the top count.
    logic [3:0]  probe, search_code;
    logic        last_trial;
    logic [15:0] low_count, high_count;
    logic        low_valid, high_valid;

    wire         trial_over = (state == TRIM_COUNT) && (row_rise[0] || timed_out);
    wire [15:0]  measured   = !row_rise[0]          ? 16'hFFFF :
                              (timer > TRIM_LATENCY) ? timer - TRIM_LATENCY : 16'd0;
    wire         keep       = (measured <= trim_target);
    wire [3:0]   kept_code  = keep ? search_code : search_code & ~probe;
    wire         no_count   = !keep && !low_valid && (kept_code == 4'd0) && !last_trial;
    wire         low_ok     = last_trial ? keep : (keep || low_valid);
    wire         high_ok    = last_trial ? high_valid : (!keep || high_valid);
    wire [15:0]  low_final  = keep ? measured : low_count;
    wire [15:0]  high_final = (keep || last_trial) ? high_count : measured;
    wire [3:0]   pick_code  = (!low_ok || !high_ok || (trim_target - low_final <= high_final - trim_target))
                              ? kept_code : kept_code + 4'd1;

    // ---------------------------------------------------------------- frame sequence
    localparam logic [5:0] RESET_LAST  = 6'(RESET_CYCLES - 1);
    localparam logic [5:0] LOCK_LAST   = 6'(LOCK_CYCLES - 1);
    localparam logic [5:0] CHARGE_LAST = 6'(CHARGE_CYCLES - 1);
    localparam logic [5:0] CHARGE_FROM = 6'(RESET_CYCLES - CHARGE_CYCLES);
    localparam logic [5:0] QUIET_LAST  = 6'(QUIET_CYCLES - 1);
    localparam logic [5:0] WAIT_LAST   = 6'(WAIT_CYCLES - 1);
    localparam logic [5:0] SYNC_COUNT  = 6'(SYNC_DEPTH);

    logic [3:0] row;
    logic [5:0] count, quiet;
    logic       armed, flag;
    wire        all_served = &served;
    wire        line_busy  = row_sync[row] || col_sync;
    wire        released   = (count >= SYNC_COUNT) && !line_busy && (quiet == QUIET_LAST);

    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            state       <= HARVEST;
            row         <= '0;
            count       <= '0;
            quiet       <= '0;
            armed       <= 1'b0;
            flag        <= 1'b0;
            served      <= '0;
            vth_code    <= RESET_CODE;
            event_valid <= 1'b0;
            event_addr  <= '0;
            event_time  <= '0;
            event_flag  <= 1'b0;
            frame_done  <= 1'b0;
            probe       <= '0;
            search_code <= '0;
            last_trial  <= 1'b0;
            low_count   <= '0;
            high_count  <= '0;
            low_valid   <= 1'b0;
            high_valid  <= 1'b0;
            trim_code   <= RESET_CODE;
            trim_done   <= 1'b0;
        end else begin
            event_valid <= 1'b0;
            event_flag  <= 1'b0;
            frame_done  <= 1'b0;
            count       <= count + 1'b1;

            case (state)
                // A start edge during the power-up hold is kept until the
                // hold ends. Edges during a frame are ignored.
                HARVEST:
                    if (armed && settled) begin
                        state     <= UNLOCK;
                        count     <= '0;
                        armed     <= 1'b0;
                        vth_code  <= fuse_code;
                        trim_done <= 1'b0;
                    end else if (start_rise) begin
                        armed <= 1'b1;
                    end else if (trim_rise && settled) begin
                        state       <= TRIM_UNLOCK;
                        probe       <= 4'b1000;
                        search_code <= 4'b1000;
                        vth_code    <= 4'b1000;
                        last_trial  <= 1'b0;
                        low_valid   <= 1'b0;
                        high_valid  <= 1'b0;
                        trim_done   <= 1'b0;
                    end

                UNLOCK: begin
                    state  <= RESET;
                    count  <= '0;
                    served <= '0;
                end

                RESET:
                    if (count == RESET_LAST)
                        state <= SCAN;

                SCAN:
                    if (any_pending) begin
                        state <= GRANT;
                        row   <= oldest;
                        count <= '0;
                        flag  <= 1'b0;
                    end else if (timed_out || all_served) begin
                        state      <= HARVEST;
                        frame_done <= 1'b1;
                    end

                // Only samples taken after ack_row rose count. A row with no
                // column request is locked anyway and flagged.
                GRANT:
                    if (count >= SYNC_COUNT && col_sync) begin
                        state <= LOCK;
                        count <= '0;
                    end else if (count == WAIT_LAST) begin
                        state <= LOCK;
                        count <= '0;
                        flag  <= 1'b1;
                    end

                LOCK:
                    if (count == LOCK_LAST) begin
                        state <= CHARGE;
                        count <= '0;
                    end

                CHARGE: begin
                    quiet <= '0;
                    if (count == CHARGE_LAST) begin
                        state <= RELEASE;
                        count <= '0;
                    end
                end

                // Release needs QUIET_CYCLES released samples in a row, all
                // taken after precharge ended, because a line still pulled
                // low reads released while it is precharged and for as long
                // as the pixel takes to pull it down again.
                RELEASE: begin
                    if (count >= SYNC_COUNT)
                        quiet <= line_busy ? '0 : quiet + 1'b1;
                    if (released || count == WAIT_LAST) begin
                        state       <= SCAN;
                        served[row] <= 1'b1;
                        event_valid <= 1'b1;
                        event_addr  <= row;
                        event_time  <= row_time[row];
                        event_flag  <= flag || !released;
                    end
                end

                // One trial: locks drop, reset holds while the ladder and the
                // V_th line settle on the trial code, then only the reference
                // senses until its request or the time-out.
                TRIM_UNLOCK:
                    state <= TRIM_RESET;

                TRIM_RESET:
                    if (trim_wait == TRIM_WAIT_LAST)
                        state <= TRIM_COUNT;

                TRIM_COUNT:
                    if (trial_over) begin
                        if (keep) begin
                            low_count <= measured;
                            low_valid <= 1'b1;
                        end else if (!last_trial) begin
                            high_count <= measured;
                            high_valid <= 1'b1;
                        end

                        if (!last_trial && probe != 4'b0001) begin
                            state       <= TRIM_UNLOCK;
                            probe       <= probe >> 1;
                            search_code <= kept_code | (probe >> 1);
                            vth_code    <= kept_code | (probe >> 1);
                        end else if (no_count) begin
                            state       <= TRIM_UNLOCK;
                            last_trial  <= 1'b1;
                            search_code <= 4'd0;
                            vth_code    <= 4'd0;
                        end else begin
                            state     <= HARVEST;
                            trim_code <= pick_code;
                            vth_code  <= pick_code;
                            trim_done <= 1'b1;
                        end
                    end

                default:
                    state <= HARVEST;
            endcase
        end
    end

    // ---------------------------------------------------------------- outputs
    // Locks drop one cycle ahead of reset so that no latch is set as reset falls.
    // After an event only the served row's line and the column line are
    // precharged, so that rows still waiting keep their lines low.
    wire charge_all = ((state == RESET) && (count >= CHARGE_FROM)) ||
                      ((state == TRIM_RESET) && (trim_wait >= TRIM_CHARGE_FROM));

    always_comb begin
        reset         = (state == RESET) || (state == TRIM_RESET);
        precharge_row = {ROWS{charge_all}};
        precharge_col = charge_all || (state == CHARGE);
        if (state == CHARGE)
            precharge_row[row] = 1'b1;
        ack_row   = '0;
        lock_row  = '0;
        lock_col  = 1'b0;
        ready     = (state == HARVEST) && settled;

        case (state)
            HARVEST: begin
                lock_row = '1;
                lock_col = 1'b1;
            end
            GRANT:
                ack_row[row] = 1'b1;
            LOCK: begin
                ack_row[row]  = 1'b1;
                lock_row[row] = 1'b1;
                lock_col      = 1'b1;
            end
            // Every row but the reference is locked again once reset falls.
            TRIM_COUNT: begin
                lock_row    = '1;
                lock_row[0] = 1'b0;
                lock_col    = 1'b1;
            end
            default: ;
        endcase
    end

endmodule
