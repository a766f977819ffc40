`timescale 1ns / 1ps

module corbi_tb;

    localparam real PERIOD = 125.0;
    localparam real WAIT_NS = 4000.0;
    localparam real PAD_TOLERANCE = 0.005;
    localparam real NODE_SEPARATION = 0.05;
    localparam real HOLD_TOLERANCE = 0.001;
    localparam int  MAX_CLOSE_CYCLES = 16;
    localparam int  WARM_UP_CYCLES = 8;
    localparam int  SYNC_CYCLES = 5;

    real  vin = 0.75;
    real  vcm = 0.6;
    real  iref = 10.0e-6;
    real  vdd = 1.8;
    real  vss = 0.0;
    real  vout, pad;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tm0 = 1'b0;
    logic tm1 = 1'b0;
    logic en = 1'b1;
    logic pad_driven;

    int checks = 0;
    int failures = 0;

    logic [1:0] target = 2'b00;
    logic [1:0] previous = 2'b00;
    realtime    last_pin_change = 0.0;
    int         enabled_edges = 0;
    logic [2:0] selects_before = 3'b000;

    corbi_model dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    wire [2:0] selects = {dut.sel_v1, dut.sel_out, dut.sel_vcm};
    wire       buf_en = dut.buf_en;

    function automatic logic [2:0] select_of(input logic [1:0] code);
        case (code)
            2'b01:   return 3'b100;
            2'b10:   return 3'b010;
            2'b11:   return 3'b001;
            default: return 3'b000;
        endcase
    endfunction

    function automatic real node_of(input logic [1:0] code);
        case (code)
            2'b01:   return dut.v1;
            2'b10:   return vout;
            default: return vcm;
        endcase
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %t: %s (code %b, selects %b, buf_en %b, pad %.4f V)",
                     $time, what, target, selects, buf_en, pad);
        end
    endtask

    // sequence rules, judged on every change of the controller's outputs
    always @(selects or buf_en) begin
        #0;
        if (rst_n === 1'b1 || rst_n === 1'b0) begin
            if ($countones(selects) > 1)
                check(1'b0, "two mux gates closed at once");
            if ((selects & ~selects_before) != 3'b000) begin
                check(buf_en === 1'b1 && enabled_edges >= WARM_UP_CYCLES,
                      "gate closed without the buffer on for 8 cycles");
                check(selects == select_of(target)
                      || (selects == select_of(previous) && $realtime - last_pin_change <= SYNC_CYCLES * PERIOD),
                      "gate of a code other than the pins' closed");
                check(selects_before == 3'b000, "gate changed without opening first");
                check($realtime - last_pin_change <= MAX_CLOSE_CYCLES * PERIOD,
                      "gate closed more than 16 cycles after the last pin change");
            end
            if (buf_en !== 1'b1 && selects != 3'b000)
                check(1'b0, "gate closed with the buffer off");
        end
        selects_before = selects;
    end

    always @(posedge clk) begin
        enabled_edges = (buf_en === 1'b1) ? enabled_edges + 1 : 0;
    end

    always @(negedge buf_en) begin
        check(selects == 3'b000 || rst_n === 1'b0 || en === 1'b0, "buffer turned off under a closed gate");
    end

    // pins change off the clock edge, tm0 first for a positive skew
    // the old code can still close its gate while the new one passes the synchroniser
    task automatic set_code(input logic [1:0] code, input real skew_ns);
        previous = target;
        target = code;
        if (skew_ns >= 0.0) begin
            tm0 = code[0];
            #(skew_ns);
            tm1 = code[1];
        end else begin
            tm1 = code[1];
            #(-skew_ns);
            tm0 = code[0];
        end
        last_pin_change = $realtime;
    endtask

    // the node on the pad, or a pad that is left alone in normal mode
    task automatic expect_pad(input string name);
        logic stayed_off;
        logic [1:0] other;
        stayed_off = 1'b1;
        while ($realtime - last_pin_change < WAIT_NS) begin
            #(1.0);
            if (target == 2'b00 && $realtime - last_pin_change > MAX_CLOSE_CYCLES * PERIOD && pad_driven !== 1'b0)
                stayed_off = 1'b0;
        end
        if (target == 2'b00) begin
            check(pad_driven === 1'b0 && stayed_off, {name, ": pad driven in normal mode"});
            check(selects == 3'b000 && buf_en === 1'b0, {name, ": gate or buffer left on in normal mode"});
        end else begin
            check(pad_driven === 1'b1, {name, ": pad not driven"});
            check(selects == select_of(target) && buf_en === 1'b1, {name, ": wrong gate"});
            check($abs(pad - node_of(target)) < PAD_TOLERANCE, {name, ": pad does not show the node"});
            for (int code = 1; code < 4; code++) begin
                if (code != target) begin
                    other = code;
                    check($abs(node_of(target) - node_of(other)) > NODE_SEPARATION,
                          {name, ": nodes too close to tell apart"});
                end
            end
        end
    endtask

    // with the buffer off the pad keeps whatever charge the tester left on it
    task automatic expect_held(input real volts, input string name);
        dut.test_path.precharge(volts);
        #(WAIT_NS);
        check(pad_driven === 1'b0 && $abs(pad - volts) < HOLD_TOLERANCE, {name, ": pad did not hold its charge"});
    endtask

    task automatic change(input logic [1:0] code, input real skew_ns, input string name);
        #(37.0);
        set_code(code, skew_ns);
        expect_pad(name);
    endtask

    string name;
    real skews[6] = '{0.0, 60.0, -60.0, 200.0, -250.0, 250.0};
    real rails[2];

    initial begin

        $timeformat(-9, 1, " ns", 0);
        rails[0] = vss;
        rails[1] = vdd;

        // reset, then let the filter settle
        #(3 * PERIOD + 20.0);
        check({selects, buf_en} === 4'b0000, "outputs during reset");
        rst_n = 1'b1;
        #(10000.0);
        check(pad_driven === 1'b0, "pad driven after reset");
        expect_held(vdd, "normal after reset");

        // every code from normal, the pad precharged to each rail
        for (int rail = 0; rail < 2; rail++) begin
            for (int code = 1; code < 4; code++) begin
                dut.test_path.precharge(rails[rail]);
                $sformat(name, "00 to %b from %.1f V", code[1:0], rails[rail]);
                change(code[1:0], 0.0, name);
                change(2'b00, 0.0, {name, ", back to normal"});
                expect_held(rails[1 - rail], {name, ", held"});
            end
        end

        // every change between codes, with skews of up to two cycles in both orders
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from != to) begin
                    for (int skew = 0; skew < 6; skew++) begin
                        change(from[1:0], 0.0, "start");
                        $sformat(name, "%b to %b, skew %.0f ns", from[1:0], to[1:0], skews[skew]);
                        change(to[1:0], skews[skew], name);
                    end
                end
            end
        end

        // a new code during the warm-up, and normal during the warm-up
        change(2'b00, 0.0, "start");
        set_code(2'b01, 0.0);
        wait (buf_en === 1'b1);
        #(3 * PERIOD);
        change(2'b10, 0.0, "01 changed to 10 in its warm-up");
        change(2'b11, 0.0, "start");
        set_code(2'b01, 0.0);
        wait (selects == 3'b000);
        #(4 * PERIOD);
        change(2'b10, 120.0, "11 to 01 changed to 10 in its warm-up, skewed");
        set_code(2'b11, 0.0);
        wait (buf_en === 1'b1 && selects == 3'b000);
        #(2 * PERIOD);
        change(2'b00, 0.0, "11 changed to normal in its warm-up");

        // a pin glitch shorter than the filter selects nothing
        tm1 = 1'b1;
        #(PERIOD);
        tm1 = 1'b0;
        expect_held(vss, "glitch on tm1");

        // reset pulsed in the warm-up and with a gate closed
        set_code(2'b10, 0.0);
        wait (buf_en === 1'b1);
        #(2 * PERIOD + 30.0);
        rst_n = 1'b0;
        #(1.0);
        check({selects, buf_en} === 4'b0000 && pad_driven === 1'b0, "outputs right after reset in the warm-up");
        #(PERIOD);
        rst_n = 1'b1;
        last_pin_change = $realtime;
        expect_pad("10 after reset in the warm-up");
        #(PERIOD + 50.0);
        rst_n = 1'b0;
        #(1.0);
        check({selects, buf_en} === 4'b0000 && pad_driven === 1'b0, "outputs right after reset with a gate closed");
        #(2 * PERIOD);
        rst_n = 1'b1;
        last_pin_change = $realtime;
        expect_pad("10 after reset with a gate closed");

        // power-down with a gate closed, the clock left running
        change(2'b01, 0.0, "01 before power-down");
        #(PERIOD + 40.0);
        en = 1'b0;
        #(1.0);
        check({selects, buf_en} === 4'b0000 && pad_driven === 1'b0, "outputs right after en fell with a gate closed");
        #(20 * PERIOD);
        check({selects, buf_en} === 4'b0000 && pad_driven === 1'b0, "outputs after 20 cycles of power-down");
        en = 1'b1;
        last_pin_change = $realtime;
        expect_pad("01 after power-down");
        change(2'b00, 0.0, "normal at the end");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(5.0e6);
        $fatal(1, "corbi_tb did not finish");
    end

endmodule
