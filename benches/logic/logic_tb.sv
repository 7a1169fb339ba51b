// =============================================================================
// logic_tb.sv : self-checking debounce bench around the model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // -------------------------------------------------------------------------
    // Timing and electrode
    // -------------------------------------------------------------------------
    localparam real PERIOD = 1.0e9 / 32768.0;   // ns
    localparam real HALF   = PERIOD / 2.0;
    localparam real UNIT   = 2.5e-12;           // electrode codes count 2.5 pF
    localparam real EARLY  = 5.0;               // ns before the falling edge
    localparam real PULSE  = 1000.0;            // ns of reset
    localparam int  STOP   = 4;                 // periods with the clock held high
    localparam int  LIMIT  = 400;               // periods before the watchdog

    real  vr    = 1.5;
    real  vth   = 1.25;
    real  cp    = 4 * UNIT;
    real  vx;
    logic clk   = 1'b1;
    logic held  = 1'b0;
    logic range_a;
    logic rst_n;
    logic raw;
    logic touch;

    cotap_model dut (
        .vr      (vr),
        .vth     (vth),
        .cp      (cp),
        .clk     (clk),
        .range_a (range_a),
        .rst_n   (rst_n),
        .vx      (vx),
        .raw     (raw),
        .touch   (touch)
    );

    // -------------------------------------------------------------------------
    // Clock, starting high
    // -------------------------------------------------------------------------
    // The falling edge waits while held is set, so the clock stops high.
    always begin
        #(HALF);
        wait (!held);
        clk = 1'b0;
        #(HALF);
        clk = 1'b1;
    end

    initial begin
        #(LIMIT * PERIOD);
        $display("watchdog: the bench did not end within %0d periods", LIMIT);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int    failures  = 0;
    int    checks    = 0;
    string case_name = "start";
    int    step      = 0;

    // expected touch after the next sample, and the step that it belongs to
    logic  due       = 1'bx;
    string due_case;
    int    due_step;

    task automatic check(input string what, input logic value, input logic expected,
                         input string name, input int index);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL %.3f ns, %s, step %0d: %s is %b, expected %b",
                     $realtime, name, index, what, value, expected);
        end
    endtask

    task automatic check_due;
        if (due !== 1'bx)
            check("touch", touch, due, due_case, due_step);
        due = 1'bx;
    endtask

    // touch moves only at a sample or in reset
    realtime last_fall = -1.0;

    always @(negedge clk)
        last_fall = $realtime;

    always @(touch)
        if (rst_n === 1'b1 && $realtime != last_fall) begin
            failures++;
            $display("FAIL %.3f ns, %s, step %0d: touch moved to %b between samples",
                     $realtime, case_name, step, touch);
        end

    // -------------------------------------------------------------------------
    // One period of stimulus
    // -------------------------------------------------------------------------
    // A step starts a quarter period after a rising edge and sets the electrode
    // for the share that follows. Its decision is taken at the next rising edge
    // and read a quarter period later, one period after the electrode moved.
    // The falling edge inside the step samples the decision of the step before.
    //   event  P  range toggled in the precharge, with the electrode
    //          F  range toggled EARLY ns before the falling edge
    //          H  clock held high for STOP periods, range toggled halfway
    //          S  range toggled in the share
    //          R  reset pulse in the share
    //   raw    0, 1 or x; a change in the share leaves the next decision on
    //          the old capacitor
    task automatic period_step(input byte code, input byte event_code,
                               input byte raw_code, input byte touch_code);
        cp = (code - "0") * UNIT;

        case (event_code)
            "P": range_a = !range_a;
            "F": begin
                #(HALF / 2.0 - EARLY);
                range_a = !range_a;
            end
            "H": begin
                held = 1'b1;
                #(STOP * PERIOD / 2.0);
                range_a = !range_a;
                #(STOP * PERIOD / 2.0);
                held = 1'b0;
            end
            default: ;
        endcase

        @(negedge clk);
        #1 check_due;

        case (event_code)
            "S": begin
                #(HALF / 2.0 - 1.0);
                range_a = !range_a;
            end
            "R": begin
                #(HALF / 2.0 - 1.0);
                rst_n = 1'b0;
                #1 check("touch in reset", touch, 1'b0, case_name, step);
                #(PULSE) rst_n = 1'b1;
            end
            default: ;
        endcase

        @(posedge clk);
        #(HALF / 2.0);
        case (raw_code)
            "0": check("raw", raw, 1'b0, case_name, step);
            "1": check("raw", raw, 1'b1, case_name, step);
            default: check("raw", raw, 1'bx, case_name, step);
        endcase

        due      = touch_code == "1" ? 1'b1 : 1'b0;
        due_case = case_name;
        due_step = step;
        step++;
    endtask

    // found is declared outside the loop, because vvp 13 crashed on this
    // function with the declaration inside it
    function automatic bit only_of(input string column, input string allowed);
        bit found;
        for (int i = 0; i < column.len(); i++) begin
            found = 0;
            for (int j = 0; j < allowed.len(); j++)
                if (column[i] == allowed[j])
                    found = 1;
            if (!found)
                return 0;
        end
        return 1;
    endfunction

    // Each column holds one character a step: electrode in units of 2.5 pF,
    // event, expected raw and expected touch after the step's sample.
    task automatic run_case(input string name, input string electrode,
                            input string events, input string raws, input string flags);
        case_name = name;
        step      = 0;
        if (events.len() != electrode.len() || raws.len() != electrode.len()
                || flags.len() != electrode.len() || electrode.len() == 0
                || !only_of(electrode, "1248") || !only_of(events, ".PFHSR")
                || !only_of(raws, "01x") || !only_of(flags, "01")) begin
            failures++;
            $display("FAIL %s: malformed case", name);
            return;
        end
        for (int i = 0; i < electrode.len(); i++)
            period_step(electrode[i], events[i], raws[i], flags[i]);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Range A takes 10 pF untouched (4) and 20 pF touched (8), range B 2.5 pF
    // (1) and 5 pF (2). A 10 pF electrode looks touched in range B, and 2.5 pF
    // looks untouched in range A. A reset returns both synchronizer stages to
    // range B, so in range A the first sample after a reset restarts the count.
    initial begin
        #1 range_a = 1'b1;
        #99 rst_n = 1'b0;
        #1 check("touch in reset", touch, 1'b0, case_name, step);
        @(negedge clk);
        #(HALF / 2.0) rst_n = 1'b1;
        @(posedge clk);
        #(HALF / 2.0) check("raw", raw, 1'b0, case_name, step);
        due      = 1'b0;
        due_case = case_name;
        due_step = step;

        // case                                electrode       event           raw             touch
        run_case("four touched set, four untouched clear",
                                               "4888844444",   "..........",   "0111100000",   "0000111100");
        run_case("three touched do not set",   "88848888",     "........",     "11101111",     "00000001");
        run_case("three untouched do not clear",
                                               "44484444",     "........",     "00010000",     "11111110");
        run_case("alternating never sets",     "8484848484",   "..........",   "1010101010",   "0000000000");
        run_case("alternating never clears",   "888848484848", "............", "111101010101", "000111111111");
        run_case("reset while touched",        "88888884444",  ".R.........",  "11111110000",  "10000111110");
        run_case("reset in the middle of a count",
                                               "88888884444",  "..R........",  "11111110000",  "00000011110");

        run_case("precharge, A to B, 10 pF",   "44444444",     "..P.....",     "00111111",     "00000011");
        run_case("share, B to A, 10 pF",       "4444444",      ".S.....",      "1100000",      "1111100");
        run_case("share, A to B, during a count",
                                               "88888888",     "..S.....",     "11111111",     "00000011");
        run_case("reset while touched, range B",
                                               "88888",        ".R...",        "11111",        "10001");
        run_case("reset in a count, range B",  "11112222222",  "......R....",  "00001111111",  "11100000011");
        run_case("precharge, B to A, during a count",
                                               "11111111",     "..P.....",     "00000000",     "11111100");
        run_case("before the fall, A to B, during a count",
                                               "88888888",     "..F.....",     "11x11111",     "00000011");
        run_case("clock stopped, B to A, during a count",
                                               "11111111",     "..H.....",     "00000000",     "11111100");
        run_case("clock stopped, A to B, 10 pF",
                                               "44444444",     "..H.....",     "00111111",     "00000011");
        run_case("before the fall, B to A, 10 pF",
                                               "4444444",      ".F.....",      "1x00000",      "1111100");
        run_case("precharge, A to B, during a count",
                                               "88888888",     "..P.....",     "11111111",     "00000011");
        run_case("share, B to A, during a count",
                                               "11111111",     "..S.....",     "00000000",     "11111100");
        run_case("precharge, A to B, after the fourth",
                                               "88888",        "....P",        "11111",        "00011");
        run_case("clock stopped, B to A, after the fourth",
                                               "11111",        "....H",        "00000",        "11100");
        run_case("before the fall, A to B, after the fourth",
                                               "88888",        "....F",        "1111x",        "00011");

        @(negedge clk);
        #1 check_due;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("done");
        $finish;
    end

endmodule
