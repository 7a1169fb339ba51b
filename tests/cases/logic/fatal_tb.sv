// =============================================================================
// fatal_tb.sv : a bench that stops with a fatal error
// =============================================================================

module fatal_tb;
    initial begin
        $display("checks = 3");
        $display("failures = 0");
        $fatal(1, "stopped before its end");
        $display("done");
    end
endmodule
