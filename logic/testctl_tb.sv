`timescale 1ns / 1ps

module testctl_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tm0 = 1'b0;
    logic tm1 = 1'b0;
    logic en = 1'b1;
    logic sel_v1, sel_out, sel_vcm, buf_en;

    int passed = 0;
    int failed = 0;
    int enabled_cycles = 0;
    logic [2:0] selects_before = 3'b000;
    logic enable_before = 1'b0;

    testctl dut (.*);

    always #62.5 clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s (sel_v1 %b sel_out %b sel_vcm %b buf_en %b)",
                     $time, what, sel_v1, sel_out, sel_vcm, buf_en);
        end
    endtask

    // rules that hold on every cycle, sampled between edges
    always @(negedge clk) begin
        logic [2:0] selects;
        selects = {sel_v1, sel_out, sel_vcm};
        if ((^{selects, buf_en}) === 1'bx) begin
            check(1'b0, "unknown output");
        end else if (rst_n) begin
            if ($countones(selects) > 1)
                check(1'b0, "two gates closed at once");
            if (selects != 3'b000 && !buf_en)
                check(1'b0, "gate closed with the buffer off");
            if (selects != 3'b000 && selects != selects_before && selects_before != 3'b000)
                check(1'b0, "gate changed without opening first");
            if (selects != 3'b000 && selects_before == 3'b000 && enabled_cycles < 8)
                check(1'b0, "gate closed less than 8 cycles after the buffer came on");
            if (!buf_en && enable_before && selects_before != 3'b000)
                check(1'b0, "buffer turned off in the cycle its gate opened");
        end
        enabled_cycles = buf_en ? enabled_cycles + 1 : 0;
        selects_before = selects;
        enable_before = buf_en;
    end

    task automatic set_code(input logic [1:0] code, input real skew_ns);
        if (skew_ns > 0.0) begin
            tm0 = code[0];
            #(skew_ns);
            tm1 = code[1];
        end else begin
            tm1 = code[1];
            #(-skew_ns);
            tm0 = code[0];
        end
    endtask

    task automatic expect_mode(input logic [1:0] code, input string name);
        repeat (16) @(posedge clk);
        #1;
        check(sel_v1  === (code == 2'b01), {name, ": sel_v1"});
        check(sel_out === (code == 2'b10), {name, ": sel_out"});
        check(sel_vcm === (code == 2'b11), {name, ": sel_vcm"});
        check(buf_en  === (code != 2'b00), {name, ": buf_en"});
    endtask

    // a skewed change must never pass through the intermediate code's gate
    task automatic skewed_change(input logic [1:0] code, input real skew_ns, input int forbidden,
                                 input string name);
        logic seen;
        logic [2:0] selects;
        seen = 1'b0;
        fork
            begin
                #20.0;
                set_code(code, skew_ns);
                expect_mode(code, name);
            end
            begin
                repeat (40) begin
                    @(negedge clk);
                    selects = {sel_v1, sel_out, sel_vcm};
                    if (selects[forbidden] === 1'b1) seen = 1'b1;
                end
            end
        join_any
        disable fork;
        check(!seen, {name, ": intermediate code selected"});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset
        #100.0;
        check({sel_v1, sel_out, sel_vcm, buf_en} === 4'b0000, "outputs during reset");
        #37.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 check({sel_v1, sel_out, sel_vcm, buf_en} === 4'b0000, "outputs after reset");

        // each code in turn, pins changed off the clock edge
        #30.0 set_code(2'b01, 0.0);
        expect_mode(2'b01, "observe integrator");
        #45.0 set_code(2'b10, 0.0);
        expect_mode(2'b10, "observe output");
        #10.0 set_code(2'b11, 0.0);
        expect_mode(2'b11, "calibrate");
        #80.0 set_code(2'b00, 0.0);
        expect_mode(2'b00, "normal");

        // skewed pins: 00 to 11 passes 01, and 01 to 10 passes 11 (bit index 2 is sel_v1, 0 is sel_vcm)
        skewed_change(2'b11, 200.0, 2, "skew 00 to 11");
        #30.0 set_code(2'b00, 0.0);
        expect_mode(2'b00, "normal again");
        #30.0 set_code(2'b01, 0.0);
        expect_mode(2'b01, "observe integrator again");
        skewed_change(2'b10, -200.0, 0, "skew 01 to 10");

        // asynchronous reset in the middle of a mode
        @(posedge clk);
        #40.0 rst_n = 1'b0;
        #1 check({sel_v1, sel_out, sel_vcm, buf_en} === 4'b0000, "outputs right after reset asserted");
        repeat (3) @(posedge clk);
        #20.0 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check({sel_v1, sel_out, sel_vcm} === 3'b000, "gates stay open after reset");
        expect_mode(2'b10, "mode restored after reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "testctl_tb failed");
        $finish;
    end

endmodule
