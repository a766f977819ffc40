module biquad_split_tb;

    localparam real PERIOD = 125.0;   // ns, 8 MHz
    localparam real EDGE = 1.0;       // ns, the clk ramp written to the table
    localparam real PI = 3.14159265358979323846;
    localparam integer MAX_TONES = 1024;

    logic clk = 1'b0;
    real vin, vcm, v1, vout;
    real step, stop, level;
    real frequency [0:MAX_TONES-1];
    real amplitude [0:MAX_TONES-1];
    integer tones = 0;
    integer table_file;
    logic clock_first, ready = 1'b0;
    string tones_path, table_path, order;

    biquad_model dut (.clk(clk), .vin(vin), .vcm(vcm), .v1(v1), .vout(vout));

    function automatic real source(input real time_ns);
        real sum;
        sum = vcm;
        for (int k = 0; k < tones; k++)
            sum = sum + amplitude[k] * $sin(2.0 * PI * frequency[k] * time_ns * 1e-9);
        return sum;
    endfunction

    task automatic read_tones();
        integer file, fields;
        string line, rest;
        real f, a;
        file = $fopen(tones_path, "r");
        if (file == 0)
            $fatal(1, "biquad_split_tb: cannot open tone file %s", tones_path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            fields = $sscanf(line, "%f %f %s", f, a, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "biquad_split_tb: %s: line is not \"frequency amplitude\": %s", tones_path, line);
            if (tones == MAX_TONES)
                $fatal(1, "biquad_split_tb: %s holds more than %0d tones", tones_path, MAX_TONES);
            frequency[tones] = f;
            amplitude[tones] = a;
            tones = tones + 1;
        end
        $fclose(file);
        if (tones == 0)
            $fatal(1, "biquad_split_tb: %s holds no tone", tones_path);
    endtask

    task automatic write_row(input real time_ns, input real clock);
        $fdisplay(table_file, "%.6e %.4f %.6e %.12e %.6e %.12e",
            time_ns * 1e-9, clock, time_ns * 1e-9, vout, time_ns * 1e-9, source(time_ns));
    endtask

    initial begin
        if (!$value$plusargs("tones=%s", tones_path))
            $fatal(1, "biquad_split_tb: no +tones=PATH given");
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "biquad_split_tb: no +table=PATH given");
        if (!$value$plusargs("stop_ns=%f", stop))
            $fatal(1, "biquad_split_tb: no +stop_ns=TIME given");
        if (!$value$plusargs("vcm=%f", vcm))
            $fatal(1, "biquad_split_tb: no +vcm=LEVEL given");
        if (!$value$plusargs("level=%f", level))
            level = 1.8;
        if (!$value$plusargs("step_ns=%f", step))
            step = 2.5;
        if (!$value$plusargs("order=%s", order))
            $fatal(1, "biquad_split_tb: no +order=clock_first|vin_first given");
        if (order != "clock_first" && order != "vin_first")
            $fatal(1, "biquad_split_tb: +order=%s is neither clock_first nor vin_first", order);
        if (step <= 0.0 || PERIOD / 2.0 / step != $floor(PERIOD / 2.0 / step))
            $fatal(1, "biquad_split_tb: step_ns=%g does not divide a half period", step);
        clock_first = (order == "clock_first");
        read_tones();
        table_file = $fopen(table_path, "w");
        if (table_file == 0)
            $fatal(1, "biquad_split_tb: cannot write %s", table_path);
        vin = source(0.0);
        ready = 1'b1;
        #(stop);
        $fclose(table_file);
        $finish;
    end

    // clock and input in processes of their own; where both move at one instant, #0 puts the
    // one named second behind the other
    initial begin
        wait (ready);
        forever begin
            #(PERIOD / 2.0);
            if (!clock_first)
                #0;
            clk = ~clk;
        end
    end

    initial begin
        wait (ready);
        forever begin
            #(step);
            if (clock_first)
                #0;
            vin = source($realtime);
        end
    end

    // rows 1 ps after each edge, in the form and at the instant of biquad_tb
    always @(posedge clk) begin
        #0.001;
        write_row($realtime - 0.001, 0.0);
        write_row($realtime - 0.001 + EDGE, level);
    end

    always @(negedge clk) begin
        #0.001;
        write_row($realtime - 0.001, level);
        write_row($realtime - 0.001 + EDGE, 0.0);
    end

endmodule
