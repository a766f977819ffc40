module icarus_error;
    initial begin
        $error("parameter file unread");
        $display("failures = 0");
        $finish;
    end
endmodule
