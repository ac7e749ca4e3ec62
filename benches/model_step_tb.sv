// Load step of the real-number model, written out for the model bench.

`timescale 1ns/1ps

module model_step_tb;

    real light, heavy, settle, offset_v, iload, vout;
    real ramp_start, ramp_end, record_end, t;
    string out_path;
    integer out;
    logic cmp;

    lipreg_model dut (
        .bias_en(1'b1), .cal(1'b0), .strobe(1'b0), .trim(5'd16),
        .offset_v(offset_v), .iload(iload), .vout(vout), .cmp(cmp)
    );

    initial begin
        if (!$value$plusargs("light=%g", light)) $fatal(1, "model_step_tb: no +light=A");
        if (!$value$plusargs("heavy=%g", heavy)) $fatal(1, "model_step_tb: no +heavy=A");
        if (!$value$plusargs("settle=%g", settle)) $fatal(1, "model_step_tb: no +settle=S");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_step_tb: no +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model_step_tb: cannot write %s", out_path);
        $fwrite(out, "time v(vout)\n");

        // Same edges as the transistors' step: 5 us up, 40 us at the heavy load.
        offset_v = 0.0;
        iload = light;
        ramp_start = settle;
        ramp_end = settle + 5e-6;
        record_end = settle + 45e-6;
        t = 0.0;
        while (t < record_end) begin
            #10;
            t = t + 10e-9;
            if (t <= ramp_start) iload = light;
            else if (t < ramp_end) iload = light + (heavy - light) * (t - ramp_start) / (ramp_end - ramp_start);
            else iload = heavy;
            if (t >= ramp_start - 6e-6) $fwrite(out, "%.9e %.9e\n", t - ramp_start, vout);
        end
        $fclose(out);
        $finish;
    end

endmodule
