// Search logic reset test
`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 40.0;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp;
    logic [3:0] code;
    logic       done;
    logic       arst;
    logic       cmpen;
    int         unknown_outputs = 0;
    int         checks = 0;

    hometone_ctrl dut (
        .clk  (clk),
        .en   (en),
        .cmp  (cmp),
        .code (code),
        .done (done),
        .arst (arst),
        .cmpen(cmpen)
    );

    // Counts every output bit that is x or z at this moment
    task automatic check_outputs(input string at);
        logic [6:0] bits;
        string      names [7];
        names = '{"cmpen", "arst", "done", "code[0]", "code[1]", "code[2]", "code[3]"};
        bits = {code, done, arst, cmpen};
        checks++;
        for (int i = 0; i < 7; i++) begin
            if ($isunknown(bits[i])) begin
                unknown_outputs++;
                $display("unknown %s (%b) at %s, t = %0.1f ns", names[i], bits[i], at, $realtime);
            end
        end
    endtask

    task automatic tick();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    initial begin
        // Hold reset from power-up, with an undriven comparator
        en  = 1'b0;
        cmp = 1'bx;
        #1 check_outputs("power-up reset, before the first clock");
        tick();
        #1 check_outputs("power-up reset, first clock");
        repeat (3) tick();
        #1 check_outputs("power-up reset, four clocks");

        // Release reset and run part of the search
        cmp = 1'b0;
        #5 en = 1'b1;
        #1 check_outputs("release, before the first clock");
        tick();
        #1 check_outputs("release, first clock");
        repeat (80) begin
            cmp = ~cmp;
            tick();
        end
        #1 check_outputs("80 clocks into the search");

        // Reset again in the middle of a trial, the clock stopped
        #3 en = 1'b0;
        cmp = 1'bx;
        #1 check_outputs("reset mid-search, before the next clock");
        tick();
        #1 check_outputs("reset mid-search, first clock");

        // Reset while the clock is high
        cmp = 1'b1;
        en = 1'b1;
        repeat (4) tick();
        #(PERIOD / 2 - 2) clk = 1'b1;
        #1 en = 1'b0;
        #1 check_outputs("reset while the clock is high");
        #(PERIOD / 2) clk = 1'b0;
        tick();
        #1 check_outputs("reset while the clock is high, next clock");

        $display("reset test: %0d checks of 7 output bits", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
