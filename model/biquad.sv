module biquad_model (
    input  logic clk,   // p1 while high, p2 while low
    input  real  vin,
    input  real  vcm,
    output real  v1,
    output real  vout
);

    // parameters
    real ca, cb, c1, c2, c4, c5, c6;
    real cx1, cx2, cr14, cr56;
    real gain1_int, gain1_hold, gain2_int, gain2_hold;
    real ugf1_int, ugf1_hold, ugf2_int, ugf2_hold;
    real phase_time;

    // settling residue of each OTA in each phase
    real residue1_int, residue1_hold, residue2_int, residue2_hold;

    // state, with voltages taken about vcm and charges on the virtual-ground side of each plate
    real q1;        // x1 with ca and cx1
    real q14;       // right14 with k1 and k4, sampled at the end of p1
    real q2;        // x2 with cb, k2 and cx2
    real v1_start;  // outputs at the start of the phase
    real vout_start;
    real x1, x2;
    logic ready = 1'b0;

    // vin as OTA 2's output sees it in each phase, through the loop's pole
    real tau2_int, tau2_hold;
    real vin_seen_int, vin_seen_hold;
    real vin_last;
    real update_time;

    localparam real PI = 3.14159265358979323846;

    // vin is taken as a straight line between updates up to a clock period apart, else as held
    localparam real RAMP_LIMIT = 125e-9;

    string params_path;

    // parameter file: one "name value" a line, # starts a comment
    function automatic real param(input string name);
        integer file, fields, found;
        string line, key, rest;
        real value, result;
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "biquad_model: cannot open parameter file %s", params_path);
        found = 0;
        result = 0.0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            key = "";
            fields = $sscanf(line, "%s %f %s", key, value, rest);
            if (fields == 0 || key.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "biquad_model: %s: line is not \"name value\": %s", params_path, line);
            if (key == name) begin
                found = found + 1;
                result = value;
            end
        end
        $fclose(file);
        if (found == 0)
            $fatal(1, "biquad_model: %s has no %s", params_path, name);
        if (found > 1)
            $fatal(1, "biquad_model: %s gives %s more than once", params_path, name);
        return result;
    endfunction

    function automatic real positive(input string name);
        real value;
        value = param(name);
        if (!(value > 0.0))
            $fatal(1, "biquad_model: %s must be positive, not %g", name, value);
        return value;
    endfunction

    // single-pole loop: what is left of a step after the phase
    function automatic real residue(input real ugf, input real feedback);
        return $exp(-2.0 * PI * ugf * feedback * phase_time);
    endfunction

    function automatic real from_db(input real db);
        return 10.0 ** (db / 20.0);
    endfunction

    initial begin
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "biquad_model: no +model_params=PATH given");

        ca = positive("ca_f");
        cb = positive("cb_f");
        c1 = positive("c1_f");
        c2 = positive("c2_f");
        c4 = positive("c4_f");
        c5 = positive("c5_f");
        c6 = positive("c6_f");
        cx1 = param("cx1_f");
        cx2 = param("cx2_f");
        cr14 = param("cr14_f");
        cr56 = param("cr56_f");
        gain1_int = from_db(positive("gain1_int_db"));
        gain1_hold = from_db(positive("gain1_hold_db"));
        gain2_int = from_db(positive("gain2_int_db"));
        gain2_hold = from_db(positive("gain2_hold_db"));
        ugf1_int = positive("ugf1_int_hz");
        ugf1_hold = positive("ugf1_hold_hz");
        ugf2_int = positive("ugf2_int_hz");
        ugf2_hold = positive("ugf2_hold_hz");
        phase_time = positive("phase_s");

        // feedback factor of each loop in each phase
        residue1_int = residue(ugf1_int, ca / (ca + cx1 + c1 + c4 + cr14));
        residue1_hold = residue(ugf1_hold, ca / (ca + cx1));
        residue2_int = residue(ugf2_int, (cb + c6) / (cb + c2 + c5 + c6 + cx2 + cr56));
        residue2_hold = residue(ugf2_hold, cb / (cb + c2 + cx2));
        tau2_int = (cb + c2 + c5 + c6 + cx2 + cr56) / (2.0 * PI * ugf2_int * (cb + c6));
        tau2_hold = (cb + c2 + cx2) / (2.0 * PI * ugf2_hold * cb);

        // start from rest at vcm
        q1 = 0.0;
        q14 = 0.0;
        q2 = 0.0;
        x1 = 0.0;
        x2 = 0.0;
        v1_start = 0.0;
        vout_start = 0.0;
        vin_last = vin - vcm;
        vin_seen_int = vin_last;
        vin_seen_hold = vin_last;
        update_time = $realtime * 1e-9;
        v1 = vcm;
        vout = vcm;
        ready = 1'b1;
    end

    // a single pole driven by start + ramp t for span seconds
    function automatic real pole(input real seen, input real start, input real ramp,
                                 input real span, input real tau);
        return start + ramp * (span - tau) + (seen - start + ramp * tau) * $exp(-span / tau);
    endfunction

    task automatic follow_vin();
        real now, span, ramp;
        now = $realtime * 1e-9;
        span = now - update_time;
        if (span > 0.0) begin
            ramp = span <= RAMP_LIMIT ? (vin - vcm - vin_last) / span : 0.0;
            vin_seen_int = pole(vin_seen_int, vin_last, ramp, span, tau2_int);
            vin_seen_hold = pole(vin_seen_hold, vin_last, ramp, span, tau2_hold);
            update_time = now;
        end
        vin_last = vin - vcm;
    endtask

    // settled outputs from the charge balance, x = -v/gain at the virtual ground

    // integrator 1 in p2: x1 joined by right14
    //   q1 + q14 = ca (x1 - v1) + (cx1 + c1 + c4 + cr14) x1
    function automatic real v1_transfer();
        return -(q1 + q14) / (ca + (ca + cx1 + c1 + c4 + cr14) / gain1_int);
    endfunction

    // integrator 1 in p1: x1 alone
    //   q1 = ca (x1 - v1) + cx1 x1
    function automatic real v1_held();
        return -q1 / (ca + (ca + cx1) / gain1_hold);
    endfunction

    // integrator 2 in p1: x2 joined by right56, which arrives empty from its reset in p2
    //   q2 = (cb + c6) (x2 - vout) + c2 (x2 - u) + c5 (x2 - v1) + (cx2 + cr56) x2
    function automatic real vout_integrated(input real u, input real v1_now);
        return -(q2 + c2 * u + c5 * v1_now)
            / (cb + c6 + (cb + c2 + c5 + c6 + cx2 + cr56) / gain2_int);
    endfunction

    // integrator 2 in p2: k2 still carries vin onto x2
    //   q2 = cb (x2 - vout) + c2 (x2 - u) + cx2 x2
    function automatic real vout_held(input real u);
        return -(q2 + c2 * u) / (cb + (cb + c2 + cx2) / gain2_hold);
    endfunction

    // end of p1 (falling clk): vin sampled onto k1, vout onto k4, p1e opens right56 and right14
    always @(negedge clk) if (ready) begin : end_of_p1
        real u, v1_end, vout_end;
        follow_vin();
        u = vin - vcm;

        v1_end = v1_held();
        v1_end = v1_end + (v1_start - v1_end) * residue1_hold;
        x1 = (q1 + ca * v1_end) / (ca + cx1);

        // the output lags vin through k2, and x2 holds the difference
        vout_end = vout_integrated(vin_seen_int, v1_end);
        vout_end = vout_end + (vout_start - vout_end) * residue2_int;
        x2 = (q2 + (cb + c6) * vout_end + c2 * u + c5 * v1_end) / (cb + c2 + c5 + c6 + cx2 + cr56);

        // right56 leaves x2 with its share of the charge; right14 holds the samples at vcm
        q2 = cb * (x2 - vout_end) + c2 * (x2 - u) + cx2 * x2;
        q14 = -c1 * u - c4 * vout_end;

        v1_start = v1_end;
        vout_start = vout_end;
        v1 = vcm + v1_transfer();
        vout = vcm + vout_held(vin_seen_hold);
    end

    // end of p2 (rising clk, the read edge): vin seen by k2 at this instant
    always @(posedge clk) if (ready) begin : end_of_p2
        real u, v1_end, vout_end;
        follow_vin();
        u = vin - vcm;

        v1_end = v1_transfer();
        v1_end = v1_end + (v1_start - v1_end) * residue1_int;
        x1 = (q1 + q14 + ca * v1_end) / (ca + cx1 + c1 + c4 + cr14);

        vout_end = vout_held(vin_seen_hold);
        vout_end = vout_end + (vout_start - vout_end) * residue2_hold;
        x2 = (q2 + cb * vout_end + c2 * u) / (cb + c2 + cx2);

        // p2e takes right14 back to vcm with its share of the charge
        q1 = ca * (x1 - v1_end) + cx1 * x1;
        q14 = 0.0;

        v1_start = v1_end;
        vout_start = vout_end;
        v1 = vcm + v1_end;
        vout = vcm + vout_end;
    end

    // between the edges vout follows the continuous vin through k2, as the circuit does
    always @(vin) if (ready) begin
        follow_vin();
        if (clk === 1'b0)
            vout = vcm + vout_held(vin_seen_hold);
        else if (clk === 1'b1)
            vout = vcm + vout_integrated(vin_seen_int, v1 - vcm);
    end

endmodule
