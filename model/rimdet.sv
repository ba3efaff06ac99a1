// Real-number model of RIMDET for chip simulation.
//
// Each squarer pair drives its averaging load with the replica law of the
// transistor blocks: the signal pair sees the pin difference times the
// coupling ratio, the replica pair the REF level at the tap that LOS selects.
// Both loads settle with the averager's time constant, the comparator decides
// with its own trips, and the sequencer RTL makes wake-up and LOS. Every
// parameter is read at time zero from the file named by +params=FILE.

`timescale 1ns / 1ps

module rimdet (
    input  real  INP, INN,
    input  real  REFNP, REFNM, REFPP, REFPM,
    input  real  IBIAS,
    input  logic EN, CLK,
    output logic LOS,
    input  real  VDDA, VSSA, VDDD, VSSD
);

    // parameters, SI units
    real va_rest, vr_rest;
    real law_n2, law_n4, law_p2, law_p4, law_span;
    real beta_n, beta_p, feed_n, feed_p;
    real tap_n_clear, tap_p_clear, tap_n_set, tap_p_set;
    real tau_average;
    real trip_rise, trip_fall;
    real return_gain, return_tau;
    real vdda_min, vddd_min, ibias_min;
    real step;

    localparam int COUNT = 24;

    // parameter file
    task automatic read_params();
        string names [COUNT];
        real values [COUNT];
        bit seen [COUNT];
        string path, line, name, rest;
        real value;
        int file, found, number, slot;
        names[0] = "va_rest";
        names[1] = "vr_rest";
        names[2] = "law_n2";
        names[3] = "law_n4";
        names[4] = "law_p2";
        names[5] = "law_p4";
        names[6] = "law_span";
        names[7] = "beta_n";
        names[8] = "beta_p";
        names[9] = "tap_n_clear";
        names[10] = "tap_p_clear";
        names[11] = "tap_n_set";
        names[12] = "tap_p_set";
        names[13] = "tau_average";
        names[14] = "trip_rise";
        names[15] = "trip_fall";
        names[16] = "return_gain";
        names[17] = "return_tau";
        names[18] = "vdda_min";
        names[19] = "vddd_min";
        names[20] = "ibias_min";
        names[21] = "step";
        names[22] = "feed_n";
        names[23] = "feed_p";
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "rimdet: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rimdet: cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            name = "";
            rest = "";
            found = $sscanf(line, "%s = %f %s", name, value, rest);
            if (found <= 0 && name == "")
                continue;
            if (found != 2)
                $fatal(1, "rimdet: %s:%0d: not a line 'name = value': %s", path, number, line);
            slot = -1;
            for (int index = 0; index < COUNT; index++)
                if (names[index] == name) slot = index;
            if (slot < 0)
                $fatal(1, "rimdet: %s:%0d: unknown parameter %s", path, number, name);
            values[slot] = value;
            seen[slot] = 1'b1;
        end
        $fclose(file);
        for (int index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "rimdet: %s has no %s", path, names[index]);
        va_rest = values[0];
        vr_rest = values[1];
        law_n2 = values[2];
        law_n4 = values[3];
        law_p2 = values[4];
        law_p4 = values[5];
        law_span = values[6];
        beta_n = values[7];
        beta_p = values[8];
        tap_n_clear = values[9];
        tap_p_clear = values[10];
        tap_n_set = values[11];
        tap_p_set = values[12];
        tau_average = values[13];
        trip_rise = values[14];
        trip_fall = values[15];
        return_gain = values[16];
        return_tau = values[17];
        vdda_min = values[18];
        vddd_min = values[19];
        ibias_min = values[20];
        step = values[21];
        feed_n = values[22];
        feed_p = values[23];
        if (tau_average <= 0 || return_tau <= 0 || step <= 0 || law_span <= 0)
            $fatal(1, "rimdet: %s: time constants, step and law span must be positive", path);
    endtask

    // squarer pair law, volts on the averaging load for a gate difference x
    // Past law_span the fitted polynomial is continued along its tangent,
    // because its quartic term is not to be trusted there.
    function automatic real law(input real x, input real c2, input real c4);
        real size, top, slope;
        size = x < 0 ? -x : x;
        if (size <= law_span)
            return c2 * size * size + c4 * size * size * size * size;
        top = c2 * law_span * law_span + c4 * law_span * law_span * law_span * law_span;
        slope = 2.0 * c2 * law_span + 4.0 * c4 * law_span * law_span * law_span;
        return top + slope * (size - law_span);
    endfunction

    // states
    real va = 0.0, vr = 0.0, held = 0.0;
    logic signal = 1'b0;
    logic ack, pd, pre, seq_los, powered, biased;

    assign powered = (VDDA - VSSA) >= vdda_min;
    assign biased = IBIAS >= ibias_min;
    assign ack = powered & ~pd;

    // sequencer
    rimdet_seq seq (
        .EN(EN),
        .CLK(CLK),
        .signal(signal),
        .ack(ack),
        .LOS(seq_los),
        .pd(pd),
        .pre(pre)
    );

    // LOS is unknown without VDDD, because nothing then holds the sequencer's state
    assign LOS = (VDDD - VSSD) >= vddd_min ? seq_los : 1'bx;

    // averager, comparator and the gates' return, advanced every step
    real drive, reference, decay, slow, difference;
    logic clear_tap;

    initial begin
        read_params();
        decay = 1.0 - $exp(-step / tau_average);
        slow = 1.0 - $exp(-step / return_tau);
        forever begin
            #(step * 1e9);
            clear_tap = LOS !== 1'b0;
            if (!powered || pd !== 1'b0 || pre !== 1'b0) begin
                va = 0.0;
                vr = 0.0;
                held = 0.0;
            end else begin
                drive = va_rest + law(beta_n * (INP - INN), law_n2, law_n4)
                        + law(beta_p * (INP - INN), law_p2, law_p4);
                // Any share of the pin difference on the replica gates moves both replica
                // gates together, which adds the law of twice that share to V_r.
                reference = vr_rest
                        + law((clear_tap ? tap_n_clear : tap_n_set) * (REFNP - REFNM), law_n2, law_n4)
                        + law((clear_tap ? tap_p_clear : tap_p_set) * (REFPP - REFPM), law_p2, law_p4)
                        + law(2.0 * feed_n * (INP - INN), law_n2, law_n4)
                        + law(2.0 * feed_p * (INP - INN), law_p2, law_p4);
                va = va + (drive - va) * decay;
                vr = vr + (reference - vr) * decay;
                // The gates, shifted by a large signal, hold V_a up after it and return slowly.
                if (return_gain * (va - va_rest) > held)
                    held = held + (return_gain * (va - va_rest) - held) * slow;
                else
                    held = held * (1.0 - slow);
                if (va < va_rest + held)
                    va = va_rest + held;
            end
            difference = va - vr;
            if (!powered || !biased || pd !== 1'b0)
                signal = 1'b0;
            else if (!signal && difference > trip_rise)
                signal = 1'b1;
            else if (signal && difference < trip_fall)
                signal = 1'b0;
        end
    end

endmodule
