// Search logic testbench on the model
`timescale 1ns / 1ps

module ctrl_bench;

    localparam real PERIOD = 40.0;

    // Two synchroniser clocks, 64 at code 8, four 32-cycle trials, one final cycle
    localparam int DONE_CLOCKS = 2 + 64 + 4 * 32 + 1;

    // Comparisons within this of the threshold may go either way
    localparam real TOLERANCE = 1e-3;

    localparam int SCALES = 7;
    localparam int OFFSETS = 5;
    real scale_grid [SCALES];
    real offset_grid [OFFSETS];

    // Search against the model
    logic       clk = 1'b0;
    logic       en = 1'b0;
    real        voff = 0.0;
    real        scale = 1.0;
    real        v02;
    real        out;
    logic [3:0] code;
    logic       done;

    hometone_model dut (
        .clk  (clk),
        .en   (en),
        .voff (voff),
        .scale(scale),
        .v02  (v02),
        .out  (out),
        .code (code),
        .done (done)
    );

    // Amplitude table: the same model at a fixed code
    logic       table_clk = 1'b0;
    logic       table_en = 1'b0;
    logic [3:0] table_code = 4'd0;
    real        table_v02;
    real        table_out;
    real        table_rep;
    logic       table_cmp;

    hometone_analog table_model (
        .clk  (table_clk),
        .en   (table_en),
        .code (table_code),
        .arst (1'b0),
        .cmpen(1'b1),
        .voff (voff),
        .scale(scale),
        .v02  (table_v02),
        .out  (table_out),
        .rep  (table_rep),
        .cmp  (table_cmp)
    );

    int  failures = 0;
    int  cases = 0;
    real peak_low [16];
    real peak_high [16];
    int  lowest_right;
    int  highest_right;

    task automatic fail(input string what);
        failures++;
        $display("FAIL scale %.2f, voff %+.0f mV: %s", scale, voff * 1e3, what);
    endtask

    task automatic tick();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    // Fill the table with each code's largest out - rep over the strobes of
    // each trial, and keep the smallest and the largest of the four. The tone
    // is not a whole number of clocks a period, so the crest that the strobes
    // catch drifts over the search, and a trial may see more or less of it
    // than the last one.
    task automatic build_table();
        real highest;
        for (int c = 0; c < 16; c++) begin
            table_code = 4'(c);
            table_en = 1'b0;
            repeat (4) begin
                #(PERIOD / 2) table_clk = 1'b1;
                #(PERIOD / 2) table_clk = 1'b0;
            end
            table_en = 1'b1;
            repeat (2 + 64) begin
                #(PERIOD / 2) table_clk = 1'b1;
                #(PERIOD / 2) table_clk = 1'b0;
            end
            peak_low[c] = 1.0;
            peak_high[c] = -1.0;
            for (int trial = 0; trial < 4; trial++) begin
                highest = -1.0;
                for (int n = 1; n <= 32; n++) begin
                    #(PERIOD / 2) table_clk = 1'b1;
                    #(PERIOD / 2) table_clk = 1'b0;
                    if (n >= 4 && table_out - table_rep > highest)
                        highest = table_out - table_rep;
                end
                if (highest < peak_low[c]) peak_low[c] = highest;
                if (highest > peak_high[c]) peak_high[c] = highest;
            end
        end

        for (int c = 1; c < 16; c++)
            if (peak_high[c] > peak_high[c - 1] + TOLERANCE || peak_low[c] > peak_low[c - 1] + TOLERANCE)
                fail($sformatf("table rises from code %0d to %0d (%.2f to %.2f mV)",
                               c - 1, c, peak_high[c - 1] * 1e3, peak_high[c] * 1e3));
    endtask

    // Find the codes that a search may end on at this offset
    task automatic right_codes();
        lowest_right = 0;
        highest_right = 0;
        for (int c = 0; c < 16; c++) begin
            if (peak_low[c] + voff > TOLERANCE) lowest_right = c;
            if (peak_high[c] + voff > -TOLERANCE) highest_right = c;
        end
    endtask

    // Raise en and count clocks until done; checks code 8 during the wait
    task automatic run_to_done(output int clocks);
        clocks = 0;
        #5 en = 1'b1;
        while (!done && clocks < DONE_CLOCKS + 20) begin
            tick();
            clocks++;
            if (clocks > 2 && clocks <= 2 + 64 && code !== 4'd8)
                fail($sformatf("code %0d during the wait, clock %0d", code, clocks));
        end
    endtask

    task automatic check_end(input int clocks, input string how);
        logic [3:0] final_code;
        cases++;
        if (clocks != DONE_CLOCKS)
            fail($sformatf("%s: done after %0d clocks, not %0d", how, clocks, DONE_CLOCKS));
        final_code = code;
        if (final_code < lowest_right || final_code > highest_right)
            fail($sformatf("%s: code %0d, table allows %0d to %0d", how, final_code,
                           lowest_right, highest_right));
        $display("scale %.2f, voff %+3.0f mV, %s: code %0d (table %0d to %0d), done after %0d clocks",
                 scale, voff * 1e3, how, final_code, lowest_right, highest_right, clocks);

        // Hold the result and the strobes off after done
        repeat (64) begin
            tick();
            if (code !== final_code || done !== 1'b1 || dut.cmpen !== 1'b0) begin
                fail($sformatf("%s: code, done or cmpen moved after done", how));
                break;
            end
        end
    endtask

    task automatic reset_model();
        en = 1'b0;
        repeat (4) tick();
        if (code !== 4'd8 || done !== 1'b0)
            fail("code or done not at reset levels with en low");
    endtask

    initial begin
        int clocks;

        scale_grid = '{0.6, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4};
        offset_grid = '{-12e-3, -6e-3, 0.0, 6e-3, 12e-3};

        // Search over the grid of amplitudes and offsets
        for (int s = 0; s < SCALES; s++) begin
            scale = scale_grid[s];
            build_table();
            for (int o = 0; o < OFFSETS; o++) begin
                voff = offset_grid[o];
                right_codes();
                reset_model();
                run_to_done(clocks);
                check_end(clocks, "plain");
            end
        end

        // Drop en in the middle of the second trial, then search again
        scale = 1.0;
        voff = 0.0;
        build_table();
        right_codes();
        reset_model();
        #5 en = 1'b1;
        repeat (100) tick();
        #3 en = 1'b0;
        #1 if (code !== 4'd8 || done !== 1'b0)
            fail("en low mid-search: code or done not reset at once");
        repeat (3) tick();
        run_to_done(clocks);
        check_end(clocks, "en toggled");

        // Stop the clock low, then high, in the middle of the search
        scale = 1.1;
        voff = 6e-3;
        build_table();
        right_codes();
        reset_model();
        #5 en = 1'b1;
        clocks = 0;
        repeat (120) begin
            tick();
            clocks++;
        end
        #20000;
        repeat (20) begin
            tick();
            clocks++;
        end
        #(PERIOD / 2) clk = 1'b1;
        #20000 clk = 1'b0;
        clocks++;
        while (!done && clocks < DONE_CLOCKS + 20) begin
            tick();
            clocks++;
        end
        check_end(clocks, "clock stopped");

        $display("logic bench: %0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
