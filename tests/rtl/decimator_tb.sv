// Decimator counting tests
`timescale 1ns/1ps

module decimator_tb;

    localparam real PERIOD = 1000.0;
    localparam int  LAST = 140;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        bs = 1'b0;
    logic        int_reset;
    logic [12:0] dout;
    logic        done;

    typedef enum logic [1:0] {OFF, RAISE, WAIT_DONE, WAIT_LOW} controller_t;

    logic pattern [0:LAST];
    logic plan [0:1][0:LAST];
    int passed = 0;
    int failed = 0;
    int resets = 0;
    logic follow = 1'b0;
    int accepted = 0;
    int cycle = LAST;
    logic reset_seen = 1'b0;
    controller_t controller = OFF;
    int wanted = 0;
    int taken = 0;
    logic [12:0] readings [0:1];

    aubsit_decimator dut (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs),
        .int_reset(int_reset), .dout(dout), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count the conversions that the decimator begins
    always @(posedge int_reset) resets++;

    // Drive bs from the plan of the conversion under way, 5 ns after each rising edge
    always @(posedge clk) begin
        #5;
        if (follow) begin
            if (int_reset === 1'b1 && reset_seen !== 1'b1) begin
                accepted++;
                cycle = 0;
            end else if (cycle < LAST) begin
                cycle++;
            end
            bs = (accepted >= 1 && accepted <= 2) ? plan[accepted - 1][cycle] : 1'b0;
        end
        reset_seen = int_reset;
    end

    // Run the four-phase handshake as a controller clocked by CLK
    always @(posedge clk) begin
        case (controller)
            RAISE: begin
                start <= 1'b1;
                controller <= WAIT_DONE;
            end
            WAIT_DONE: begin
                if (done === 1'b1) begin
                    readings[taken] <= dout;
                    taken <= taken + 1;
                    start <= 1'b0;
                    controller <= WAIT_LOW;
                end
            end
            WAIT_LOW: begin
                if (done === 1'b0) begin
                    if (taken < wanted) begin
                        start <= 1'b1;
                        controller <= WAIT_DONE;
                    end else begin
                        controller <= OFF;
                    end
                end
            end
            default: ;
        endcase
    end

    // Record one check
    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    // Compute the expected reading from the decisions of cycles 2 to 129
    function automatic int expected();
        int first = 0;
        int second = 0;
        for (int n = 2; n <= 129; n++) begin
            first += pattern[n];
            second += first;
        end
        return (second > 8191) ? 8191 : second;
    endfunction

    task automatic fill_constant(input logic value);
        for (int n = 0; n <= LAST; n++) pattern[n] = value;
    endtask

    // Repeat a period of decisions from the first counted cycle on
    task automatic fill_periodic(input logic [15:0] bits, input int length);
        for (int n = 0; n <= LAST; n++)
            pattern[n] = (n < 2) ? 1'b0 : bits[length - 1 - ((n - 2) % length)];
    endtask

    task automatic fill_single(input int at);
        fill_constant(1'b0);
        pattern[at] = 1'b1;
    endtask

    // Run one conversion; bs follows the pattern, changing 5 ns after each rising edge
    task automatic convert(input string name, output logic [12:0] result);
        logic reset_ok;
        logic done_ok;
        reset_ok = 1'b1;
        done_ok = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #5;
        start = 1'b0;
        bs = pattern[0];
        reset_ok &= (int_reset === 1'b1) && (done === 1'b0);
        for (int n = 1; n <= 131; n++) begin
            @(posedge clk);
            #5;
            bs = pattern[n];
            if (n == 1) reset_ok &= (int_reset === 1'b1);
            if (n >= 2) reset_ok &= (int_reset === 1'b0);
            if (n < 130) done_ok &= (done === 1'b0);
            if (n == 130) begin
                done_ok &= (done === 1'b1);
                result = dout;
            end
            // start is already low, so the edge after done rises takes it down
            if (n == 131) done_ok &= (done === 1'b0) && (dout === result);
        end
        check({name, ": int_reset high exactly two cycles"}, reset_ok);
        check({name, ": done high for the one cycle after the 128th decision"}, done_ok);
    endtask

    // Copy a periodic pattern into one conversion's plan
    task automatic fill_plan(input int index, input logic [15:0] bits, input int length);
        fill_periodic(bits, length);
        for (int n = 0; n <= LAST; n++) plan[index][n] = pattern[n];
    endtask

    // Hold start high through a conversion and 20 cycles beyond, then drop it
    task automatic held_start(input string name, input logic [15:0] bits, input int length);
        int want;
        int begun;
        logic [12:0] result;
        logic reset_ok;
        logic done_ok;
        logic idle_ok;
        reset_ok = 1'b1;
        done_ok = 1'b1;
        idle_ok = 1'b1;
        fill_plan(0, bits, length);
        want = expected();
        begun = resets;
        accepted = 0;
        follow = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #5;
        reset_ok &= (int_reset === 1'b1) && (done === 1'b0);
        for (int n = 1; n <= 150; n++) begin
            @(posedge clk);
            #5;
            if (n == 1) reset_ok &= (int_reset === 1'b1);
            if (n >= 2) reset_ok &= (int_reset === 1'b0);
            if (n < 130) done_ok &= (done === 1'b0);
            else done_ok &= (done === 1'b1);
            if (n == 130) result = dout;
        end
        check({name, ": one conversion while start stays high"}, reset_ok && (resets == begun + 1));
        check({name, ": done stays high while start stays high"}, done_ok && (dout === result));

        @(negedge clk);
        start = 1'b0;
        @(posedge clk);
        #5;
        check({name, ": done falls at the first edge that samples start low"},
              (done === 1'b0) && (dout === result));
        repeat (10) begin
            @(posedge clk);
            #5;
            idle_ok &= (int_reset === 1'b0) && (done === 1'b0) && (dout === result);
        end
        check({name, ": nothing starts after start falls"}, idle_ok && (resets == begun + 1));
        follow = 1'b0;
        $display("  %s: dout = %0d, expected %0d", name, result, want);
        check({name, ": reading"}, result === 13'(want));
    endtask

    // Pulse start, then raise it again at cycle at for width cycles during the conversion
    task automatic start_during(input string name, input int at, input int width);
        int want;
        int begun;
        int last;
        logic [12:0] result;
        logic high;
        logic done_want;
        logic reset_ok;
        logic done_ok;
        reset_ok = 1'b1;
        done_ok = 1'b1;
        done_want = 1'b0;
        result = 'x;
        fill_plan(0, 16'b1101011011, 10);
        want = expected();
        begun = resets;
        last = (at + width + 10 > 140) ? at + width + 10 : 140;
        accepted = 0;
        follow = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #5;
        start = 1'b0;
        for (int n = 1; n <= last; n++) begin
            // Set start for edge n at the falling edge before it
            @(negedge clk);
            high = (n >= at) && (n < at + width);
            start = high;
            @(posedge clk);
            #5;
            if (n >= 2) reset_ok &= (int_reset === 1'b0);
            done_want = (n == 130) || ((n > 130) && done_want && high);
            done_ok &= (done === done_want);
            if (n == 130) result = dout;
        end
        follow = 1'b0;
        check({name, ": no second conversion begins"}, reset_ok && (resets == begun + 1));
        check({name, ": done rises after the 128th decision and falls with start"}, done_ok);
        $display("  %s: dout = %0d, expected %0d", name, result, want);
        check({name, ": reading unchanged"}, (result === 13'(want)) && (dout === result));
    endtask

    // Take two readings through the controller, each from its own pattern
    task automatic controller_pair(input logic [15:0] bits_a, input int length_a,
                                   input logic [15:0] bits_b, input int length_b);
        int want_a;
        int want_b;
        int begun;
        fill_plan(1, bits_b, length_b);
        want_b = expected();
        fill_plan(0, bits_a, length_a);
        want_a = expected();
        begun = resets;
        accepted = 0;
        taken = 0;
        wanted = 2;
        follow = 1'b1;
        @(negedge clk);
        controller = RAISE;
        for (int n = 0; n < 400 && controller != OFF; n++) @(posedge clk);
        #5;
        follow = 1'b0;
        check("controller: both handshakes complete", (controller == OFF) && (taken == 2));
        check("controller: two conversions begun", resets == begun + 2);
        $display("  controller: readings %0d and %0d, expected %0d and %0d",
                 readings[0], readings[1], want_a, want_b);
        check("controller: first reading is its own", readings[0] === 13'(want_a));
        check("controller: second reading is its own", readings[1] === 13'(want_b));
        check("controller: idle afterwards", (start === 1'b0) && (done === 1'b0));
        controller = OFF;
    endtask

    task automatic expect_reading(input string name, input int want);
        logic [12:0] result;
        convert(name, result);
        $display("  %s: dout = %0d, expected %0d", name, result, want);
        check({name, ": reading"}, (result === 13'(want)));
    endtask

    initial begin
        logic [12:0] result;
        int want;
        logic clean;

        $display("decimator tests");
        rst_n = 1'b0;

        // Check the idle state after reset
        #1;
        check("reset: outputs idle while rst_n is low",
              (int_reset === 1'b0) && (done === 1'b0) && (dout === 13'd0));
        #2300;
        rst_n = 1'b1;
        #3000;
        check("reset: nothing starts without start",
              (int_reset === 1'b0) && (done === 1'b0) && (dout === 13'd0));

        $display("constant inputs");
        fill_constant(1'b0);
        expect_reading("all zeros", 0);
        fill_constant(1'b1);
        // All ones sum 128*129/2 = 8256, so the reading saturates
        expect_reading("all ones", 8191);

        $display("periodic inputs");
        // Alternate from a 1: the first accumulator reads ceil(k/2), so the sum is 2*(1+...+64) = 4160
        fill_periodic(16'b10, 2);
        expect_reading("alternating from 1", 4160);
        // Alternate from a 0: the sum of floor(k/2) is 2*(0+...+63) + 64 = 4096
        fill_periodic(16'b01, 2);
        expect_reading("alternating from 0", 4096);
        fill_periodic(16'b10010100, 8);
        want = expected();
        expect_reading("density 3/8", want);
        fill_periodic(16'b1101011011, 10);
        want = expected();
        expect_reading("density 7/10", want);

        $display("window edges");
        fill_single(2);
        expect_reading("single 1 at the first counted decision", 128);
        fill_single(129);
        expect_reading("single 1 at the last counted decision", 1);
        fill_single(1);
        expect_reading("single 1 one cycle early", 0);
        fill_single(130);
        expect_reading("single 1 one cycle late", 0);

        $display("a pulsed start");
        fill_constant(1'b0);
        pattern[5] = 1'b1;
        expect_reading("pulse: first conversion", 125);
        repeat (20) @(posedge clk);
        #5;
        check("pulse: done stays low, dout holds",
              (done === 1'b0) && (dout === 13'd125) && (int_reset === 1'b0));

        $display("a held start");
        held_start("held", 16'b10010100, 8);
        held_start("held again", 16'b1101011011, 10);

        $display("a start during a conversion");
        start_during("pulse at cycle 40", 40, 1);
        start_during("rise at cycle 60, held past the end", 60, 90);
        start_during("rise at cycle 129, held past the end", 129, 20);

        $display("back-to-back conversions by a controller on CLK");
        controller_pair(16'b10010100, 8, 16'b1101011011, 10);
        controller_pair(16'b1101011011, 10, 16'b10010100, 8);

        $display("reset during a conversion");
        fill_constant(1'b1);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #5;
        start = 1'b0;
        bs = 1'b1;
        repeat (40) @(posedge clk);
        #200;
        rst_n = 1'b0;
        #1;
        check("reset: idle at once, before any clock edge",
              (int_reset === 1'b0) && (done === 1'b0) && (dout === 13'd0));
        #3000;
        rst_n = 1'b1;
        clean = 1'b1;
        repeat (200) begin
            @(negedge clk);
            // Icarus 13 reports $isunknown of a concatenation as 1, so reduce it by XOR instead
            if ((^{int_reset, done, dout}) === 1'bx || int_reset !== 1'b0 || done !== 1'b0) begin
                if (clean) $display("  at %0t: int_reset %b done %b dout %h", $time, int_reset, done, dout);
                clean = 1'b0;
            end
        end
        check("reset: stays idle and known for 200 cycles", clean);
        fill_periodic(16'b10, 2);
        expect_reading("reset: conversion after reset", 4160);

        $display("start high through a reset");
        @(negedge clk);
        start = 1'b1;
        rst_n = 1'b0;
        #3000;
        rst_n = 1'b1;
        clean = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #5;
            clean &= (int_reset === 1'b0) && (done === 1'b0);
        end
        check("reset: a start already high starts nothing", clean);
        start = 1'b0;
        @(posedge clk);
        fill_single(2);
        expect_reading("reset: start after it was seen low", 128);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "decimator tests failed");
        $finish;
    end

endmodule
