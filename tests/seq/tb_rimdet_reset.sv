// Reset test of the sequencer in the rimdet model, from an unknown state
// One case a run, chosen with +case=NAME, so that each starts from time zero with every flop unknown.
`timescale 1ns / 1ps

module tb_rimdet_reset;

    localparam real PERIOD = 40.0;
    localparam int  WAKE_UP_EDGES = 130;

    // EN is driven high at once, and CLK starts at CLOCK_START. The reset comes later, once every
    // case has had time to clock unknown values around.
    localparam real CLOCK_START = 5.0;
    localparam real RESET_AT    = 1000.0;

    // 200 mV peak differential clears LOS once ready, so LOS depends on done as well as on signal
    real  amplitude = 0.2;
    real  INP, INN;
    real  ref_high = 0.9143;
    real  ref_low = 0.8857;
    real  ibias = 1e-6;
    real  supply = 1.8;
    real  ground = 0.0;
    logic EN;
    logic CLK;
    logic clock_on = 1'b0;
    logic clock_idle = 1'b0;
    wire  LOS;

    rimdet_sine source (.amplitude(amplitude), .p(INP), .n(INN));

    rimdet dut (
        .INP(INP), .INN(INN),
        .REFNP(ref_high), .REFNM(ref_low), .REFPP(ref_high), .REFPM(ref_low),
        .IBIAS(ibias), .EN(EN), .CLK(CLK), .LOS(LOS),
        .VDDA(supply), .VSSA(ground), .VDDD(supply), .VSSD(ground)
    );

    int checks = 0;
    int unknown_outputs = 0;

    task automatic sample(input string where);
        logic value[3];
        string names[3];
        value = '{LOS, dut.seq.pd, dut.seq.pre};
        names = '{"LOS", "pd", "pre"};
        foreach (value[i]) begin
            checks++;
            if ($isunknown(value[i])) begin
                unknown_outputs++;
                $display("UNKNOWN %t: %s=%b %s", $realtime, names[i], value[i], where);
            end
        end
    endtask

    // Clock
    // clock_idle is the level that a stopped clock rests at.
    initial begin
        #(CLOCK_START);
        forever begin
            if (clock_on) CLK = ~CLK;
            else CLK = clock_idle;
            #(PERIOD / 2);
        end
    end

    task automatic start_clock();
        clock_idle = 1'b0;
        clock_on = 1'b1;
        if ($isunknown(CLK)) CLK = 1'b0;
    endtask

    // Checks after EN falls
    task automatic after_reset(input string name);
        #0.2 sample({name, ", 0.2 ns after EN fell"});
        #0.8 sample({name, ", 1 ns after EN fell"});
        #14 sample({name, ", 15 ns after EN fell"});
        repeat (5) begin
            #(PERIOD);
            sample({name, ", EN low"});
        end
    endtask

    // A full wake-up, then LOS with CLK stopped, then a second reset with CLK stopped
    task automatic wake_up(input string name);
        @(negedge CLK);
        #7 EN = 1'b1;
        repeat (WAKE_UP_EDGES) begin
            @(posedge CLK);
            #1 sample({name, ", wake-up"});
        end
        if (LOS !== 1'b0) $display("note: LOS not clear after the wake-up");
        clock_on = 1'b0;
        clock_idle = 1'b0;
        repeat (5) #(400.0) sample({name, ", ready with CLK stopped"});
        EN = 1'b0;
        #0.2 sample({name, ", EN falling again with CLK stopped"});
        #100 sample({name, ", EN low again with CLK stopped"});
    endtask

    initial begin
        string name;
        $timeformat(-9, 2, " ns", 12);
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=NAME");

        #1 EN = 1'b1;
        if (name == "stopped_low" || name == "stopped_high" || name == "clock_unknown") begin
            // CLK stopped low or high, or unknown, through the reset
            clock_idle = name == "stopped_high" ? 1'b1 : name == "stopped_low" ? 1'b0 : 1'bx;
            #(RESET_AT);
            EN = 1'b0;
            after_reset(name);
        end else if (name == "running_low" || name == "rising_edge" || name == "falling_edge"
                     || name == "before_rising" || name == "after_rising") begin
            // CLK running through the reset, with EN falling at several phases of it
            clock_on = 1'b1;
            CLK = 1'b0;
            #(RESET_AT);
            if (name == "running_low") begin
                @(negedge CLK);
                #9.0;
            end else if (name == "rising_edge") begin
                @(posedge CLK);
            end else if (name == "falling_edge") begin
                @(negedge CLK);
            end else if (name == "before_rising") begin
                @(negedge CLK);
                #19.9;
            end else begin
                @(posedge CLK);
                #0.1;
            end
            EN = 1'b0;
            after_reset(name);
        end else begin
            $fatal(1, "unknown case %0s", name);
        end

        start_clock();
        repeat (5) begin
            @(posedge CLK);
            #1 sample({name, ", CLK running with EN low"});
        end
        wake_up(name);

        $display("case = %0s", name);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
