// Calibration of the real-number model by the controller, one offset per run.

`timescale 1ns/1ps

module model_cal_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic keep = 1'b0;
    logic cmp;
    logic [4:0] trim;
    logic cal, bias_en, strobe_en, done;
    real offset_v, conductance, iload, vout;
    real sum, done_at, wake_at, wake_done_at;
    integer count;
    logic [4:0] searched;

    lipreg_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .keep(keep), .cmp(cmp),
        .trim(trim), .cal(cal), .bias_en(bias_en), .strobe_en(strobe_en), .done(done)
    );

    // The latch is clocked in the low half of the clock, as by the and2b cell.
    lipreg_model model (
        .bias_en(bias_en), .cal(cal), .strobe(strobe_en & ~clk), .trim(trim),
        .offset_v(offset_v), .iload(iload), .vout(vout), .cmp(cmp)
    );

    // 1 MHz, first rising edge at 0.5 us
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // The load is a conductance that draws its current at 1.2 V.
    always @(vout) iload = vout * conductance;

    task automatic settle_and_measure(output real error_mv);
        begin
            #15000;
            sum = 0.0;
            count = 0;
            repeat (500) begin
                #10;
                sum = sum + vout;
                count = count + 1;
            end
            error_mv = 1000.0 * (sum / count - 1.2);
        end
    endtask

    real error_mv, keep_error_mv;

    initial begin
        if (!$value$plusargs("offset=%g", offset_v)) $fatal(1, "model_cal_tb: no +offset=V");
        if (!$value$plusargs("iload=%g", conductance)) $fatal(1, "model_cal_tb: no +iload=A");
        conductance = conductance / 1.2;
        iload = 0.0;

        // RESET AND SEARCH
        #100 rst_n = 1'b0;
        #1100 rst_n = 1'b1;
        #800 en = 1'b1;
        fork : search
            begin
                wait (done);
                disable search;
            end
            begin
                #60000;
                $fatal(1, "model_cal_tb: no done within 60 us of enable");
            end
        join
        done_at = $realtime;
        searched = trim;
        settle_and_measure(error_mv);

        // DISABLE AND WAKE WITH KEEP
        en = 1'b0;
        keep = 1'b1;
        #1000 en = 1'b1;
        wake_at = $realtime;
        fork : wake
            begin
                wait (done);
                disable wake;
            end
            begin
                #60000;
                $fatal(1, "model_cal_tb: no done within 60 us of the wake");
            end
        join
        wake_done_at = $realtime;
        settle_and_measure(keep_error_mv);

        $display("code = %0d", searched);
        $display("vout_err_mv = %.4f", error_mv);
        $display("done_us = %.3f", (done_at - 2000.0) / 1000.0);
        $display("keep_code = %0d", trim);
        $display("keep_done_us = %.3f", (wake_done_at - wake_at) / 1000.0);
        $display("keep_err_mv = %.4f", keep_error_mv);
        $finish;
    end

endmodule
