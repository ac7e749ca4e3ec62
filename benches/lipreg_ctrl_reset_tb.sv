// Reset test of lipreg_ctrl: every output known after reset, inputs unknown and then driven.

`timescale 1ns/1ps

module lipreg_ctrl_reset_tb;

    logic       clk, rst_n, en, keep, cmp;
    logic [4:0] trim;
    logic       cal, bias_en, strobe_en, done;

    lipreg_ctrl dut (.*);

    int unknown_outputs = 0;
    int checks = 0;

    task automatic check(input string where);
        logic [8:0] outputs;
        outputs = {trim, cal, bias_en, strobe_en, done};
        checks++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output %s: trim=%b cal=%b bias_en=%b strobe_en=%b done=%b",
                     where, trim, cal, bias_en, strobe_en, done);
        end
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) begin
            #500 clk = 1'b1;
            #1 check(where);
            #499 clk = 1'b0;
            #1 check(where);
        end
    endtask

    initial begin
        // RESET WITH EVERY INPUT UNKNOWN
        {clk, en, keep, cmp} = 'x;
        rst_n = 1'bx;
        #100 rst_n = 1'b0;
        #100 check("in reset, inputs unknown");
        #300 clk = 1'b1;
        #100 check("in reset, inputs unknown, clock high");
        clk = 1'bx;
        #100 check("in reset, clock unknown again");

        // RESET WITH THE INPUTS DRIVEN
        clk = 1'b0;
        en = 1'b1;
        keep = 1'b1;
        cmp = 1'b1;
        cycles(3, "in reset, en and keep high");
        en = 1'b0;
        keep = 1'b0;
        cmp = 1'b0;
        cycles(3, "in reset, inputs low");

        // RELEASE, THEN A SEARCH AND A WAKE
        rst_n = 1'b1;
        cycles(4, "after reset, en low");
        en = 1'b1;
        cycles(12, "enabled, settling");
        for (int bit_number = 4; bit_number >= 0; bit_number--) begin
            cmp = bit_number[0];
            cycles(4, "searching");
        end
        cycles(4, "closed");
        en = 1'b0;
        cycles(3, "power-down");
        keep = 1'b1;
        en = 1'b1;
        cycles(14, "wake");

        // UNKNOWN CMP AND KEEP IN POWER-DOWN
        en = 1'b0;
        cmp = 1'bx;
        keep = 1'bx;
        cycles(3, "power-down, cmp and keep unknown");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
