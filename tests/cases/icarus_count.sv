module icarus_count;
    initial begin
        $display("checks = 7");
        $display("failures = 3");
        $finish;
    end
endmodule
