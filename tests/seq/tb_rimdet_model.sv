// Self-checking testbench of the wake-up sequencer around the rimdet model
`timescale 1ns / 1ps

module tb_rimdet_model;

    localparam real PERIOD      = 40.0;
    localparam int  N_PRECHARGE = 59;
    localparam int  N_SETTLE    = 47;
    localparam int  N_RESTART   = 200;

    // CLK edges counted from EN rising
    // pd falls on the third edge, after the EN synchroniser. The ack synchroniser adds two edges
    // to the precharge.
    localparam int PD_EDGE    = 3;
    localparam int PRECHARGE  = N_PRECHARGE + 2;
    localparam int READY_EDGE = PD_EDGE + PRECHARGE + N_SETTLE;
    localparam int RESTART    = N_RESTART + 2;

    // Input levels
    // The specification puts the clear level at 45 mV within 3 dB and the set level 2 to 6 dB below
    // it, so 200 mV peak differential always clears and 10 mV never does.
    localparam real STRONG = 0.2;
    localparam real WEAK   = 0.01;

    // Time allowed for LOS to follow a change of input through the averager, three times the
    // specification's response limit, and the time that a steady LOS is watched for chatter.
    localparam real RESPONSE = 10000.0;
    localparam real STEADY   = 3000.0;

    // Asynchronous changes are checked this long after EN or VDDA moves, well inside half a period.
    localparam real SETTLE = 0.2;

    localparam real VDDA_UP = 1.8;

    // Pins
    // REF carries 28.6 mV about 0.9 V, which gives the 45 mV clear level, and IBIAS takes 1 uA.
    real  amplitude = 0.0;
    real  INP, INN;
    real  ref_high = 0.9143;
    real  ref_low = 0.8857;
    real  ibias = 1e-6;
    real  VDDA = VDDA_UP;
    real  vddd = 1.8;
    real  ground = 0.0;
    logic EN;
    logic CLK = 1'b0;
    logic clock_on = 1'b0;
    wire  LOS;

    rimdet_sine source (.amplitude(amplitude), .p(INP), .n(INN));

    rimdet dut (
        .INP(INP), .INN(INN),
        .REFNP(ref_high), .REFNM(ref_low), .REFPP(ref_high), .REFPM(ref_low),
        .IBIAS(ibias), .EN(EN), .CLK(CLK), .LOS(LOS),
        .VDDA(VDDA), .VSSA(ground), .VDDD(vddd), .VSSD(ground)
    );

    wire pd = dut.seq.pd;
    wire pre = dut.seq.pre;

    // Icarus can report X on a concatenation of known nets, so test one vector
    wire [2:0] outputs = {LOS, pd, pre};

    int failures = 0;
    int checks = 0;

    // EN phases after a rising CLK edge, and edges after EN rises at which it falls again
    real fall_list[] = '{0.0, 0.5, 19.9, 20.0, 27.3, 39.5};
    int  abort_list[] = '{1, 2, 3, 4, 5, 20, 48, 49, 50, 100, 110, 111, 112};

    // EN phases after a falling CLK edge at which it rises
    real rise_list[] = '{0.5, 7.0, 19.9, 23.0, 39.0};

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
        check(outputs === 3'b110, {where, ": not in the reset state"});
    endtask

    // LOS monitor
    // While hold_los is set, LOS must not clear even for an instant.
    bit      hold_los = 1'b0;
    realtime los_fell = -1.0;
    int      los_edges = 0;

    always @(LOS) begin
        los_edges++;
        if (LOS === 1'b0) begin
            los_fell = $realtime;
            if (hold_los) check(0, "LOS cleared while it must be held");
        end
    end

    // Once ready LOS is the comparator's signal, inverted
    bit following = 1'b0;

    always @(dut.signal) begin
        if (following) begin
            #(SETTLE);
            check(LOS === ~dut.signal, "LOS does not follow signal once ready");
        end
    end

    int gclk_edges = 0;

    always @(posedge dut.seq.gclk) gclk_edges++;

    task automatic power_down();
        EN = 1'b0;
        hold_los = 1'b1;
        following = 1'b0;
    endtask

    task automatic raise_en(input real offset);
        @(negedge CLK);
        #(offset);
        EN = 1'b1;
    endtask

    task automatic wait_los(input logic level, input string what);
        realtime start;
        start = $realtime;
        while (LOS !== level && $realtime - start < RESPONSE) #10;
        check(LOS === level, what);
    endtask

    task automatic ramp_vdda(input real target, input real duration);
        int  steps;
        real start;
        start = VDDA;
        steps = $rtoi(duration / 0.5);
        for (int i = 1; i <= steps; i++) begin
            #0.5;
            VDDA = start + (target - start) * i / steps;
        end
    endtask

    // Settling after the precharge
    // Starts just after the edge on which pre fell and returns just after the ready edge.
    task automatic settle(input string name);
        int      edges;
        realtime edge_time;
        edges = 0;
        while (LOS !== 1'b0 && edges < 200) begin
            if (edges == N_SETTLE - 1) hold_los = 1'b0;
            @(posedge CLK);
            edge_time = $realtime;
            edges++;
            #1;
            check(!$isunknown(outputs), {name, ": unknown output while settling"});
            check(pre === 1'b0 && pd === 1'b0, {name, ": pd or pre set while settling"});
        end
        check(edges == N_SETTLE, $sformatf("%s: settled in %0d cycles", name, edges));
        check(los_fell >= edge_time && los_fell < edge_time + 1.0, {name, ": LOS cleared off the ready edge"});
        check(dut.signal === 1'b1, {name, ": no signal at ready"});
        hold_los = 1'b0;
        following = 1'b1;
    endtask

    // Wake-up from EN rising
    // Counts CLK edges from EN rising and checks each phase. With abort_edge > 0, EN falls again
    // abort_delay after that edge, which may lie past ready.
    task automatic wake_up(input string name, input int abort_edge = -1, input real abort_delay = 0.0);
        int edges;
        int pd_edge;
        int pre_edge;
        edges = 0;
        pd_edge = -1;
        pre_edge = -1;
        hold_los = 1'b1;

        while (pre_edge < 0 && edges < 200 || abort_edge > edges) begin
            @(posedge CLK);
            edges++;
            if (edges == abort_edge) begin
                #(abort_delay);
                power_down();
                #(SETTLE);
                check_reset($sformatf("%s: EN falling %0.1f ns after edge %0d", name, abort_delay, edges));
                repeat (2) @(posedge CLK);
                #1 check_reset($sformatf("%s: two edges after EN fell after edge %0d", name, edges));
                return;
            end
            #1;
            check(!$isunknown(outputs), {name, ": unknown output in wake-up"});
            if (pd_edge < 0 && pd === 1'b0) begin
                pd_edge = edges;
                check(pre === 1'b1, {name, ": pre not set when pd falls"});
            end
            if (pd_edge < 0) check(pre === 1'b0, {name, ": pre set before power-up"});
            if (pd_edge > 0 && pd === 1'b1) check(0, {name, ": pd set again in wake-up"});
            if (pd_edge > 0 && pre_edge < 0 && pre === 1'b0) begin
                pre_edge = edges;
                if (abort_edge > edges + N_SETTLE) begin
                    settle(name);
                    edges += N_SETTLE;
                end else begin
                    hold_los = abort_edge < READY_EDGE;
                end
            end
            if (pre_edge > 0 && pre === 1'b1) check(0, {name, ": pre set again after the precharge"});
        end

        check(pd_edge == PD_EDGE, $sformatf("%s: pd fell on edge %0d", name, pd_edge));
        check(pre_edge - pd_edge == PRECHARGE, $sformatf("%s: precharge lasted %0d cycles", name, pre_edge - pd_edge));
        if (abort_edge < 0) settle(name);
    endtask

    // Clock gate
    // Once ready the sequencer's own clock must stay off while CLK runs.
    task automatic check_gated(input string name);
        gclk_edges = 0;
        repeat (20) @(posedge CLK);
        #1 check(gclk_edges == 0, $sformatf("%s: %0d gated clock edges once ready", name, gclk_edges));
        check(LOS === 1'b0, {name, ": LOS not clear once ready with a strong input"});
    endtask

    task automatic fall_at(input real delay, input string name);
        @(posedge CLK);
        #(delay);
        power_down();
        #(SETTLE);
        check_reset({name, ": EN falling"});
        gclk_edges = 0;
        repeat (3) @(posedge CLK);
        #1 check_reset({name, ": EN low"});
        check(gclk_edges == 0, $sformatf("%s: %0d gated clock edges with EN low", name, gclk_edges));
    endtask

    // Input changes with CLK stopped
    task automatic follow_input();
        int edges;
        clock_on = 1'b0;
        #(PERIOD);

        amplitude = 0.0;
        wait_los(1'b1, "LOS not set after the input stopped, no CLK");
        edges = los_edges;
        #(STEADY) check(los_edges == edges && LOS === 1'b1, "LOS not steady with no input, no CLK");

        amplitude = WEAK;
        #(RESPONSE) check(los_edges == edges && LOS === 1'b1, "LOS moved with a weak input, no CLK");

        amplitude = STRONG;
        wait_los(1'b0, "LOS not clear with a strong input, no CLK");
        edges = los_edges;
        #(STEADY) check(los_edges == edges && LOS === 1'b0, "LOS not steady with a strong input, no CLK");

        amplitude = WEAK;
        wait_los(1'b1, "LOS not set after a strong input fell to a weak one, no CLK");
        edges = los_edges;
        #(STEADY) check(los_edges == edges && LOS === 1'b1, "LOS not steady with a weak input, no CLK");

        amplitude = STRONG;
        wait_los(1'b0, "LOS not clear with a strong input again, no CLK");
        check(CLK === 1'b0, "CLK moved while stopped");
    endtask

    // A supply ramp with EN high can leave ready held with pd or pre set
    // The flops are set through the hierarchy, as a ramp would leave them, between CLK edges.
    task automatic ramp_state(input bit set_pd, input bit set_pre);
        string name;
        int edges;
        int pd_edge;
        int pre_edge;
        name = $sformatf("ready held with pd=%b pre=%b", set_pd, set_pre);
        @(negedge CLK);
        #5;
        hold_los = 1'b1;
        following = 1'b0;
        if (set_pd) dut.seq.pd_q = 1'b1;
        if (set_pre) dut.seq.pre_q = 1'b1;
        #(SETTLE);
        check(LOS === 1'b1, {name, ": LOS not set"});

        gclk_edges = 0;
        edges = 0;
        pd_edge = set_pd ? -1 : 0;
        pre_edge = -1;
        while (pre_edge < 0 && edges < 200) begin
            @(posedge CLK);
            edges++;
            #1;
            check(!$isunknown(outputs), {name, ": unknown output"});
            if (edges == 1) begin
                check(gclk_edges == 1, {name, ": gated clock not running"});
                check(dut.seq.ready === 1'b0, {name, ": ready not cleared"});
            end
            if (pd_edge < 0 && pd === 1'b0) pd_edge = edges;
            if (pd_edge >= 0 && pre_edge < 0 && pre === 1'b0) pre_edge = edges;
        end
        if (set_pd) begin
            check(pd_edge == 1, $sformatf("%s: pd fell on edge %0d", name, pd_edge));
            check(pre_edge - pd_edge == PRECHARGE, $sformatf("%s: precharge lasted %0d cycles", name, pre_edge - pd_edge));
        end else begin
            // The count that the ramp leaves sets the precharge, so only its end is checked.
            $display("%s: precharge ended on edge %0d", name, pre_edge);
            check(pre_edge > 0, {name, ": precharge never ended"});
        end
        settle(name);
    endtask

    // VDDA lost and back
    // ack must rise again before the precharge counts, and then the long precharge follows.
    task automatic vdda_return(input string name, input real duration);
        int edges;
        edges = 0;
        fork
            ramp_vdda(VDDA_UP, duration);
            begin
                wait (dut.ack === 1'b1);
                while (pre === 1'b1 && edges < 2 * RESTART) begin
                    @(posedge CLK);
                    edges++;
                    #1;
                    check(!$isunknown(outputs), {name, ": unknown output in the precharge"});
                end
            end
        join
        check(edges == RESTART, $sformatf("%s: precharge after ack returned lasted %0d cycles", name, edges));
        settle(name);
    endtask

    task automatic vdda_drop(input string name);
        @(posedge CLK);
        #5.3;
        hold_los = 1'b1;
        following = 1'b0;
        ramp_vdda(0.0, 10.0);
        #(SETTLE);
        check(LOS === 1'b1, {name, ": LOS not set at once"});
        check(dut.ack === 1'b0, {name, ": ack still high with VDDA at zero"});
        repeat (3) @(posedge CLK);
        #1 check(pre === 1'b1 && pd === 1'b0, {name, ": no precharge after the loss"});
    endtask

    task automatic vdda_loss();
        // Once ready, down for longer than a precharge
        wake_up("before VDDA loss");
        vdda_drop("VDDA lost once ready");
        repeat (N_PRECHARGE + 10) @(posedge CLK);
        #1 check(pre === 1'b1 && LOS === 1'b1, "precharge ended with VDDA down");
        @(negedge CLK);
        #0.3;
        vdda_return("VDDA back after a loss once ready", 1000.0);
        check_gated("VDDA back after a loss once ready");

        // In the precharge
        power_down();
        repeat (2) @(posedge CLK);
        raise_en(13.0);
        repeat (20) @(posedge CLK);
        vdda_drop("VDDA lost in the precharge");
        repeat (N_PRECHARGE + 5) @(posedge CLK);
        #1 check(pre === 1'b1 && LOS === 1'b1, "precharge ended with VDDA lost during it");
        @(negedge CLK);
        #0.3;
        vdda_return("VDDA back in the precharge", 500.0);

        // While settling
        power_down();
        repeat (2) @(posedge CLK);
        raise_en(29.0);
        repeat (PD_EDGE + PRECHARGE + 30) @(posedge CLK);
        #1 check(pre === 1'b0 && LOS === 1'b1, "not settling 30 cycles after the precharge");
        vdda_drop("VDDA lost while settling");
        @(negedge CLK);
        #0.3;
        vdda_return("VDDA back while settling", 100.0);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 12);

        // Power-down with a strong input
        // EN starts unknown and is then driven low, so the reset sees an edge.
        amplitude = STRONG;
        #1 power_down();
        #(SETTLE) check_reset("EN low, no CLK");
        #(STEADY) check_reset("EN low with a strong input, no CLK");
        clock_on = 1'b1;
        repeat (10) @(posedge CLK);
        #1 check_reset("EN low, CLK running");

        // Full wake-ups at several EN phases
        foreach (rise_list[i]) begin
            raise_en(rise_list[i]);
            wake_up($sformatf("EN rising %0.1f ns after a falling edge", rise_list[i]));
            check_gated("full wake-up");
            fall_at(fall_list[i], $sformatf("ready, %0.1f ns after a rising edge", fall_list[i]));
        end

        // EN falling at every phase of the wake-up
        foreach (abort_list[i]) begin
            foreach (fall_list[j]) begin
                raise_en(11.0);
                wake_up("EN falling again", abort_list[i], fall_list[j]);
            end
        end

        // LOS follows the input with CLK stopped
        raise_en(3.0);
        wake_up("before stopping CLK");
        follow_input();

        // Short power-down with CLK stopped
        power_down();
        #(SETTLE) check_reset("EN falling, CLK stopped");
        #10 EN = 1'b1;
        #100 check(LOS === 1'b1 && pd === 1'b1, "wake-up began with CLK stopped");
        clock_on = 1'b1;
        wake_up("EN high after 10 ns low, CLK stopped");

        // Short power-down with CLK running
        foreach (rise_list[i]) begin
            @(negedge CLK);
            #(rise_list[i]);
            power_down();
            #(SETTLE) check_reset("short power-down");
            #(10.0 + 20.0 * i);
            EN = 1'b1;
            wake_up($sformatf("EN high after %0.1f ns low", 10.0 + 20.0 * i + SETTLE));
        end

        // Supply-ramp states
        ramp_state(1'b1, 1'b0);
        ramp_state(1'b0, 1'b1);
        ramp_state(1'b1, 1'b1);
        fall_at(7.0, "after the supply-ramp states");

        raise_en(17.0);
        vdda_loss();

        fall_at(31.0, "at the end");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
