// Wake-up sequencer for RIMDET.
//
// EN resets every register asynchronously, which powers the analog blocks
// down and holds LOS set without a clock. Once EN has passed a synchroniser,
// the blocks are precharged for N_PRECHARGE cycles and settle for N_SETTLE,
// and then the comparator's signal reaches LOS through gates alone. The
// clock is gated off then and while EN is low. ack, the power-up control
// read back from VDDA, must be high for the precharge to count and for the
// sequence to stay done: a VDDA that is late or drops under EN sets LOS and
// gets the long N_RESTART precharge once it is back, so that its ramp ends
// inside the precharge.

module rimdet_seq (
    input  logic EN,
    input  logic CLK,
    input  logic signal,
    input  logic ack,
    output logic LOS,
    output logic pd,
    output logic pre
);

    // Phase lengths in CLK cycles (25 MHz)
    // The precharge takes the larger share of the wake-up. With slow devices
    // and high passives a shorter one leaves the signal gates millivolts
    // behind the replica's, which the settling cannot close in time.
    localparam int N_PRECHARGE = 59;
    localparam int N_SETTLE    = 47;
    localparam int N_RESTART   = 200;   // 8 us: a linear VDDA ramp from zero of up to 15 us ends inside it

    // Phase count
    // The count is a maximal-length shift register (x^8 + x^6 + x^5 + x^4
    // + 1, XNOR feedback, so zero is a valid start) rather than a binary
    // counter. It needs no carry chain, and every whole-circuit simulation
    // carries each transistor of the logic. Its 255 states all differ, so
    // each phase ends at the state that its length of steps from zero gives.
    localparam int COUNT_BITS = 8;

    function automatic logic [COUNT_BITS-1:0] step(logic [COUNT_BITS-1:0] state);
        return {state[COUNT_BITS-2:0], ~(state[7] ^ state[5] ^ state[4] ^ state[3])};
    endfunction

    function automatic logic [COUNT_BITS-1:0] after(int steps);
        logic [COUNT_BITS-1:0] state = '0;
        for (int index = 0; index < steps; index++) state = step(state);
        return state;
    endfunction

    logic                  en_meta;
    logic                  en_sync;
    logic                  ack_meta;
    logic                  ack_sync;
    logic                  waiting;
    logic                  late;
    logic                  pd_q;
    logic                  pre_q;
    logic                  ready;
    logic [COUNT_BITS-1:0] count;
    logic                  done;
    logic                  run;
    logic                  gclk;
    logic                  precharged;
    logic                  settled;

    // A state left by a supply ramp with EN high can hold ready with pd or
    // pre set. It does not count as done, so the clock keeps running and the
    // phase logic clears ready and starts a full wake-up. ack enters done
    // unsynchronised, so that a VDDA loss sets LOS and restarts the gated
    // clock at once; its synchronised copy then restarts the precharge.
    assign done = ready & ~pd_q & ~pre_q & ack;

    assign precharged = count == (late ? after(N_RESTART - 1) : after(N_PRECHARGE - 1));
    assign settled = count == after(N_SETTLE - 1);

    // Clock gate
    // The enable is latched while CLK is low, so a change of done while CLK
    // is high cannot cut a gclk pulse short. The clock also stops while EN
    // holds the flops in reset, which keeps VDDD quiet in power-down. EN and
    // ack reach the latch unsynchronised, and a change right at a rising CLK
    // edge can leave a late or short gclk edge. Every flop it can reach then
    // either holds or is a synchroniser's first stage.
    always_latch begin
        if (!CLK) run = EN & ~done;
    end
    assign gclk = CLK & run;

    // EN synchroniser
    always_ff @(posedge gclk or negedge EN) begin
        if (!EN) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // ack synchroniser
    // ack comes from the VDDA side and changes with no relation to CLK.
    always_ff @(posedge gclk or negedge EN) begin
        if (!EN) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    // Phase registers
    // EN also releases these flops asynchronously, possibly right at a CLK
    // edge. That is safe because they hold their reset values until en_sync
    // rises two edges later.
    always_ff @(posedge gclk or negedge EN) begin
        if (!EN) begin
            pd_q  <= 1'b1;
            pre_q <= 1'b0;
            ready <= 1'b0;
            waiting <= 1'b0;
            late  <= 1'b0;
        end else if (en_sync) begin
            waiting <= pre_q & ~ack_sync;
            if (pd_q) begin
                pd_q  <= 1'b0;
                pre_q <= 1'b1;
                ready <= 1'b0;
                late  <= 1'b0;
            end else if (pre_q) begin
                // The precharge counts only with VDDA up, and starts again
                // from zero if VDDA goes, or if ready shows a state left by a
                // supply ramp. VDDA that is still away once the synchroniser
                // has caught up is late, and gets the long precharge so that
                // the ramp ends inside it.
                ready <= 1'b0;
                if (!ack_sync || ready) begin
                    if (waiting & ~ack_meta) late <= 1'b1;
                end else if (precharged) begin
                    pre_q <= 1'b0;
                    late  <= 1'b0;
                end
            end else if (!ack_sync) begin
                // VDDA lost while settling or done: precharge again
                pre_q <= 1'b1;
                ready <= 1'b0;
                late  <= 1'b1;
            end else if (settled) begin
                ready <= 1'b1;
            end
        end
    end

    // The count needs no reset, because pd_q is set whenever en_sync is low
    // and clears it. Past the end of the settle phase it runs on unused.
    always_ff @(posedge gclk) begin
        if (pd_q || !ack_sync || (pre_q && (ready || precharged)))
            count <= '0;
        else
            count <= step(count);
    end

    // Switch controls
    // Both are flop outputs, so the analog switches never see a decoding
    // glitch. The level shifters on VDDA make their complements.
    assign pd  = pd_q;
    assign pre = pre_q;

    // signal is high for an input above the threshold, so a comparator
    // without VDDA reads as a loss of signal
    assign LOS = ~done | ~signal;

endmodule
