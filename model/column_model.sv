// ----------------------------------------------------------------
// column_model.sv    real-number model of the 16-pixel column
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module column_model #(parameter string PARAM_FILE = "") (
    input  logic        reset,
    input  logic [15:0] ack_row,
    input  logic [15:0] lock_row,
    input  logic        lock_col,
    input  logic [15:0] precharge_row,
    input  logic        precharge_col,
    input  logic [3:0]  vth_code,
    output logic [15:0] req_row,   // high while the row's pixel requests, as column_ctrl reads it (after the shifter)
    output logic        req_col
);
    // photocurrent starts at 0.0 as every real does. It is not cleared in an
    // initial block, which could run after the testbench has set it.
    real photocurrent [16];        // amperes, set by a testbench through a hierarchical reference
    real veh_current;              // amperes into V_EH from the locked pixels
    int  fire_count [16];          // firings since the last reset, for scoreboards
    logic [15:0] locked;           // latch state of each pixel

    localparam int ROWS       = 16;
    localparam int CODES      = 16;
    localparam int MAX_POINTS = 8;

    // ---------------------------------------------------------------- parameters
    // Defaults are the tt fit of the model bench, from the run
    // `signoff sim signoff/dome_spike.toml model --corner tt` of commit
    // 23d680b on the drawn pixel. Voltages in V, C_int in F, currents in A,
    // slopes in V/s and delays in s. PARAM_FILE overrides every one of them.
    real vdd_pix      = 0.45;
    real c_int        = 1.09317e-12;
    real leakage      = 7.23272e-14;   // off V_n while sensing, adds to the photocurrent
    real row_delay    = 8.673e-08;     // row line starting to fall to req_row
    real col_delay    = 6.545e-08;     // ack_row to req_col
    int  delay_points = 4;
    real vth_level        [CODES];     // threshold line at each code, tap plus buffer offset
    real slope_point      [MAX_POINTS];
    real comparator_delay [MAX_POINTS];   // V_n crossing V_th to the row line starting to fall

    // The comparator trips up to a few millivolts above the line, so at
    // slow slopes its delay is negative.
    initial begin
        vth_level = '{0.290913, 0.286289, 0.281664, 0.277041, 0.272417, 0.267794, 0.263171, 0.258548,
                      0.253926, 0.249304, 0.244682, 0.240061, 0.235441, 0.23082,  0.226201, 0.221581};
        slope_point      = '{4.64002, 45.8047, 457.452, 4573.92, 0.0, 0.0, 0.0, 0.0};
        comparator_delay = '{-0.000401406, -1.28646e-05, 3.24683e-05, 2.37483e-05, 0.0, 0.0, 0.0, 0.0};
        locked = '0;
        if (PARAM_FILE != "")
            read_parameters(PARAM_FILE);
    end

    // ---------------------------------------------------------------- parameter file
    // One "name value" pair a line. Blank lines and lines starting with #
    // are skipped; anything else that does not read as a known name and one
    // number stops the run, as does a name that is missing. The number is
    // checked character by character because $sscanf counts differ between
    // Icarus and Verilator once the input runs out.
    function automatic bit is_number(input string text);
        bit digit = 1'b0;
        for (int index = 0; index < text.len(); index++) begin
            if (text[index] >= "0" && text[index] <= "9")
                digit = 1'b1;
            else if (text[index] != "+" && text[index] != "-" && text[index] != "."
                     && text[index] != "e" && text[index] != "E")
                return 1'b0;
        end
        return digit;
    endfunction

    function automatic string first_character(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r")
                return line.substr(index, index);
        return "";
    endfunction

    task automatic read_parameters(input string path);
        int    file, index;
        string line, name, text, extra;
        real   value;
        bit    seen_vdd, seen_cint, seen_leakage, seen_row, seen_col, seen_points;
        bit    seen_vth [CODES];
        bit    seen_slope [MAX_POINTS];
        bit    seen_delay [MAX_POINTS];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: no parameter file %s", path);
        {seen_vdd, seen_cint, seen_leakage, seen_row, seen_col, seen_points} = '0;
        foreach (seen_vth[code]) seen_vth[code] = 1'b0;
        foreach (seen_slope[point]) begin
            seen_slope[point] = 1'b0;
            seen_delay[point] = 1'b0;
        end

        while ($fgets(line, file) != 0) begin
            if (first_character(line) == "" || first_character(line) == "#")
                continue;
            if ($sscanf(line, "%s %s", name, text) != 2 || $sscanf(line, "%s %s %s", name, text, extra) == 3
                    || !is_number(text))
                $fatal(1, "column_model: garbled line in %s: %s", path, line);
            void'($sscanf(text, "%f", value));
            index = -1;
            for (int code = 0; code < CODES; code++)
                if (name == $sformatf("vth_%0d", code)) begin
                    vth_level[code] = value;
                    seen_vth[code]  = 1'b1;
                    index = code;
                end
            for (int point = 0; point < MAX_POINTS; point++) begin
                if (name == $sformatf("slope_%0d", point)) begin
                    slope_point[point] = value;
                    seen_slope[point]  = 1'b1;
                    index = point;
                end
                if (name == $sformatf("comparator_delay_%0d", point)) begin
                    comparator_delay[point] = value;
                    seen_delay[point]       = 1'b1;
                    index = point;
                end
            end
            if (index >= 0)
                continue;
            if (name == "vdd_pix") begin
                vdd_pix  = value;
                seen_vdd = 1'b1;
            end else if (name == "c_int") begin
                c_int     = value;
                seen_cint = 1'b1;
            end else if (name == "leakage") begin
                leakage      = value;
                seen_leakage = 1'b1;
            end else if (name == "row_delay") begin
                row_delay = value;
                seen_row  = 1'b1;
            end else if (name == "col_delay") begin
                col_delay = value;
                seen_col  = 1'b1;
            end else if (name == "delay_points") begin
                delay_points = int'(value);
                seen_points  = 1'b1;
                if (value != delay_points || delay_points < 2 || delay_points > MAX_POINTS)
                    $fatal(1, "column_model: delay_points %g in %s is not 2 to %0d", value, path, MAX_POINTS);
            end else begin
                $fatal(1, "column_model: unknown name %s in %s", name, path);
            end
        end
        $fclose(file);

        if (!(seen_vdd && seen_cint && seen_leakage && seen_row && seen_col && seen_points))
            $fatal(1, "column_model: %s lacks vdd_pix, c_int, leakage, row_delay, col_delay or delay_points", path);
        foreach (seen_vth[code])
            if (!seen_vth[code])
                $fatal(1, "column_model: %s has no vth_%0d", path, code);
        for (int point = 0; point < delay_points; point++) begin
            if (!seen_slope[point] || !seen_delay[point])
                $fatal(1, "column_model: %s has no slope_%0d or comparator_delay_%0d", path, point, point);
            if (slope_point[point] <= 0.0 || (point > 0 && slope_point[point] <= slope_point[point - 1]))
                $fatal(1, "column_model: slopes in %s must be positive and rising", path);
        end
        if (c_int <= 0.0 || vdd_pix <= 0.0 || row_delay < 0.0 || col_delay < 0.0)
            $fatal(1, "column_model: c_int, vdd_pix or a line delay in %s is out of range", path);
    endtask

    // ---------------------------------------------------------------- equations
    // Comparator delay against input slope, linear in ln(slope) between the
    // measured points and held at the end points outside them.
    function automatic real delay_at(input real slope);
        real share;
        if (slope <= slope_point[0])
            return comparator_delay[0];
        for (int point = 1; point < delay_points; point++)
            if (slope <= slope_point[point]) begin
                share = $ln(slope / slope_point[point - 1]) / $ln(slope_point[point] / slope_point[point - 1]);
                return comparator_delay[point - 1] + share * (comparator_delay[point] - comparator_delay[point - 1]);
            end
        return comparator_delay[delay_points - 1];
    endfunction

    function automatic real threshold();
        return vth_level[vth_code];
    endfunction

    // ---------------------------------------------------------------- pixels
    logic [15:0] fired;
    logic [15:0] row_low;
    logic        col_low;

    for (genvar p = 0; p < ROWS; p++) begin : pixel
        real  start_time;    // ns, last change of the integrating current or of the threshold
        real  start_level;   // V_n at start_time
        real  current;       // photocurrent plus leakage, discharging V_n
        bit   sensing;       // reset released since the last reset, not locked
        int   epoch;
        int   fire_wake;

        initial begin
            sensing     = 1'b0;
            epoch       = 0;
            start_time  = 0.0;
            start_level = 0.0;
            current     = 0.0;
            fired[p]    = 1'b0;
        end

        function automatic real level_now();
            return start_level - current * ($realtime - start_time) * 1.0e-9 / c_int;
        endfunction

        // V_n falls from start_level at (I_ph + I_leak) / C_int and crosses
        // V_th after C_int (V_n - V_th) / (I_ph + I_leak). The pixel fires
        // the comparator delay of that slope later; the delay can be
        // slightly negative where the comparator trips above the line.
        task automatic schedule_firing();
            real level, wait_ns;
            level       = level_now();
            start_time  = $realtime;
            start_level = level;
            current     = photocurrent[p] + leakage;
            epoch++;
            if (current <= 0.0)
                return;
            wait_ns = 1.0e9 * (c_int * (level - threshold()) / current + delay_at(current / c_int));
            fire_wake <= #(wait_ns > 0.0 ? wait_ns : 0.0) epoch;
        endtask

        // latch, reset dominates
        always @(reset or lock_row[p] or lock_col)
            if (reset)
                locked[p] = 1'b0;
            else if (lock_row[p] && lock_col)
                locked[p] = 1'b1;

        always @(posedge reset or posedge locked[p]) begin
            epoch++;
            sensing  = 1'b0;
            fired[p] = 1'b0;
            if (reset)
                fire_count[p] = 0;
        end

        always @(negedge reset)
            if (!locked[p]) begin
                sensing     = 1'b1;
                start_time  = $realtime;
                start_level = vdd_pix;
                current     = 0.0;
                schedule_firing();
            end

        // a new threshold or photocurrent before the firing moves it
        always @(vth_code or photocurrent[p])
            if (sensing && !fired[p])
                schedule_firing();

        always @(fire_wake)
            if (fire_wake == epoch && sensing && !fired[p]) begin
                fired[p] = 1'b1;
                fire_count[p]++;
            end
    end

    // ---------------------------------------------------------------- harvest
    always @(locked or photocurrent[0] or photocurrent[1] or photocurrent[2] or photocurrent[3]
             or photocurrent[4] or photocurrent[5] or photocurrent[6] or photocurrent[7]
             or photocurrent[8] or photocurrent[9] or photocurrent[10] or photocurrent[11]
             or photocurrent[12] or photocurrent[13] or photocurrent[14] or photocurrent[15]) begin
        veh_current = 0.0;
        for (int row = 0; row < ROWS; row++)
            if (locked[row])
                veh_current += photocurrent[row];
    end

    // ---------------------------------------------------------------- request lines
    // Each line is precharged and then only held by a keeper, so once pulled
    // low it stays low until the next precharge. A precharged line reads
    // released at once; a pulled line reaches the controller one line and
    // shifter delay later.
    for (genvar r = 0; r < ROWS; r++) begin : row_line
        int  epoch = 0;
        int  wake;

        always @(fired[r] or precharge_row[r])
            if (precharge_row[r])
                row_low[r] = 1'b0;
            else if (fired[r])
                row_low[r] = 1'b1;

        always @(row_low[r]) begin
            epoch++;
            if (row_low[r])
                wake <= #(1.0e9 * row_delay) epoch;
            else
                req_row[r] = 1'b0;
        end

        always @(wake)
            if (wake == epoch && row_low[r])
                req_row[r] = 1'b1;
    end

    int col_epoch = 0;
    int col_wake;

    always @(fired or ack_row or precharge_col)
        if (precharge_col)
            col_low = 1'b0;
        else if (|(fired & ack_row))
            col_low = 1'b1;

    always @(col_low) begin
        col_epoch++;
        if (col_low)
            col_wake <= #(1.0e9 * col_delay) col_epoch;
        else
            req_col = 1'b0;
    end

    always @(col_wake)
        if (col_wake == col_epoch && col_low)
            req_col = 1'b1;

    initial begin
        row_low = '0;
        col_low = 1'b0;
        req_row = '0;
        req_col = 1'b0;
    end

endmodule
