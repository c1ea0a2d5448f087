`timescale 1ns / 1ps

module adapt_tb;

    // BENCH SETTINGS
    localparam real LSB     = 10.0;  // level DAC step, mV
    localparam int  RUN     = 8192;  // updates of each case
    localparam int  WINDOW  = 2048;  // last updates of a case, over which it is judged
    localparam int  PERIOD  = 511;   // PRBS9

    // PULSE TABLE
    // pulses.svh, written by the bench script from the pulse table, defines SETS, PRE, POST,
    // TAPS, set_corner, set_db, pulse and load_pulses, which fills pulse[set][code][PRE + j] in mV.
    `include "pulses.svh"

    real eye [0:7];
    real one_level [0:7];
    real slicer [0:7][0:PERIOD-1];   // slicer input at each bit of the pattern, mV
    int  best;

    // DUT
    logic       clk = 0;
    logic       reset = 1;
    logic       adapt_mode = 0;
    logic       data = 0, data_prev = 0, error = 0;
    logic [6:0] code_in = '0;
    logic [5:0] level_in = '0;
    logic [6:0] code;
    logic [5:0] level;

    adapt dut (
        .clk(clk), .reset(reset), .adapt(adapt_mode),
        .dk(data), .dkm1(data_prev), .ek(error),
        .code_in(code_in), .level_in(level_in),
        .code(code), .level(level)
    );

    always #3.2 clk = ~clk;

    function automatic int ones(input logic [6:0] value);
        int count = 0;
        for (int k = 0; k < 7; k++) count += value[k];
        return count;
    endfunction

    function automatic logic [6:0] thermometer(input int count);
        return 7'((1 << count) - 1);
    endfunction

    // PATTERN, EYE AND ONE-LEVEL
    // The pattern repeats every PERIOD bits, so the slicer input of every bit and code is
    // found once, by superposition of the pulse samples over the symbols around it.
    // Superposition is linear: the model's tanh output limit is left out.
    task automatic measure(input int set);
        logic [8:0] lfsr = 9'h1ff;
        logic       bits [0:PERIOD-1];
        real        sum;
        int         count;
        for (int n = 0; n < PERIOD; n++) begin
            bits[n] = lfsr[8] ^ lfsr[4];
            lfsr = {lfsr[7:0], bits[n]};
        end
        best = 0;
        for (int c = 0; c < 8; c++) begin
            eye[c] = pulse[set][c][PRE];
            for (int j = 0; j < TAPS; j++)
                if (j != PRE) eye[c] -= (pulse[set][c][j] < 0.0) ? -pulse[set][c][j] : pulse[set][c][j];
            if (eye[c] > eye[best]) best = c;
            sum = 0.0;
            count = 0;
            for (int n = 0; n < PERIOD; n++) begin
                slicer[c][n] = 0.0;
                for (int j = 0; j < TAPS; j++)
                    slicer[c][n] += bits[(n + PRE - j + PERIOD) % PERIOD] ? pulse[set][c][j] : -pulse[set][c][j];
                if (slicer[c][n] > 0.0) begin
                    sum += slicer[c][n];
                    count++;
                end
            end
            one_level[c] = count ? sum / count : 0.0;
        end
    endtask

    // THERMOMETER CHECK
    // code1 is bit 0, so a thermometer code plus one is a power of two. Unknown bits count too.
    // Outputs move on the rising edge and are checked on every falling edge out of reset.
    int  thermometer_errors = 0;
    logic [6:0] first_bad;
    real first_bad_time;

    always @(negedge clk) begin
        if (!reset && (code & 7'(code + 7'd1)) !== 7'd0) begin
            if (thermometer_errors == 0) begin
                first_bad = code;
                first_bad_time = $realtime;
            end
            thermometer_errors++;
        end
    end

    // ONE CASE
    int failures = 0;

    task automatic run_case(input int set, input int start_code, input int start_level);
        int    updates = 0, bit_index = 0, now, low = 8, high = -1;
        int    code_settle = 0, level_settle = -1, samples = 0;
        real   level_sum = 0.0, one_sum = 0.0, y;
        string name;
        name = $sformatf("%0s %0ddB start %07b level %0d", set_corner[set], set_db[set],
            thermometer(start_code), start_level);

        // the pass-through loads the start code and level, then the loop takes over
        @(negedge clk);
        adapt_mode = 0;
        code_in = thermometer(start_code);
        level_in = 6'(start_level);
        repeat (2) @(negedge clk);
        adapt_mode = 1;

        while (updates < RUN) begin
            now = ones(code);
            if (now < best - 1 || now > best + 1) begin
                code_settle = updates;
                level_settle = -1;
            end else if (level_settle < 0 && level * LSB - one_level[now] <= LSB && one_level[now] - level * LSB <= LSB) begin
                level_settle = updates;
            end
            if (updates >= RUN - WINDOW) begin
                if (now < low) low = now;
                if (now > high) high = now;
                level_sum += level;
                one_sum += one_level[now] / LSB;
                samples++;
            end

            // eight UI a clock, of which the last two are decided
            bit_index = (bit_index + 8) % PERIOD;
            y = slicer[now][bit_index];
            data = y > 0.0;
            data_prev = slicer[now][(bit_index + PERIOD - 1) % PERIOD] > 0.0;
            error = y > level * LSB;
            if (data) updates++;
            @(negedge clk);
        end
        if (level_settle < 0) level_settle = RUN;
        level_sum /= samples;
        one_sum /= samples;

        $display("CASE %0s %0d %07b %0d codes %0d %0d best %0d eye %.2f level %.2f one_level %.2f settle %0d %0d",
            set_corner[set], set_db[set], thermometer(start_code), start_level, low, high, best, eye[best],
            level_sum, one_sum, code_settle, level_settle);
        if (low < best - 1 || high > best + 1) begin
            failures++;
            $display("FAIL %0s: code %0d, best %0d", name, (best - low > high - best) ? low : high, best);
        end
        if (level_sum - one_sum > 1.0 || one_sum - level_sum > 1.0) begin
            failures++;
            $display("FAIL %0s: level %.2f, one-level %.2f steps", name, level_sum, one_sum);
        end
    endtask

    // CASES
    initial begin
        load_pulses();
        repeat (2) @(negedge clk);
        reset = 0;
        for (int set = 0; set < SETS; set++) begin
            measure(set);
            for (int c = 0; c < 8; c++)
                $display("CODE %0s %0d %0d eye %.2f one_level %.2f", set_corner[set], set_db[set], c, eye[c], one_level[c]);
            run_case(set, 0, 0);
            run_case(set, 0, 63);
            run_case(set, 7, 0);
            run_case(set, 7, 63);
        end
        if (thermometer_errors > 0) begin
            failures += thermometer_errors;
            $display("FAIL code not thermometer on %0d clocks, first %07b at %.1f ns",
                thermometer_errors, first_bad, first_bad_time);
        end
        $display("DONE failures %0d run %0d window %0d", failures, RUN, WINDOW);
        $finish(0);
    end

endmodule
