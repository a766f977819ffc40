module biquad_model (
    input  logic clk,   // p1 while high, p2 while low
    input  real  vin,
    input  real  vcm,
    output real  v1,
    output real  vout
);

    localparam real PI = 3.14159265358979323846;

    // vin is taken as a straight line between updates up to a clock period apart, else as held
    localparam real RAMP_LIMIT = 125e-9;

    // nets, in the order of the parameter names; vcm stands for every fixed net
    localparam int NETS = 14;
    localparam int VCM = 0, VIN = 1, V1 = 2, VOUT = 3, LEFT1 = 4, LEFT2 = 5, LEFT4 = 6, LEFT5 = 7,
                   LEFT6 = 8, RIGHT2 = 9, RIGHT14 = 10, RIGHT56 = 11, X1 = 12, X2 = 13;
    string net_name [NETS];

    // what holds a net in a phase: a fixed level, vin, an OTA output, an OTA's virtual ground
    // with the plates switched onto it, or nothing (the plates of k2 in p2)
    localparam int FIXED = 0, INPUT = 1, OUTPUT1 = 2, OUTPUT2 = 3, GROUND1 = 4, GROUND2 = 5, FLOATING = 6;
    localparam int P1 = 0, P2 = 1;
    int role [2][NETS];

    // unknown of each net in a phase: 0 and 1 for the OTAs' virtual grounds, then one for each
    // floating net, or -1
    localparam int UNKNOWNS = 4;
    int unknown [2][NETS];

    // parameters
    real cap [NETS][NETS];
    real gain [2][2];       // OTA, phase
    real ugf [2][2];
    real phase_time [2];    // every switch of the phase closed

    // settling residue of each OTA in each phase, and OTA 2's time constant in p1
    real residue [2][2];
    real tau2_int;

    // voltages about vcm at the end of the last phase
    real volts [NETS];
    logic ready = 1'b0;

    // charge balance of a phase, prepared once for each phase and each kind of unknown (a slot):
    //   unknowns = inverse (charge - level by_level - output1 by_output1 - output2 by_output2)
    // the unknowns are the OTA outputs, each virtual ground being -output/gain, or with the
    // outputs given the virtual grounds, then the floating nets; charge is weight . volts
    localparam int SLOTS = 4;
    real inverse [SLOTS][UNKNOWNS][UNKNOWNS];
    real by_level [SLOTS][UNKNOWNS];
    real by_output1 [SLOTS][UNKNOWNS];
    real by_output2 [SLOTS][UNKNOWNS];
    real weight [2][UNKNOWNS][NETS];

    // work space of prepare
    real matrix [UNKNOWNS][2 * UNKNOWNS];
    real net_coef [NETS][UNKNOWNS];
    real net_constant [NETS];

    // vin as OTA 2's output sees it in p1, through the loop's pole
    real vin_seen;
    real vin_last;
    real update_time;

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

    function automatic real from_db(input real db);
        return 10.0 ** (db / 20.0);
    endfunction

    // nets that are ever part of a virtual ground or left floating; their pairs are the parameters
    function automatic bit inner(input int net);
        return net == LEFT2 || net == RIGHT2 || net == RIGHT14 || net == RIGHT56 || net == X1 || net == X2;
    endfunction

    function automatic int output_role(input int ota);
        return ota == 0 ? OUTPUT1 : OUTPUT2;
    endfunction

    function automatic int ground_role(input int ota);
        return ota == 0 ? GROUND1 : GROUND2;
    endfunction

    // feedback factor: capacitance to the OTA's own output over all capacitance on its virtual ground
    function automatic real feedback(input int ota, input int phase);
        real own, all;
        own = 0.0;
        all = 0.0;
        for (int i = 0; i < NETS; i++) begin
            if (role[phase][i] != ground_role(ota))
                continue;
            for (int j = 0; j < NETS; j++) begin
                if (role[phase][j] == ground_role(ota))
                    continue;
                all = all + cap[i][j];
                if (role[phase][j] == output_role(ota))
                    own = own + cap[i][j];
            end
        end
        if (!(own > 0.0))
            $fatal(1, "biquad_model: OTA %0d has no feedback capacitance in p%0d", ota + 1, phase + 1);
        return own / all;
    endfunction

    initial begin
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "biquad_model: no +model_params=PATH given");

        net_name = '{"vcm", "vin", "v1", "vout", "left1", "left2", "left4", "left5", "left6",
                     "right2", "right14", "right56", "x1", "x2"};

        // k2 takes vin on left2 in p1, with its top plate on right2 or right56, which join x2
        // in p1; left2 and right2 float through p2
        role = '{'{FIXED, INPUT, OUTPUT1, OUTPUT2, INPUT, INPUT, OUTPUT2, OUTPUT1, OUTPUT2,
                   GROUND2, FIXED, GROUND2, GROUND1, GROUND2},
                 '{FIXED, INPUT, OUTPUT1, OUTPUT2, FIXED, FLOATING, FIXED, FIXED, FIXED,
                   FLOATING, GROUND1, FIXED, GROUND1, GROUND2}};
        for (int phase = 0; phase < 2; phase++) begin
            int floating;
            floating = 2;
            for (int i = 0; i < NETS; i++)
                case (role[phase][i])
                    GROUND1:  unknown[phase][i] = 0;
                    GROUND2:  unknown[phase][i] = 1;
                    FLOATING: begin
                        unknown[phase][i] = floating;
                        floating++;
                    end
                    default:  unknown[phase][i] = -1;
                endcase
        end

        for (int i = 0; i < NETS; i++)
            for (int j = 0; j < NETS; j++)
                cap[i][j] = 0.0;
        for (int i = 0; i < NETS; i++)
            for (int j = i + 1; j < NETS; j++)
                if (inner(i) || inner(j)) begin
                    cap[i][j] = param($sformatf("c_%s_%s_f", net_name[i], net_name[j]));
                    if (cap[i][j] < 0.0)
                        $fatal(1, "biquad_model: c_%s_%s_f is negative", net_name[i], net_name[j]);
                    cap[j][i] = cap[i][j];
                end
        void'(positive("c_v1_x1_f"));
        void'(positive("c_vout_x2_f"));

        // two plates floating together with nothing else on them leave their common level
        // undefined, so each net that floats gets 1 zF more to vcm; it moves no figure
        for (int i = 0; i < NETS; i++)
            if (role[P1][i] == FLOATING || role[P2][i] == FLOATING) begin
                cap[i][VCM] = cap[i][VCM] + 1e-21;
                cap[VCM][i] = cap[i][VCM];
            end

        gain[0][P2] = from_db(positive("gain1_int_db"));
        gain[0][P1] = from_db(positive("gain1_hold_db"));
        gain[1][P1] = from_db(positive("gain2_int_db"));
        gain[1][P2] = from_db(positive("gain2_hold_db"));
        ugf[0][P2] = positive("ugf1_int_hz");
        ugf[0][P1] = positive("ugf1_hold_hz");
        ugf[1][P1] = positive("ugf2_int_hz");
        ugf[1][P2] = positive("ugf2_hold_hz");
        phase_time[P1] = positive("phase1_s");
        phase_time[P2] = positive("phase2_s");

        // single-pole loops: what is left of a step after the phase
        for (int ota = 0; ota < 2; ota++)
            for (int phase = 0; phase < 2; phase++)
                residue[ota][phase] = $exp(-2.0 * PI * ugf[ota][phase] * feedback(ota, phase) * phase_time[phase]);
        tau2_int = 1.0 / (2.0 * PI * ugf[1][P1] * feedback(1, P1));
        for (int phase = 0; phase < 2; phase++) begin
            prepare(phase, 1'b1);
            prepare(phase, 1'b0);
        end

        // start from rest at vcm
        for (int i = 0; i < NETS; i++)
            volts[i] = 0.0;
        vin_last = vin - vcm;
        vin_seen = vin_last;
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
            vin_seen = pole(vin_seen, vin_last, ramp, span, tau2_int);
            update_time = now;
        end
        vin_last = vin - vcm;
    endtask

    function automatic int slot(input int phase, input bit targets);
        return 2 * phase + (targets ? 1 : 0);
    endfunction

    // each net's voltage in the phase as net_coef . unknowns + net_constant
    task automatic express(input int phase, input bit targets, input real level,
                           input real output1, input real output2);
        for (int i = 0; i < NETS; i++) begin
            for (int k = 0; k < UNKNOWNS; k++)
                net_coef[i][k] = 0.0;
            net_constant[i] = 0.0;
            case (role[phase][i])
                INPUT:    net_constant[i] = level;
                OUTPUT1:  if (targets) net_coef[i][0] = 1.0; else net_constant[i] = output1;
                OUTPUT2:  if (targets) net_coef[i][1] = 1.0; else net_constant[i] = output2;
                GROUND1:  net_coef[i][0] = targets ? -1.0 / gain[0][phase] : 1.0;
                GROUND2:  net_coef[i][1] = targets ? -1.0 / gain[1][phase] : 1.0;
                FLOATING: net_coef[i][unknown[phase][i]] = 1.0;
                default:  ;
            endcase
        end
    endtask

    // what the fixed part of the voltages takes from each group's charge
    task automatic constant_part(input int phase, input int here, input int which);
        real sum;
        for (int row = 0; row < UNKNOWNS; row++) begin
            sum = 0.0;
            for (int i = 0; i < NETS; i++)
                if (unknown[phase][i] == row)
                    for (int j = 0; j < NETS; j++)
                        sum = sum + cap[i][j] * (net_constant[i] - net_constant[j]);
            case (which)
                0:       by_level[here][row] = sum;
                1:       by_output1[here][row] = sum;
                default: by_output2[here][row] = sum;
            endcase
        end
    endtask

    task automatic prepare(input int phase, input bit targets);
        int here;
        here = slot(phase, targets);

        express(phase, targets, 1.0, 0.0, 0.0);
        constant_part(phase, here, 0);
        express(phase, targets, 0.0, 1.0, 0.0);
        constant_part(phase, here, 1);
        express(phase, targets, 0.0, 0.0, 1.0);
        constant_part(phase, here, 2);

        for (int row = 0; row < UNKNOWNS; row++)
            for (int k = 0; k < 2 * UNKNOWNS; k++)
                matrix[row][k] = (k == row + UNKNOWNS) ? 1.0 : 0.0;
        for (int i = 0; i < NETS; i++) begin
            int row;
            row = unknown[phase][i];
            if (row < 0)
                continue;
            for (int j = 0; j < NETS; j++)
                for (int k = 0; k < UNKNOWNS; k++)
                    matrix[row][k] = matrix[row][k] + cap[i][j] * (net_coef[i][k] - net_coef[j][k]);
        end

        // an unknown that no net uses, or a floating net without capacitance, is pinned at zero
        for (int row = 0; row < UNKNOWNS; row++) begin
            bit empty;
            empty = 1'b1;
            for (int k = 0; k < UNKNOWNS; k++)
                if (matrix[row][k] != 0.0)
                    empty = 1'b0;
            if (empty)
                matrix[row][row] = 1.0;
        end

        // Gauss-Jordan with partial pivoting on [matrix | identity]
        for (int column = 0; column < UNKNOWNS; column++) begin
            int best;
            real swap, factor;
            best = column;
            for (int row = column + 1; row < UNKNOWNS; row++)
                if ($abs(matrix[row][column]) > $abs(matrix[best][column]))
                    best = row;
            if (matrix[best][column] == 0.0)
                $fatal(1, "biquad_model: the charge balance of p%0d has no solution", phase + 1);
            for (int k = 0; k < 2 * UNKNOWNS; k++) begin
                swap = matrix[column][k];
                matrix[column][k] = matrix[best][k];
                matrix[best][k] = swap;
            end
            factor = matrix[column][column];
            for (int k = 0; k < 2 * UNKNOWNS; k++)
                matrix[column][k] = matrix[column][k] / factor;
            for (int row = 0; row < UNKNOWNS; row++) begin
                if (row == column)
                    continue;
                factor = matrix[row][column];
                for (int k = 0; k < 2 * UNKNOWNS; k++)
                    matrix[row][k] = matrix[row][k] - factor * matrix[column][k];
            end
        end
        for (int row = 0; row < UNKNOWNS; row++)
            for (int k = 0; k < UNKNOWNS; k++)
                inverse[here][row][k] = matrix[row][k + UNKNOWNS];

        // charge of each group from the voltages its nets held as the phase began
        for (int row = 0; row < UNKNOWNS; row++)
            for (int net = 0; net < NETS; net++)
                weight[phase][row][net] = 0.0;
        for (int i = 0; i < NETS; i++) begin
            int row;
            row = unknown[phase][i];
            if (row < 0)
                continue;
            for (int j = 0; j < NETS; j++) begin
                weight[phase][row][i] = weight[phase][row][i] + cap[i][j];
                weight[phase][row][j] = weight[phase][row][j] - cap[i][j];
            end
        end
    endtask

    // one phase: the settled outputs for the input that OTA 2 sees, what each output keeps of
    // its step from the start of the phase, then the virtual grounds from the charges with the
    // input itself, so that a virtual ground holds what the outputs have not delivered
    task automatic run_phase(input int phase, input real seen, input real level);
        real charge [UNKNOWNS];
        real solution [UNKNOWNS];
        real rhs [UNKNOWNS];
        real output1, output2;
        int here;

        for (int row = 0; row < UNKNOWNS; row++) begin
            charge[row] = 0.0;
            for (int net = 0; net < NETS; net++)
                charge[row] = charge[row] + weight[phase][row][net] * volts[net];
        end

        here = slot(phase, 1'b1);
        for (int row = 0; row < UNKNOWNS; row++)
            rhs[row] = charge[row] - seen * by_level[here][row];
        for (int row = 0; row < 2; row++) begin
            solution[row] = 0.0;
            for (int k = 0; k < UNKNOWNS; k++)
                solution[row] = solution[row] + inverse[here][row][k] * rhs[k];
        end
        output1 = solution[0] + (volts[V1] - solution[0]) * residue[0][phase];
        output2 = solution[1] + (volts[VOUT] - solution[1]) * residue[1][phase];

        here = slot(phase, 1'b0);
        for (int row = 0; row < UNKNOWNS; row++)
            rhs[row] = charge[row] - level * by_level[here][row] - output1 * by_output1[here][row]
                - output2 * by_output2[here][row];
        for (int row = 0; row < UNKNOWNS; row++) begin
            solution[row] = 0.0;
            for (int k = 0; k < UNKNOWNS; k++)
                solution[row] = solution[row] + inverse[here][row][k] * rhs[k];
        end

        for (int i = 0; i < NETS; i++)
            case (role[phase][i])
                INPUT:   volts[i] = level;
                OUTPUT1: volts[i] = output1;
                OUTPUT2: volts[i] = output2;
                default: volts[i] = unknown[phase][i] < 0 ? 0.0 : solution[unknown[phase][i]];
            endcase
    endtask

    always @(vin) if (ready)
        follow_vin();

    // end of p1 (falling clk): k1 and k2 take vin, k4 and k6 take vout. Nothing outside reaches
    // the integrators in p2, so the value that the rising edge reads is known here, and vout
    // takes it now and keeps it through the read edge.
    always @(negedge clk) if (ready) begin : end_of_p1
        real level;

        // wait 1 ps, so that a vin that changes at this instant is taken whichever process
        // the simulator runs first
        #1ps;
        follow_vin();
        level = vin - vcm;

        run_phase(P1, vin_seen, level);
        run_phase(P2, level, level);
        v1 = vcm + volts[V1];
        vout = vcm + volts[VOUT];
    end

endmodule
