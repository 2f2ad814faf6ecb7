// ============================================================================
// selftest.sv : loop release, lock count and pass flag
// ============================================================================

module selftest (
    input  logic       REF,
    input  logic       RESET_N,
    input  logic       START,
    input  logic       UP_ON,
    input  logic       VALID_ON,
    input  logic       UP_OFF,
    input  logic       VALID_OFF,
    output logic       HOLD,
    output logic       PASS,
    output logic [5:0] COUNT
);

    localparam int LOCK_REVERSALS = 3;
    localparam int HELD_CYCLES    = 8;
    localparam int PASS_CYCLES    = 40;

    // ------------------------------------------------------------------------
    // Per-edge state, index 0 turn-on, 1 turn-off
    // ------------------------------------------------------------------------
    logic [1:0]      up;
    logic [1:0]      valid;

    logic [1:0]      seen;
    logic [1:0]      last_up;
    logic [1:0][1:0] reversals;
    logic [1:0][2:0] idle;
    logic [1:0]      locked;
    logic [1:0]      held;

    logic [1:0]      seen_next;
    logic [1:0]      last_up_next;
    logic [1:0][1:0] reversals_next;
    logic [1:0][2:0] idle_next;
    logic [1:0]      locked_next;
    logic [1:0]      held_next;

    logic            done;
    logic [5:0]      count_next;
    logic            finished_next;

    assign up    = {UP_OFF, UP_ON};
    assign valid = {VALID_OFF, VALID_ON};

    // ------------------------------------------------------------------------
    // Reversals and idle cycles
    // ------------------------------------------------------------------------
    // An edge freezes once it is locked or held, so a later decision never
    // turns a held edge into a locked one.
    always_comb begin
        seen_next      = seen;
        last_up_next   = last_up;
        reversals_next = reversals;
        idle_next      = idle;
        locked_next    = locked;
        held_next      = held;

        for (int e = 0; e < 2; e++) begin
            if (!locked[e] && !held[e]) begin
                if (valid[e]) begin
                    seen_next[e]    = 1'b1;
                    last_up_next[e] = up[e];
                    idle_next[e]    = '0;
                    if (seen[e] && up[e] != last_up[e]) begin
                        reversals_next[e] = reversals[e] + 2'd1;
                        locked_next[e]    = (reversals[e] == 2'(LOCK_REVERSALS - 1));
                    end
                end else begin
                    idle_next[e] = idle[e] + 3'd1;
                    held_next[e] = (idle[e] == 3'(HELD_CYCLES - 1));
                end
            end
        end
    end

    assign count_next    = (COUNT == 6'd63) ? COUNT : COUNT + 6'd1;
    assign finished_next = &(locked_next | held_next);

    // ------------------------------------------------------------------------
    // Release, count and verdict
    // ------------------------------------------------------------------------
    // START and the release of RESET_N reach the registers without a
    // synchroniser, so the tester must move them well away from REF's rising
    // edge (the constraints allow 100 ns to 500 ns after it).
    always_ff @(posedge REF or negedge RESET_N) begin
        if (!RESET_N) begin
            HOLD      <= 1'b1;
            PASS      <= 1'b0;
            COUNT     <= '0;
            done      <= 1'b0;
            seen      <= '0;
            last_up   <= '0;
            reversals <= '0;
            idle      <= '0;
            locked    <= '0;
            held      <= '0;
        end else if (HOLD) begin
            if (START)
                HOLD <= 1'b0;
        end else if (!done) begin
            COUNT     <= count_next;
            seen      <= seen_next;
            last_up   <= last_up_next;
            reversals <= reversals_next;
            idle      <= idle_next;
            locked    <= locked_next;
            held      <= held_next;
            if (finished_next) begin
                done <= 1'b1;
                PASS <= (&locked_next) && (count_next <= 6'(PASS_CYCLES));
            end
        end
    end

endmodule
