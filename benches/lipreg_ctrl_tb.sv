// Self-checking testbench of lipreg_ctrl against the real-number model of the regulator.

`timescale 1ns/1ps

module lipreg_ctrl_tb;

    localparam real PERIOD_NS   = 1000.0;
    localparam real TARGET_V    = 1.2;
    localparam real ERROR_V     = 10e-3;
    localparam int  SEARCH_DONE = 32;   // cycles from en to done
    localparam int  WAKE_DONE   = 12;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       keep = 1'b0;
    wire        cmp;
    wire  [4:0] trim;
    wire        cal, bias_en, strobe_en, done;
    real        offset_v = 0.0;
    real        iload = 1e-3;
    real        vout;
    wire        pgcmp;

    // The top gates the latch clock with an and2b cell: strobe is high in the
    // low half of the clock while strobe_en is high.
    wire strobe = ~clk & strobe_en;

    lipreg_ctrl ctrl (.*);

    lipreg_model plant (
        .bias_en (bias_en),
        .cal     (cal),
        .strobe  (strobe),
        .trim    (trim),
        .offset_v(offset_v),
        .iload   (iload),
        .vout    (vout),
        .cmp     (cmp),
        .pgcmp   (pgcmp)
    );

    // The top's and2 cell
    wire pg = pgcmp & done;

    always #(PERIOD_NS / 2) if (clock_on || clk) clk = ~clk;

    // BOOKKEEPING

    int failures = 0;
    int checks = 0;
    int strobes = 0;

    always @(posedge strobe) strobes++;

    // PG must be low whenever DONE is, checked on every clock edge and at
    // every change of either
    always @(posedge clk or negedge clk or done or pg) begin
        #0.1;
        checks++;
        if (!done && pg) begin
            failures++;
            $display("FAIL at %0t ns: PG high while DONE is low", $time / 1000);
        end
    end

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (trim=%0d cal=%b bias_en=%b strobe_en=%b done=%b vout=%.4f)",
                     $time / 1000, what, trim, cal, bias_en, strobe_en, done, vout);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic power_down();
        @(negedge clk);
        en = 1'b0;
        #5;
        expect_true(!bias_en && !cal && !strobe_en && !done, "power-down within 5 ns of en falling");
        wait_cycles(4);
    endtask

    // One enable: returns the code at done and the strobes counted on the way.
    task automatic enable(input bit keep_level, output int code, output int strobe_count,
                          output int cycles_to_done);
        int start;
        keep = keep_level;
        @(negedge clk);
        start = strobes;
        en = 1'b1;
        cycles_to_done = 0;
        while (!done && cycles_to_done < SEARCH_DONE + 8) begin
            @(posedge clk);
            #1 cycles_to_done++;
        end
        code = trim;
        strobe_count = strobes - start;
        keep = 1'b0;
    endtask

    task automatic settle_output(input string what);
        wait_cycles(40);
        expect_true(vout > TARGET_V - ERROR_V && vout < TARGET_V + ERROR_V,
                    $sformatf("%s: VOUT within 10 mV of 1.2 V", what));
        expect_true(pg, $sformatf("%s: PG high", what));
    endtask

    // STATIC TRIP LEVEL

    // The offset at which the comparator flips with a fixed trial code, found by
    // bisection with the model alone in CAL. A higher code needs a larger offset
    // of the sign that the code cancels, so the line through two codes gives the
    // trip level of every code.
    real trip_low_code_v, trip_high_code_v, step_v, trip_zero_v;
    logic [4:0] trial_code;
    logic cmp_at_low;                   // decision at the low end of the bisection

    task automatic trip_level(input int code, output real offset);
        real low, high;
        low = -40e-3;
        high = 40e-3;
        trial_code = code[4:0];
        force trim = trial_code;
        force cal = 1'b1;
        force bias_en = 1'b1;
        repeat (14) begin
            offset_v = (low + high) / 2;
            #5000 force strobe_en = 1'b1;
            @(posedge strobe) #50;
            release strobe_en;
            if (cmp == cmp_at_low) low = offset_v;
            else high = offset_v;
        end
        offset = (low + high) / 2;
        release trim;
        release cal;
        release bias_en;
    endtask

    task automatic low_end_decision();
        trial_code = 5'd16;
        force trim = trial_code;
        force cal = 1'b1;
        force bias_en = 1'b1;
        offset_v = -40e-3;
        #5000 force strobe_en = 1'b1;
        @(posedge strobe) #50;
        release strobe_en;
        cmp_at_low = cmp;
        release trim;
        release cal;
        release bias_en;
    endtask

    function automatic real offset_for(input real code);
        return trip_zero_v + code * step_v;
    endfunction

    // SEQUENCE

    int code, strobe_count, cycles_to_done, expected, kept_code;
    real past;

    initial begin
        if ($test$plusargs("trace")) $dumpvars(0, lipreg_ctrl_tb);

        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(2);

        // Trip levels of the model's comparator
        low_end_decision();
        trip_level(8, trip_low_code_v);
        trip_level(24, trip_high_code_v);
        step_v = (trip_high_code_v - trip_low_code_v) / 16.0;
        trip_zero_v = trip_low_code_v - 8.0 * step_v;
        $display("trip level of code 8 %.3f mV, code 24 %.3f mV, step %.3f mV",
                 1e3 * trip_low_code_v, 1e3 * trip_high_code_v, 1e3 * step_v);
        expect_true(step_v > 0.5e-3 || step_v < -0.5e-3, "trip level moves with the code");
        wait_cycles(4);

        // Every code, 0.3 step past each trial level
        for (int target = 0; target < 32; target++) begin
            for (int side = 0; side < 2; side++) begin
                past = side ? 0.3 : -0.3;
                offset_v = offset_for(target + past);
                expected = side ? target : (target > 0 ? target - 1 : 0);
                enable(1'b0, code, strobe_count, cycles_to_done);
                expect_true(done, $sformatf("offset %.2f codes: search ends", target + past));
                expect_true(code == expected,
                            $sformatf("offset %.2f codes: code %0d, expected %0d", target + past, code, expected));
                expect_true(strobe_count == 5, $sformatf("offset %.2f codes: %0d strobes", target + past, strobe_count));
                expect_true(!cal && bias_en && !strobe_en, "loop closed after the search");
                if (target % 8 == 3 && side) settle_output($sformatf("code %0d", target));
                power_down();
            end
        end

        // Keep with a valid code: no search, same code
        offset_v = offset_for(21.3);
        enable(1'b0, kept_code, strobe_count, cycles_to_done);
        expect_true(kept_code == 21, "search before keep ends at 21");
        power_down();
        enable(1'b1, code, strobe_count, cycles_to_done);
        expect_true(code == kept_code, $sformatf("keep closes at the kept code (%0d)", code));
        expect_true(strobe_count == 0, "keep strobes the latch no time");
        expect_true(cycles_to_done <= WAKE_DONE, $sformatf("keep done in %0d cycles", cycles_to_done));
        settle_output("wake at the kept code");
        power_down();

        // Abort at every bit, and in the settle cycles: keep must then search
        for (int abort_bit = 5; abort_bit >= 0; abort_bit--) begin
            int abort_cycle;
            offset_v = offset_for(21.3);
            enable(1'b0, kept_code, strobe_count, cycles_to_done);
            power_down();
            offset_v = offset_for(9.3);
            abort_cycle = (abort_bit == 5) ? 6 : 13 + 4 * (4 - abort_bit);
            keep = 1'b0;
            @(negedge clk);
            en = 1'b1;
            wait_cycles(abort_cycle);
            power_down();
            enable(1'b1, code, strobe_count, cycles_to_done);
            expect_true(strobe_count == 5,
                        $sformatf("keep after an abort at bit %0d searches (%0d strobes)", abort_bit, strobe_count));
            expect_true(code == 9, $sformatf("keep after an abort at bit %0d ends at %0d", abort_bit, code));
            power_down();
        end

        // Keep with no valid code after reset
        @(negedge clk);
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        expect_true(trim == 16, "reset code is mid-scale");
        offset_v = offset_for(5.3);
        enable(1'b1, code, strobe_count, cycles_to_done);
        expect_true(strobe_count == 5 && code == 5, $sformatf("keep after reset searches (code %0d)", code));
        power_down();

        // en across a clock edge
        for (int skew = -2; skew <= 2; skew++) begin
            offset_v = offset_for(12.3);
            @(posedge clk);
            #(PERIOD_NS + skew * 0.02);
            en = 1'b1;
            wait_cycles(SEARCH_DONE + 2);
            expect_true(done && trim == 12, $sformatf("en rising %0d ps from an edge: code %0d", skew * 20, trim));
            @(posedge clk);
            #(PERIOD_NS + skew * 0.02);
            en = 1'b0;
            #5;
            expect_true(!bias_en && !cal && !done && trim == 12,
                        $sformatf("en falling %0d ps from an edge powers down", skew * 20));
            wait_cycles(3);
        end

        // Clock stopped in power-down, then a wake
        offset_v = offset_for(26.3);
        enable(1'b0, kept_code, strobe_count, cycles_to_done);
        expect_true(kept_code == 26, "search before the clock stops ends at 26");
        @(negedge clk);
        clock_on = 1'b0;
        en = 1'b0;
        #5;
        expect_true(!bias_en && !cal && !strobe_en && !done, "power-down with the clock stopping");
        #100000;
        expect_true(!bias_en && !cal && !strobe_en && !done && trim == kept_code,
                    "code held and outputs low with the clock stopped");
        expect_true(vout < 0.1, "VOUT falls in power-down");
        clock_on = 1'b1;
        wait_cycles(2);
        enable(1'b1, code, strobe_count, cycles_to_done);
        expect_true(code == kept_code && strobe_count == 0, $sformatf("wake after a stopped clock at code %0d", code));
        settle_output("wake after a stopped clock");
        power_down();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
