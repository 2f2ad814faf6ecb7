// ============================================================================
// selftest_tb.sv : self-checking testbench of the self-test
// ============================================================================

`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real HIGH_NS   = 790.0;
    localparam real TESTER_NS = 300.0;
    localparam real CHECK_NS  = 10.0;
    localparam int  MAX_PRINT = 5;

    logic       REF;
    logic       RESET_N;
    logic       START;
    logic       UP_ON;
    logic       VALID_ON;
    logic       UP_OFF;
    logic       VALID_OFF;
    logic       HOLD;
    logic       PASS;
    logic [5:0] COUNT;

    // ------------------------------------------------------------------------
    // Design and loop model
    // ------------------------------------------------------------------------
    selftest dut (
        .REF       (REF),
        .RESET_N   (RESET_N),
        .START     (START),
        .UP_ON     (UP_ON),
        .VALID_ON  (VALID_ON),
        .UP_OFF    (UP_OFF),
        .VALID_OFF (VALID_OFF),
        .HOLD      (HOLD),
        .PASS      (PASS),
        .COUNT     (COUNT)
    );

    loop_model #(.AFTER_FALL(1'b0)) model_on  (.REF(REF), .HOLD(HOLD), .UP(UP_ON),  .VALID(VALID_ON));
    loop_model #(.AFTER_FALL(1'b1)) model_off (.REF(REF), .HOLD(HOLD), .UP(UP_OFF), .VALID(VALID_OFF));

    // ------------------------------------------------------------------------
    // REF at 1 MHz, duty 0.79
    // ------------------------------------------------------------------------
    // REF is unknown for the first 100 ns and rises at every whole microsecond.
    initial begin
        REF = 1'bx;
        #100.0 REF = 1'b0;
        #(PERIOD_NS - 100.0);
        forever begin
            REF = 1'b1;
            #(HIGH_NS) REF = 1'b0;
            #(PERIOD_NS - HIGH_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------
    int    failures        = 0;
    int    unknown_outputs = 0;
    int    case_failures   = 0;
    int    case_prints     = 0;
    int    unknown_prints  = 0;
    bit    reset_seen      = 1'b0;
    string case_name       = "power_up";
    string misses          = "";

    bit    exp_hold  = 1'b1;
    int    cycle     = 0;
    bit    released  = 1'b0;
    logic  exp_pass;
    int    exp_count;

    task automatic expect_now();
        int freeze;

        freeze = 0;
        if (model_on.finish_cycle != 0 && model_off.finish_cycle != 0)
            freeze = (model_on.finish_cycle > model_off.finish_cycle) ?
                     model_on.finish_cycle : model_off.finish_cycle;
        if (exp_hold) begin
            exp_count = 0;
            exp_pass  = 1'b0;
        end else if (freeze != 0) begin
            exp_count = (freeze > 63) ? 63 : freeze;
            exp_pass  = model_on.finish_locked && model_off.finish_locked && freeze <= 40;
        end else begin
            exp_count = (cycle > 63) ? 63 : cycle;
            exp_pass  = 1'b0;
        end
    endtask

    task automatic miss(input string what);
        failures++;
        case_failures++;
        if (case_prints < MAX_PRINT)
            $display("MISS %s at %0t ns, cycle %0d: %s", case_name, $time, cycle, what);
        case_prints++;
    endtask

    task automatic compare(input string where);
        expect_now();
        if (HOLD !== exp_hold || PASS !== exp_pass || COUNT !== exp_count[5:0])
            miss($sformatf("%s, HOLD %b PASS %b COUNT %0d against HOLD %b PASS %b COUNT %0d",
                           where, HOLD, PASS, COUNT, exp_hold, exp_pass, exp_count));
    endtask

    // Icarus 13 gave $isunknown true on a concatenation of known signals, so
    // the outputs are copied into one vector first.
    task automatic check_known(input string where);
        logic [7:0] outputs;

        outputs = {HOLD, PASS, COUNT};
        if (reset_seen && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_prints < MAX_PRINT)
                $display("UNKNOWN %s at %0t ns, %s: HOLD %b PASS %b COUNT %b",
                         case_name, $time, where, HOLD, PASS, COUNT);
            unknown_prints++;
        end
    endtask

    // expected release and cycle number, from START as sampled by REF
    always @(posedge REF) begin
        logic start_sampled;
        logic reset_sampled;

        start_sampled = START;
        reset_sampled = RESET_N;
        #(CHECK_NS);
        if (reset_sampled !== 1'b1) begin
            exp_hold = 1'b1;
            cycle    = 0;
        end else if (exp_hold) begin
            if (start_sampled === 1'b1) begin
                exp_hold = 1'b0;
                released = 1'b1;
                cycle    = 0;
            end
        end else begin
            cycle++;
        end
        check_known("after the rising edge");
        if (reset_seen)
            compare("after the rising edge");
    end

    always @(negedge REF) begin
        #(CHECK_NS);
        check_known("after the falling edge");
    end

    // asynchronous reset, checked before the next REF edge
    always @(negedge RESET_N) begin
        reset_seen = 1'b1;
        exp_hold   = 1'b1;
        cycle      = 0;
        #1.0;
        check_known("1 ns after reset");
        compare("1 ns after reset");
    end

    // ------------------------------------------------------------------------
    // Tester steps
    // ------------------------------------------------------------------------
    task automatic wait_cycles(input int n);
        repeat (n) @(posedge REF);
        #(TESTER_NS);
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        case_prints   = 0;
        released      = 1'b0;
        model_on.unknown_in_hold  = 1'b0;
        model_off.unknown_in_hold = 1'b0;
    endtask

    task automatic reset_and_release();
        START   = 1'b0;
        RESET_N = 1'b0;
        wait_cycles(2);
        RESET_N = 1'b1;
        wait_cycles(1);
        START = 1'b1;
    endtask

    function automatic string outcome(input int finish, input bit locked);
        if (finish == 0)
            return "neither locked nor held";
        if (locked)
            return $sformatf("locked at cycle %0d", finish);
        return $sformatf("held at cycle %0d", finish);
    endfunction

    // The final verdict must match the case's purpose as well as the model,
    // so that a case which stops exercising its condition is a miss.
    task automatic end_case(input bit want_pass, input int count_min, input int count_max);
        expect_now();
        if (!released)
            miss("the loop was never released");
        if (exp_pass !== want_pass || exp_count < count_min || exp_count > count_max)
            miss($sformatf("the model gives PASS %b COUNT %0d, the case needs PASS %b COUNT %0d to %0d",
                           exp_pass, exp_count, want_pass, count_min, count_max));
        if (PASS !== want_pass || COUNT !== exp_count[5:0])
            miss($sformatf("final PASS %b COUNT %0d against PASS %b COUNT %0d",
                           PASS, COUNT, want_pass, exp_count));
        if (case_failures == 0) begin
            $display("case %-20s ok    PASS %b COUNT %2d   model: turn-on %s, turn-off %s",
                     case_name, PASS, COUNT, outcome(model_on.finish_cycle, model_on.finish_locked),
                     outcome(model_off.finish_cycle, model_off.finish_locked));
        end else begin
            $display("case %-20s MISS  %0d failed checks", case_name, case_failures);
            misses = {misses, " ", case_name};
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, "", 0);
        RESET_N = 1'bx;
        START   = 1'bx;

        // reset from unknown inputs, START after reset
        // Reset is asserted before REF's first edge, and UP and VALID stay
        // unknown until release, more than 8 cycles after reset, so logic
        // that reads them under HOLD shows.
        begin_case("reset_unknown");
        model_on.unknown_in_hold  = 1'b1;
        model_off.unknown_in_hold = 1'b1;
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        #700.0 RESET_N = 1'b0;
        wait_cycles(3);
        RESET_N = 1'b1;
        START   = 1'b0;
        wait_cycles(10);
        START = 1'b1;
        wait_cycles(20);
        end_case(1'b1, 1, 40);

        // normal lock, START moved after release and after lock
        begin_case("lock_4_8");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        reset_and_release();
        wait_cycles(3);
        START = 1'b0;
        wait_cycles(2);
        START = 1'b1;
        wait_cycles(15);
        START = 1'b0;
        wait_cycles(2);
        START = 1'b1;
        wait_cycles(3);
        end_case(1'b1, 1, 40);

        begin_case("lock_8_4_offset");
        model_on.configure(8.0, 0.15, 0.3);
        model_off.configure(4.0, 0.15, -0.2);
        reset_and_release();
        wait_cycles(25);
        end_case(1'b1, 1, 40);

        begin_case("lock_from_late");
        model_on.configure(-4.0, 0.2, 0.0);
        model_off.configure(-8.0, 0.2, 0.0);
        reset_and_release();
        wait_cycles(25);
        end_case(1'b1, 1, 40);

        // lock on either side of the 40-cycle limit
        begin_case("lock_at_40");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.0285, 0.0);
        reset_and_release();
        wait_cycles(45);
        end_case(1'b1, 40, 40);

        begin_case("lock_at_41");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.0265, 0.0);
        reset_and_release();
        wait_cycles(45);
        end_case(1'b0, 41, 41);

        begin_case("slow_lock");
        model_on.configure(8.0, 0.022, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        reset_and_release();
        wait_cycles(60);
        end_case(1'b0, 41, 62);

        // lock after the count has saturated
        begin_case("saturation");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(16.0, 0.02, 0.0);
        reset_and_release();
        wait_cycles(110);
        if (model_off.lock_cycle <= 63)
            miss($sformatf("the turn-off edge locks at %0d, before saturation", model_off.lock_cycle));
        end_case(1'b0, 63, 63);

        // dead detectors
        begin_case("dead_valid_on");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_on.dead = 1'b1;
        reset_and_release();
        wait_cycles(20);
        end_case(1'b0, 8, 40);

        begin_case("dead_valid_off");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_off.dead = 1'b1;
        reset_and_release();
        wait_cycles(20);
        end_case(1'b0, 8, 40);

        begin_case("dead_valid_both");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_on.dead  = 1'b1;
        model_off.dead = 1'b1;
        reset_and_release();
        wait_cycles(20);
        end_case(1'b0, 8, 8);

        // stuck decisions
        begin_case("stuck_up_on");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_on.stuck = 1;
        reset_and_release();
        wait_cycles(70);
        end_case(1'b0, 63, 63);

        begin_case("stuck_down_off");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_off.stuck = 0;
        reset_and_release();
        wait_cycles(70);
        end_case(1'b0, 63, 63);

        // missing decisions short of the hold count
        // The turn-on edge misses 7 decisions in a row and then every fifth,
        // so it has missed 8 in all at cycle 10 without being held.
        begin_case("valid_gaps");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_on.gap_first   = 2;
        model_on.gap_last    = 8;
        model_on.skip_every  = 5;
        model_off.skip_every = 3;
        reset_and_release();
        wait_cycles(30);
        end_case(1'b1, 1, 40);

        begin_case("held_mid_run");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        model_off.gap_first = 7;
        model_off.gap_last  = 14;
        reset_and_release();
        wait_cycles(25);
        end_case(1'b0, 14, 14);

        // START before reset, then a reset in mid-run with START still high
        begin_case("start_before_reset");
        model_on.configure(4.0, 0.2, 0.0);
        model_off.configure(8.0, 0.2, 0.0);
        START = 1'b1;
        wait_cycles(1);
        RESET_N = 1'b0;
        wait_cycles(2);
        RESET_N = 1'b1;
        wait_cycles(5);
        #250.0 RESET_N = 1'b0;
        wait_cycles(2);
        RESET_N = 1'b1;
        wait_cycles(25);
        end_case(1'b1, 1, 40);

        if (misses == "")
            misses = " none";
        $display("missed cases:%s", misses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2ms;
        $display("selftest_tb: time-out at %0t ns", $time);
        $fatal(1);
    end

endmodule
