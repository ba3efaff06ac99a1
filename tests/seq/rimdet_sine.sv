// Differential sine at the macro's input pins
`timescale 1ns / 1ps

module rimdet_sine #(
    parameter real FREQUENCY = 62.5e6,
    parameter real COMMON    = 0.9,
    parameter real STEP      = 0.5
) (
    input  real amplitude,
    output real p,
    output real n
);

    real phase = 0.0;

    initial begin
        p = COMMON;
        n = COMMON;
        forever begin
            #(STEP);
            phase = phase + 2.0 * 3.141592653589793 * FREQUENCY * STEP * 1e-9;
            if (phase > 2.0 * 3.141592653589793) phase = phase - 2.0 * 3.141592653589793;
            p = COMMON + amplitude / 2.0 * $sin(phase);
            n = COMMON - amplitude / 2.0 * $sin(phase);
        end
    end

endmodule
