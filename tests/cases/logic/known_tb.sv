// =============================================================================
// known_tb.sv : a bench with one known failure
// =============================================================================

module known_tb;
    initial begin
        $display("FAIL 1.000 ns, known, step 0: touch is 1, expected 0");
        $display("checks = 3");
        $display("failures = 1");
        $display("done");
        $finish;
    end
endmodule
