`timescale 1ns / 1ps

module testpath_model #(
    parameter real SLEW_V_PER_US  = 2.0,
    parameter real UNITY_GAIN_MHZ = 5.0,
    parameter real DC_GAIN_DB     = 60.0,
    parameter real STEP_NS        = 1.0
) (
    input  real  v1,
    input  real  vout,
    input  real  vcm,
    input  logic sel_v1,
    input  logic sel_out,
    input  logic sel_vcm,
    input  logic buf_en,
    input  real  vdd,
    input  real  vss,
    output real  pad,
    output logic pad_driven
);

    localparam real PI = 3.141592653589793;
    localparam real TAU_NS = 1.0e3 / (2.0 * PI * UNITY_GAIN_MHZ);
    localparam real MAX_STEP_V = SLEW_V_PER_US * 1.0e-3 * STEP_NS;

    real bufin;
    real gain;
    real target;
    real change;

    initial begin
        pad = 0.0;
        gain = 10.0 ** (DC_GAIN_DB / 20.0);
        gain = gain / (1.0 + gain);
    end

    // mux: shorted inputs average, an open mux parks bufin on vcm
    always @* begin
        int closed;
        real sum;
        closed = 0;
        sum = 0.0;
        if (sel_v1 === 1'b1) begin
            closed++;
            sum += v1;
        end
        if (sel_out === 1'b1) begin
            closed++;
            sum += vout;
        end
        if (sel_vcm === 1'b1) begin
            closed++;
            sum += vcm;
        end
        bufin = (closed == 0) ? vcm : sum / closed;
    end

    assign pad_driven = (buf_en === 1'b1);

    // follower: single pole at the unity-gain frequency, slew-limited, clipped at the rails
    always #(STEP_NS) begin
        if (pad_driven) begin
            target = gain * bufin;
            change = (target - pad) * STEP_NS / TAU_NS;
            if (change > MAX_STEP_V) change = MAX_STEP_V;
            if (change < -MAX_STEP_V) change = -MAX_STEP_V;
            pad = pad + change;
            if (pad > vdd) pad = vdd;
            if (pad < vss) pad = vss;
        end
    end

    // the tester forcing the pad; with the buffer off the 20 pF keeps this charge
    task automatic precharge(input real volts);
        pad = volts;
    endtask

endmodule
