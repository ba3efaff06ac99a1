// Drives the RIMDET model with a sine or a PRBS7 at the pins after wake-up and reports LOS.

`timescale 1ns / 1ps

module tb_rimdet;

    real inp, inn, refnp, refnm, refpp, refpm, ibias;
    real vdda, vssa, vddd, vssd;
    logic en, clk, los;

    rimdet dut (
        .INP(inp), .INN(inn),
        .REFNP(refnp), .REFNM(refnm), .REFPP(refpp), .REFPM(refpm),
        .IBIAS(ibias),
        .EN(en), .CLK(clk),
        .LOS(los),
        .VDDA(vdda), .VSSA(vssa), .VDDD(vddd), .VSSD(vssd)
    );

    // stimulus settings: amplitudes in V peak differential at the pins, times in s
    real supply, reference, bias, enable, amplitude, first, first_time, dwell, settle, frequency, tick;
    string pattern_path;
    bit prbs;
    logic pattern [0:126];
    real level, start, phase_start, now;
    int edges, bit_index;
    real high_time, last_change;
    logic last_los;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "tb_rimdet: no +%s", name);
        return value;
    endfunction

    // PRBS7 as the benches' source: bits of 8 ns, 200 ps edges, +-1
    function automatic real prbs_wave(input real time_s);
        real bit_time, into;
        int index, previous;
        real from, to;
        bit_time = 8e-9;
        index = int'($floor(time_s / bit_time)) % 127;
        into = time_s - $floor(time_s / bit_time) * bit_time;
        previous = (index + 126) % 127;
        from = pattern[previous] === 1'b1 ? 1.0 : -1.0;
        to = pattern[index] === 1'b1 ? 1.0 : -1.0;
        if (into >= 200e-12)
            return to;
        return from + (to - from) * into / 200e-12;
    endfunction

    initial begin
        supply = need("supply");
        reference = need("reference");
        bias = need("ibias");
        enable = need("enable");
        amplitude = need("amplitude");
        first = need("first");
        first_time = need("first_time");
        dwell = need("dwell");
        settle = need("settle");
        frequency = need("frequency");
        tick = need("tick");
        prbs = $value$plusargs("pattern=%s", pattern_path);
        if (prbs) begin
            $readmemb(pattern_path, pattern);
            for (int index = 0; index < 127; index++)
                if ($isunknown(pattern[index]))
                    $fatal(1, "tb_rimdet: %s does not hold 127 bits", pattern_path);
        end

        // supplies, bias and reference
        vdda = supply; vssa = 0.0; vddd = supply; vssd = 0.0;
        ibias = bias;
        refnp = 0.5 * supply + 0.5 * reference; refnm = 0.5 * supply - 0.5 * reference;
        refpp = refnp; refpm = refnm;
        inp = 0.5 * supply; inn = 0.5 * supply;
    end

    // 25 MHz clock
    initial begin
        clk = 1'b0;
        forever #20 clk = ~clk;
    end

    // wake-up with no input, then the first level and the level under test
    initial begin
        en = 1'b0;
        #1;
        start = 6e-6;
        #500 en = enable > 0.5;
        forever begin
            #(tick * 1e9);
            now = $realtime * 1e-9;
            if (now < start)
                level = 0.0;
            else if (now < start + first_time)
                level = first;
            else
                level = amplitude;
            if (prbs)
                level = level * prbs_wave(now - start);
            else
                level = level * $sin(2.0 * 3.141592653589793 * frequency * (now - start));
            inp = 0.5 * supply + 0.5 * level;
            inn = 0.5 * supply - 0.5 * level;
        end
    end

    // LOS at the end, and its edges and high time after the settling part of the last phase
    initial begin
        edges = 0;
        high_time = 0.0;
        #2;
        phase_start = (start + first_time + settle) * 1e9;
        #(phase_start - $realtime);
        last_los = los;
        last_change = $realtime;
        fork
            forever begin
                @(los);
                if (last_los === 1'b1)
                    high_time = high_time + ($realtime - last_change) * 1e-9;
                edges++;
                last_los = los;
                last_change = $realtime;
            end
        join_none
        #((dwell - settle) * 1e9);
        if (last_los === 1'b1)
            high_time = high_time + ($realtime - last_change) * 1e-9;
        $display("los = %0d", los === 1'b1 ? 1 : (los === 1'b0 ? 0 : 2));
        $display("edges = %0d", edges);
        $display("los_high_s = %g", high_time);
        $finish;
    end

endmodule
