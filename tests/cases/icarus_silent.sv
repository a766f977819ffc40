module icarus_silent;
    initial $finish;
endmodule
