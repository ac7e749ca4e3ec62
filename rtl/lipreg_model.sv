// Real-number model of the lipreg loop, calibration path and latch, stepped every 5 ns.

`timescale 1ns/1ps

module lipreg_model (
    input  logic       bias_en,    // bias and amplifier on
    input  logic       cal,        // calibration state
    input  logic       strobe,     // latch clock, decision on its rising edge
    input  logic [4:0] trim,       // trim code, 16 is mid-scale
    input  real        offset_v,   // first-stage input offset, V, input referred
    input  real        iload,      // load current, A
    output real        vout,
    output logic       cmp,        // latch decision, high when n2 is above VIN/2
    output logic       pgcmp       // power-good comparator, low in power-down
);

    localparam real STEP = 5e-9;
    localparam real PI = 3.14159265358979;
    localparam integer TABLE_SIZE = 1024;

    // Power-good thresholds of the pg bench at tt, no mismatch
    localparam real PG_RISE_V = 1.1164;
    localparam real PG_FALL_V = 1.0950;

    // PARAMETERS
    real vin, vref;
    real stage1_gm, stage1_gain, stage1_cap, stage1_level, stage1_low, stage1_high;
    real tail_current, trim_step_current;
    real sink_start, sink_step, sink_gate_mid, sink_gate_heavy, sink_gate_light;
    real cal_pullup, sink_output_conductance;
    real gate_cap;
    real pass_start, pass_step, pass_vout, pass_slope;
    real miller_res, miller_cap;
    real ffwd_gain, ffwd_current, ffwd_low_corner, ffwd_high_corner, ffwd_hold;
    real load_cap, divider_ratio, divider_res, divider_pole;
    integer sink_points, pass_points;

    real sink_mid [0:TABLE_SIZE-1];     // stage-2 sink against n1, gate at VIN/2
    real sink_heavy [0:TABLE_SIZE-1];   // gate at its 1 mA level
    real sink_light [0:TABLE_SIZE-1];   // gate at its 50 uA level
    real pass_current [0:TABLE_SIZE-1]; // against source-gate voltage
    real replica_current [0:TABLE_SIZE-1];

    // STATE
    real v1;             // n1
    real vcm;            // across Cm, Rm-Cm node less VOUT
    real vg;             // pass gate
    real v2;             // n2
    real vfb;            // divider tap
    real ffwd_amp;       // Av* output before the coupling capacitor
    real ffwd_base;      // what the coupling capacitor has taken up
    real hold_until;     // end of the feedforward gate reset, s
    real now;
    real divider_blend, ffwd_high_blend, ffwd_low_blend;  // first-order steps of the poles
    logic cal_before;

    // TABLES
    function automatic real table_at(input integer which, input real x, input integer want_slope);
        real start, step, position, fraction, low, high;
        integer points, index;
        begin
            if (which == 3 || which == 4) begin
                start = pass_start;
                step = pass_step;
                points = pass_points;
            end else begin
                start = sink_start;
                step = sink_step;
                points = sink_points;
            end
            position = (x - start) / step;
            if (position < 0.0) position = 0.0;
            if (position > points - 1) position = points - 1;
            index = $rtoi(position);
            if (index > points - 2) index = points - 2;
            fraction = position - index;
            case (which)
                0: begin low = sink_mid[index]; high = sink_mid[index + 1]; end
                1: begin low = sink_heavy[index]; high = sink_heavy[index + 1]; end
                2: begin low = sink_light[index]; high = sink_light[index + 1]; end
                3: begin low = pass_current[index]; high = pass_current[index + 1]; end
                default: begin low = replica_current[index]; high = replica_current[index + 1]; end
            endcase
            if (want_slope != 0)
                table_at = ((x - start) / step < 0.0 || (x - start) / step > points - 1) ? 0.0 : (high - low) / step;
            else
                table_at = low + fraction * (high - low);
        end
    endfunction

    // Stage-2 sink at gate voltage g: linear between the three swept gate
    // levels, held flat beyond the outer two.
    integer sink_order [0:2];            // tables by rising gate level
    real sink_gate [0:2];

    real sink_slope;                     // of the last sink_at, against the gate voltage

    function automatic real sink_at(input real n1, input real g);
        real low, high, span;
        integer position;
        begin
            sink_slope = 0.0;
            if (g <= sink_gate[sink_order[0]]) begin
                sink_at = table_at(sink_order[0], n1, 0);
            end else if (g >= sink_gate[sink_order[2]]) begin
                sink_at = table_at(sink_order[2], n1, 0);
            end else begin
                position = (g <= sink_gate[sink_order[1]]) ? 0 : 1;
                low = table_at(sink_order[position], n1, 0);
                high = table_at(sink_order[position + 1], n1, 0);
                span = sink_gate[sink_order[position + 1]] - sink_gate[sink_order[position]];
                sink_slope = (high - low) / span;
                sink_at = low + sink_slope * (g - sink_gate[sink_order[position]]);
            end
            if (sink_at < 0.0) begin
                sink_at = 0.0;
                sink_slope = 0.0;
            end
        end
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        clip = x < low ? low : (x > high ? high : x);
    endfunction

    // PARAMETER FILE
    integer seen [0:63];
    integer seen_table [0:4];

    localparam integer SCALARS = 35;
    string scalar_names [0:SCALARS-1] = '{
        "vin", "vref", "stage1_gm", "stage1_gain",
        "stage1_cap", "stage1_level", "stage1_low", "stage1_high",
        "tail_current", "trim_step_current", "sink_points", "sink_start",
        "sink_step", "sink_gate_mid", "sink_gate_heavy", "sink_gate_light",
        "cal_pullup", "sink_output_conductance", "gate_cap", "pass_points",
        "pass_start", "pass_step", "pass_vout", "pass_slope",
        "miller_res", "miller_cap", "ffwd_gain", "ffwd_current",
        "ffwd_low_corner", "ffwd_high_corner", "ffwd_hold", "load_cap",
        "divider_ratio", "divider_res", "divider_pole"
    };

    task automatic take(input string name, input real value);
        integer index, position;
        begin
            index = -1;
            for (position = 0; position < SCALARS; position = position + 1)
                if (name == scalar_names[position]) index = position;
            case (index)
                0: vin = value;
                1: vref = value;
                2: stage1_gm = value;
                3: stage1_gain = value;
                4: stage1_cap = value;
                5: stage1_level = value;
                6: stage1_low = value;
                7: stage1_high = value;
                8: tail_current = value;
                9: trim_step_current = value;
                10: sink_points = $rtoi(value);
                11: sink_start = value;
                12: sink_step = value;
                13: sink_gate_mid = value;
                14: sink_gate_heavy = value;
                15: sink_gate_light = value;
                16: cal_pullup = value;
                17: sink_output_conductance = value;
                18: gate_cap = value;
                19: pass_points = $rtoi(value);
                20: pass_start = value;
                21: pass_step = value;
                22: pass_vout = value;
                23: pass_slope = value;
                24: miller_res = value;
                25: miller_cap = value;
                26: ffwd_gain = value;
                27: ffwd_current = value;
                28: ffwd_low_corner = value;
                29: ffwd_high_corner = value;
                30: ffwd_hold = value;
                31: load_cap = value;
                32: divider_ratio = value;
                33: divider_res = value;
                34: divider_pole = value;
                default: ;
            endcase
            if (index >= 0) begin
                if (seen[index] != 0) $fatal(1, "lipreg_model: %s given twice", name);
                seen[index] = 1;
            end else if (!take_table(name, value)) begin
                $fatal(1, "lipreg_model: unknown parameter %s", name);
            end
        end
    endtask


    function automatic integer take_table(input string name, input real value);
        integer index;
        begin
            take_table = 1;
            if ($sscanf(name, "sink_mid_%d", index) == 1 && index >= 0 && index < TABLE_SIZE) begin
                sink_mid[index] = value;
                seen_table[0] = seen_table[0] + 1;
            end else if ($sscanf(name, "sink_heavy_%d", index) == 1 && index >= 0 && index < TABLE_SIZE) begin
                sink_heavy[index] = value;
                seen_table[1] = seen_table[1] + 1;
            end else if ($sscanf(name, "sink_light_%d", index) == 1 && index >= 0 && index < TABLE_SIZE) begin
                sink_light[index] = value;
                seen_table[2] = seen_table[2] + 1;
            end else if ($sscanf(name, "pass_current_%d", index) == 1 && index >= 0 && index < TABLE_SIZE) begin
                pass_current[index] = value;
                seen_table[3] = seen_table[3] + 1;
            end else if ($sscanf(name, "replica_current_%d", index) == 1 && index >= 0 && index < TABLE_SIZE) begin
                replica_current[index] = value;
                seen_table[4] = seen_table[4] + 1;
            end else begin
                take_table = 0;
            end
        end
    endfunction

    task automatic read_parameters;
        string path, line, name, rest;
        real value;
        integer handle, count, index, number;
        begin
            for (index = 0; index < 64; index = index + 1) seen[index] = 0;
            for (index = 0; index < 5; index = index + 1) seen_table[index] = 0;
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "lipreg_model: no +params=FILE");
            handle = $fopen(path, "r");
            if (handle == 0)
                $fatal(1, "lipreg_model: cannot open %s", path);
            number = 0;
            while (!$feof(handle)) begin
                line = "";
                if ($fgets(line, handle) == 0) break;
                number = number + 1;
                name = "";
                rest = "";
                count = $sscanf(line, "%s %g %s", name, value, rest);
                if (count == -1 || (count == 0 && name == "")) continue;
                if (count != 2)
                    $fatal(1, "lipreg_model: %s line %0d is not 'name value': %s", path, number, line);
                take(name, value);
            end
            $fclose(handle);

            for (index = 0; index < SCALARS; index = index + 1)
                if (seen[index] == 0) $fatal(1, "lipreg_model: %s is missing from %s", scalar_names[index], path);
            if (sink_points < 2 || sink_points > TABLE_SIZE || pass_points < 2 || pass_points > TABLE_SIZE)
                $fatal(1, "lipreg_model: table length out of range in %s", path);
            for (index = 0; index < 3; index = index + 1)
                if (seen_table[index] != sink_points) $fatal(1, "lipreg_model: a sink table in %s is not %0d long", path, sink_points);
            for (index = 3; index < 5; index = index + 1)
                if (seen_table[index] != pass_points) $fatal(1, "lipreg_model: a pass table in %s is not %0d long", path, pass_points);
            if (stage1_gm <= 0.0 || stage1_gain <= 0.0 || stage1_cap <= 0.0 || tail_current <= 0.0
                || gate_cap <= 0.0 || miller_res <= 0.0 || miller_cap <= 0.0 || load_cap <= 0.0
                || divider_res <= 0.0 || divider_pole <= 0.0 || ffwd_low_corner <= 0.0
                || ffwd_high_corner <= 0.0 || sink_step <= 0.0 || pass_step <= 0.0
                || sink_output_conductance <= 0.0)
                $fatal(1, "lipreg_model: a parameter in %s is out of its range", path);

            sink_gate[0] = sink_gate_mid;
            sink_gate[1] = sink_gate_heavy;
            sink_gate[2] = sink_gate_light;
            sink_order[0] = 0;
            sink_order[1] = 1;
            sink_order[2] = 2;
            for (index = 0; index < 2; index = index + 1)
                for (number = 0; number < 2 - index; number = number + 1)
                    if (sink_gate[sink_order[number]] > sink_gate[sink_order[number + 1]]) begin
                        count = sink_order[number];
                        sink_order[number] = sink_order[number + 1];
                        sink_order[number + 1] = count;
                    end
            if (sink_gate[sink_order[0]] >= sink_gate[sink_order[1]] || sink_gate[sink_order[1]] >= sink_gate[sink_order[2]])
                $fatal(1, "lipreg_model: the sink tables of %s share a gate level", path);
        end
    endtask

    // LOOP
    real vplus, vdiff, i_stage1, i_trim, g1, level, vrc, vcm_next;
    real i_branch, i_sink, slope_sink, i_replica, slope_replica, f_gate, df_gate;
    real i_pass, i_ffwd, i_divider, vd_ffwd, ffwd_high, i_out;

    initial begin
        read_parameters();
        divider_blend = 1.0 - $exp(-2.0 * PI * divider_pole * STEP);
        ffwd_high_blend = 1.0 - $exp(-2.0 * PI * ffwd_high_corner * STEP);
        ffwd_low_blend = 1.0 - $exp(-2.0 * PI * ffwd_low_corner * STEP);

        v1 = stage1_low;
        vcm = 0.0;
        vg = vin;
        v2 = vin;
        vfb = 0.0;
        vout = 0.0;
        ffwd_amp = 0.0;
        ffwd_base = 0.0;
        hold_until = 0.0;
        now = 0.0;
        cal_before = 1'b0;
        cmp = 1'b0;
        pgcmp = 1'b0;

        forever begin
            #5;
            now = now + STEP;

            // DIVIDER TAP
            vfb = vfb + (divider_ratio * vout - vfb) * divider_blend;

            // FIRST STAGE
            // A positive offset_v adds to VREF at the pair, so it raises VOUT.
            vplus = cal ? vref : vfb;
            vdiff = vplus - vref - offset_v;
            i_trim = trim_step_current * (15.5 - trim + (cal ? 0.5 : 0.0));
            g1 = stage1_gm / stage1_gain;
            if (bias_en) begin
                i_stage1 = tail_current * $tanh(stage1_gm * vdiff / tail_current) + i_trim;
                level = stage1_level;
            end else begin
                i_stage1 = 0.0;
                level = stage1_low;
            end

            // N1 AND THE RM-CM BRANCH
            // Rm with n1's small capacitance is far faster than the step, so n1
            // and the Cm node are taken implicitly, one after the other.
            vrc = vout + vcm;
            if (!cal) begin
                v1 = (stage1_cap / STEP * v1 + i_stage1 + g1 * level + vrc / miller_res)
                     / (stage1_cap / STEP + g1 + 1.0 / miller_res);
                v1 = clip(v1, stage1_low, stage1_high);
                vcm_next = (miller_cap / STEP * vcm - (vout - v1) / miller_res)
                           / (miller_cap / STEP + 1.0 / miller_res);
            end else begin
                v1 = (stage1_cap / STEP * v1 + i_stage1 + g1 * level) / (stage1_cap / STEP + g1);
                v1 = clip(v1, stage1_low, stage1_high);
                vcm_next = (miller_cap / STEP * vcm + (vref - vout) / miller_res)
                           / (miller_cap / STEP + 1.0 / miller_res);
            end
            i_branch = -miller_cap * (vcm_next - vcm) / STEP;   // out of VOUT into Cm
            vcm = vcm_next;

            // SECOND STAGE AND GATE
            if (!bias_en) begin
                vg = vin;
                v2 = vin;
            end else if (cal) begin
                // The gate is held at VIN. n2 is the latch's preamplifier, the
                // pull-up against the sink, with the sink's own output conductance.
                vg = vin;
                v2 = clip(vin / 2.0 + (cal_pullup - sink_at(v1, vin / 2.0)) / sink_output_conductance, 0.0, vin);
            end else begin
                i_sink = sink_at(v1, vg);
                slope_sink = sink_slope;
                i_replica = table_at(4, vin - vg, 0);
                slope_replica = table_at(4, vin - vg, 1);
                f_gate = i_replica - i_sink;
                df_gate = -slope_replica - slope_sink;
                vg = clip(vg + STEP * f_gate / (gate_cap - STEP * df_gate), 0.0, vin);
                v2 = vg;
            end

            // FEEDFORWARD
            // The gmf gate is reset while CAL is high and for ffwd_hold after.
            if (cal_before && !cal) hold_until = now + ffwd_hold;
            cal_before = cal;
            vd_ffwd = vplus - vref;
            ffwd_amp = ffwd_amp + (vd_ffwd - ffwd_amp) * ffwd_high_blend;
            if (cal || !bias_en || now < hold_until)
                ffwd_base = ffwd_amp;
            else
                ffwd_base = ffwd_base + (ffwd_amp - ffwd_base) * ffwd_low_blend;
            ffwd_high = ffwd_amp - ffwd_base;
            i_ffwd = bias_en ? ffwd_current + ffwd_gain * ffwd_high : 0.0;
            if (i_ffwd < 0.0) i_ffwd = 0.0;

            // PASS DEVICE AND OUTPUT
            i_pass = table_at(3, vin - vg, 0) * (1.0 + pass_slope * (pass_vout - vout));
            if (i_pass < 0.0) i_pass = 0.0;
            i_divider = vout / divider_res;
            i_out = i_pass - iload - i_divider - i_ffwd - i_branch;
            vout = vout + STEP * i_out / load_cap;
            if (vout < 0.0) vout = 0.0;

            // POWER GOOD
            if (!bias_en || vout < PG_FALL_V) pgcmp = 1'b0;
            else if (vout > PG_RISE_V) pgcmp = 1'b1;
        end
    end

    // LATCH
    always @(posedge strobe) cmp <= (v2 > vin / 2.0);

endmodule
