// ============================================================================
// loop_model.sv : behavioural decisions of one loop edge
// ============================================================================

`timescale 1ns / 1ps

module loop_model #(
    parameter bit AFTER_FALL = 1'b0
) (
    input  logic REF,
    input  logic HOLD,
    output logic UP,
    output logic VALID
);

    localparam real WRITE_NS = 50.0;

    // ------------------------------------------------------------------------
    // Case settings
    // ------------------------------------------------------------------------
    // A lead is positive when S4 switches first. stuck below zero leaves UP
    // free, otherwise UP is held at that value.
    real start_ns        = 4.0;
    real unit_ns         = 0.2;
    real offset_ns       = 0.0;
    bit  dead            = 1'b0;
    int  stuck           = -1;
    int  gap_first       = 0;
    int  gap_last        = 0;
    int  skip_every      = 0;
    bit  unknown_in_hold = 1'b0;

    // ------------------------------------------------------------------------
    // Loop state and outcome
    // ------------------------------------------------------------------------
    real lead_ns;
    int  step;
    bit  seen;
    bit  last_up;
    int  reversals;
    int  idle;
    int  cycle;
    int  lock_cycle;
    int  held_cycle;
    int  finish_cycle;
    bit  finish_locked;

    task automatic configure(input real start, input real unit, input real offset);
        start_ns   = start;
        unit_ns    = unit;
        offset_ns  = offset;
        dead       = 1'b0;
        stuck      = -1;
        gap_first  = 0;
        gap_last   = 0;
        skip_every = 0;
    endtask

    task automatic reset_state();
        lead_ns       = start_ns;
        step          = 8;
        seen          = 1'b0;
        last_up       = 1'b0;
        reversals     = 0;
        idle          = 0;
        cycle         = 0;
        lock_cycle    = 0;
        held_cycle    = 0;
        finish_cycle  = 0;
        finish_locked = 1'b0;
    endtask

    function automatic bit valid_in(input int k);
        if (dead)
            return 1'b0;
        if (gap_first > 0 && k >= gap_first && k <= gap_last)
            return 1'b0;
        if (skip_every > 0 && k % skip_every == 0)
            return 1'b0;
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // One decision and step per cycle
    // ------------------------------------------------------------------------
    // With VALID low the model drives UP opposite to its last decision, so
    // that logic which reads UP without VALID counts a false reversal.
    task automatic decide();
        bit decision;

        cycle++;
        decision = (stuck >= 0) ? (stuck != 0) : (lead_ns > offset_ns);

        if (valid_in(cycle)) begin
            if (seen && decision != last_up) begin
                reversals++;
                if (step > 1)
                    step = step / 2;
                if (reversals == 3 && lock_cycle == 0)
                    lock_cycle = cycle;
            end
            lead_ns = decision ? lead_ns - step * unit_ns : lead_ns + step * unit_ns;
            seen    = 1'b1;
            last_up = decision;
            idle    = 0;
            UP      = decision;
            VALID   = 1'b1;
        end else begin
            idle++;
            if (idle == 8 && held_cycle == 0)
                held_cycle = cycle;
            UP    = !last_up;
            VALID = 1'b0;
        end

        if (finish_cycle == 0 && (lock_cycle != 0 || held_cycle != 0)) begin
            finish_cycle  = cycle;
            finish_locked = (lock_cycle != 0);
        end
    endtask

    initial begin
        UP    = 1'bx;
        VALID = 1'bx;
        reset_state();
    end

    task automatic write();
        if (HOLD !== 1'b0) begin
            reset_state();
            UP    = unknown_in_hold ? 1'bx : 1'b1;
            VALID = unknown_in_hold ? 1'bx : 1'b0;
        end else begin
            decide();
        end
    endtask

    // turn-on decisions follow REF's rise, turn-off decisions its fall
    if (AFTER_FALL) begin : after_fall
        always @(negedge REF) begin
            #(WRITE_NS);
            write();
        end
    end else begin : after_rise
        always @(posedge REF) begin
            #(WRITE_NS);
            write();
        end
    end

endmodule
