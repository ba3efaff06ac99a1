// Self-checking Icarus testbench for rimdet_seq
`timescale 1ns / 1ps

module tb_rimdet_seq;

    localparam real PERIOD      = 40.0;
    localparam int  N_PRECHARGE = 59;
    localparam int  N_SETTLE    = 47;
    localparam int  N_RESTART   = 200;

    logic EN;
    logic CLK = 1'b0;
    logic signal = 1'b1;
    logic clock_on = 1'b0;
    logic vdda_up = 1'b1;
    wire  LOS, pd, pre;
    wire  ack;

    // The VDDA side: pd through a level shifter, read back as ack while VDDA is up
    assign #5 ack = vdda_up & ~pd;

    // Icarus can report X on a concatenation of known nets, so test one vector
    wire [2:0] outputs = {LOS, pd, pre};

    int failures = 0;
    int checks = 0;

    // EN phases after a falling CLK edge, and cycles at which EN falls
    real offset_list[] = '{0.5, 7.0, 19.9, 23.0, 39.0};
    int abort_list[] = '{1, 2, 3, 4, 20, 39, 40, 60, 88, 89};

    rimdet_seq dut (
        .EN(EN), .CLK(CLK), .signal(signal), .ack(ack),
        .LOS(LOS), .pd(pd), .pre(pre)
    );

    always begin
        #(PERIOD / 2);
        if (clock_on) CLK = ~CLK;
        else CLK = 1'b0;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t: %s (LOS=%b pd=%b pre=%b)", $realtime, what, LOS, pd, pre);
        end
    endtask

    task automatic check_reset(input string where);
        check(!$isunknown(outputs), {where, ": unknown output"});
        check(outputs === 3'b110, {where, ": not in reset state"});
    endtask

    // Wake-up from an EN rise at a given offset after a falling CLK edge.
    // Returns after the ready edge, or early if EN falls at abort_cycle.
    task automatic wake(input real offset, input int abort_cycle);
        int edges;
        int pd_edge;
        int pre_fall;
        int ready_edge;
        realtime en_time;
        edges = 0;
        pd_edge = -1;
        pre_fall = -1;
        ready_edge = -1;

        @(negedge CLK);
        #(offset);
        EN = 1'b1;
        en_time = $realtime;

        while (ready_edge < 0) begin
            @(posedge CLK);
            edges++;
            // sample just after the edge
            #1;
            check(!$isunknown(outputs), "unknown output during wake-up");
            if (pd_edge < 0 && !pd) begin
                pd_edge = edges;
                check(pre, "pre not asserted when pd falls");
            end
            if (pd_edge > 0 && pre_fall < 0 && !pre) pre_fall = edges;
            if (pd_edge > 0 && pd) check(0, "pd asserted again during wake-up");
            if (pd_edge < 0) check(!pre, "pre asserted before power-up");
            if (pre_fall > 0 && pre) check(0, "pre asserted again after precharge");

            // LOS must stay set until ready, whatever signal does
            signal = ~signal;
            #1;
            if (pre_fall < 0 || edges < pre_fall + N_SETTLE) begin
                check(LOS, "LOS cleared before ready");
            end else begin
                ready_edge = edges;
            end

            if (edges == abort_cycle) begin
                #7;
                EN = 1'b0;
                #1;
                check_reset($sformatf("EN falling at cycle %0d", edges));
                return;
            end
            check(edges < 200, "no ready after 200 cycles");
            if (edges >= 200) return;
        end

        check(pd_edge == 3, $sformatf("pd fell at edge %0d, expected 3", pd_edge));
        // two more edges while the ack synchroniser sees VDDA up
        check(pre_fall - pd_edge == N_PRECHARGE + 2,
              $sformatf("precharge lasted %0d cycles", pre_fall - pd_edge));
        check(ready_edge - pre_fall == N_SETTLE,
              $sformatf("settle lasted %0d cycles", ready_edge - pre_fall));
        $display("wake-up at offset %0.1f ns: pd falls at edge %0d, precharge %0d, settle %0d, ready at edge %0d (%0.2f us)",
                 offset, pd_edge, pre_fall - pd_edge, ready_edge - pre_fall, ready_edge,
                 ($realtime - 2 - en_time) / 1000.0);
    endtask

    // LOS follows signal between clock edges once ready
    // Checks wait 1 ns after each input change so that the gate netlist can run too.
    task automatic follow();
        for (int i = 0; i < 20; i++) begin
            #(3.7 + i);
            signal = ~signal;
            #1;
            check(LOS === ~signal, "LOS does not follow signal once ready");
        end
    endtask


    // VDDA lost once ready, then back: LOS must be set at once and stay set
    // through a full precharge from VDDA's return and the settling after it.
    task automatic vdda_loss();
        int edges;
        wake(13.0, -1);
        signal = 1'b1;
        #3 check(!LOS, "LOS not following signal before VDDA loss");
        #4 vdda_up = 1'b0;
        #6 check(LOS, "LOS not set at once on VDDA loss");
        repeat (3) @(posedge CLK);
        #1 check(pre && !pd && LOS, "no precharge after VDDA loss");
        repeat (N_PRECHARGE + 10) @(posedge CLK);
        #1 check(pre && LOS, "precharge ended with VDDA down");
        @(negedge CLK);
        vdda_up = 1'b1;
        edges = 0;
        while (pre && edges < 400) begin
            @(posedge CLK);
            edges++;
            #1 check(LOS, "LOS cleared in the precharge after VDDA returned");
        end
        check(edges == N_RESTART + 2,
              $sformatf("precharge after VDDA returned lasted %0d cycles", edges));
        repeat (N_SETTLE - 1) begin
            @(posedge CLK);
            #1 check(LOS, "LOS cleared while settling after VDDA returned");
        end
        @(posedge CLK);
        #1 check(!LOS && !pd && !pre, "not ready after VDDA returned");
        EN = 1'b0;
        #1 check_reset("EN falling after VDDA returned");
    endtask

    initial begin
        // Reset with no clock
        // EN starts unknown and is then driven low, so the reset sees an edge.
        $timeformat(-9, 2, " ns", 12);
        #1 EN = 1'b0;
        #5;
        check_reset("EN low, no clock");
        repeat (4) begin
            #10 signal = ~signal;
            #1 check_reset("EN low, signal toggling, no clock");
        end

        // Clock running, EN still low
        clock_on = 1'b1;
        repeat (5) @(posedge CLK);
        #1 check_reset("EN low, clock running");

        // Full wake-ups at several EN phases
        foreach (offset_list[i]) begin
            wake(offset_list[i], -1);
            follow();
            #3;
            EN = 1'b0;
            #1 check_reset("EN falling once ready");
            repeat (3) @(posedge CLK);
            #1 check_reset("EN low after ready");
        end

        // EN falling in every phase
        foreach (abort_list[i]) begin
            wake(11.0, abort_list[i]);
            repeat (2) @(posedge CLK);
            #1 check_reset("EN low after abort");
        end

        // Ready with pd set, as a supply ramp with EN high can leave it
        wake(9.0, -1);
        signal = 1'b1;
        @(negedge CLK);
        dut.pd_q = 1'b1;
        #1 check(LOS && pd, "LOS not set with pd set and ready held");
        wait (dut.pre_q);
        #1 check(!dut.ready, "ready not cleared in precharge");
        repeat (N_PRECHARGE + N_SETTLE + 4) @(posedge CLK);
        #1 check(!LOS && !pd && !pre, "no fresh wake-up after ready with pd set");
        EN = 1'b0;
        #1 check_reset("EN falling after the fresh wake-up");

        // VDDA lost once ready, and back
        vdda_loss();

        // VDDA lost during the precharge and while settling, and back
        wake(17.0, 30);
        repeat (2) @(posedge CLK);
        EN = 1'b1;
        repeat (20) @(posedge CLK);
        #1 check(pre && LOS, "no precharge 20 cycles after EN");
        vdda_up = 1'b0;
        repeat (N_PRECHARGE + 5) @(posedge CLK);
        #1 check(pre && LOS, "precharge ended with VDDA lost during it");
        vdda_up = 1'b1;
        repeat (N_RESTART + 2 + 30) @(posedge CLK);
        #1 check(!pre && LOS, "not settling after VDDA returned in precharge");
        vdda_up = 1'b0;
        repeat (3) @(posedge CLK);
        #1 check(pre && LOS, "no precharge after VDDA loss while settling");
        vdda_up = 1'b1;
        repeat (N_RESTART + 2 + N_SETTLE + 2) @(posedge CLK);
        #1 check(!pre && !pd && LOS === ~signal, "not ready after VDDA loss while settling");
        EN = 1'b0;
        #1 check_reset("EN falling after the VDDA losses");

        // EN falling with the clock stopped
        wake(5.0, -1);
        clock_on = 1'b0;
        #200;
        EN = 1'b0;
        #1 check_reset("EN falling with clock stopped");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
