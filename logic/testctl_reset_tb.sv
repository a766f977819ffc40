`timescale 1ns / 1ps

module testctl_reset_tb;

    localparam real PERIOD = 125.0;
    localparam int  TRIALS = 40;
    localparam int  CYCLES_AFTER = 40;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic tm0 = 1'bx;
    logic tm1 = 1'bx;
    logic en = 1'b1;
    logic sel_v1, sel_out, sel_vcm, buf_en;

    int  samples = 0;
    int  unknown_outputs = 0;
    int  seed = 7;
    logic clock_on = 1'b0;
    logic judging = 1'b0;

    testctl dut (.*);

    always begin
        #(PERIOD / 2.0);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic sample(input string when);
        logic [3:0] outputs;
        outputs = {sel_v1, sel_out, sel_vcm, buf_en};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown output at %t %s: sel_v1 %b sel_out %b sel_vcm %b buf_en %b",
                         $time, when, sel_v1, sel_out, sel_vcm, buf_en);
            end
        end
    endtask

    always @(negedge clk) begin
        if (judging) sample("after reset");
    end

    function automatic logic random_level(input int choice);
        case (choice)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // pins of unknown, floating or random level, moved at random times while reset is held
    task automatic stir_pins(input int count, input logic known);
        repeat (count) begin
            #($urandom(seed) % 97 + 3);
            tm0 = known ? 1'($urandom(seed)) : random_level($urandom(seed) % 4);
            tm1 = known ? 1'($urandom(seed)) : random_level($urandom(seed) % 4);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int trial = 0; trial < TRIALS; trial++) begin

            // power-up state: the clock may be stopped or unknown, the pins anything
            judging = 1'b0;
            clock_on = trial % 2;
            if (trial % 4 >= 2) clk = 1'bx;
            rst_n = (trial == 0) ? 1'bx : random_level($urandom(seed) % 4);
            stir_pins(4, 1'b0);

            // reset asserted with the pins still unknown
            rst_n = 1'b0;
            #(1.0);
            sample("as reset is asserted");
            stir_pins(3, 1'b0);
            sample("while reset is held");
            clock_on = 1'b1;
            if (clk !== 1'b0 && clk !== 1'b1) clk = 1'b0;
            stir_pins(6, 1'b0);
            sample("while reset is held with the clock running");

            // the pins settle to known levels and reset is released off the clock edge
            stir_pins(2, 1'b1);
            #($urandom(seed) % 125);
            rst_n = 1'b1;
            judging = 1'b1;
            repeat (CYCLES_AFTER) begin
                @(posedge clk);
                if ($urandom(seed) % 3 == 0) begin
                    #($urandom(seed) % 120 + 1);
                    tm0 = 1'($urandom(seed));
                    tm1 = 1'($urandom(seed));
                end
            end
        end
        judging = 1'b0;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(1.0e6);
        $fatal(1, "testctl_reset_tb did not finish");
    end

endmodule
