`timescale 1ns/1ps

// defaults are the typical corner's block runs (model bench, tt, trim code 17)
module aurvo_model #(
    // v-to-i: the loop holds the top of the resistor at vin less its offset
    parameter real RESISTANCE_OHM     = 73.50e3,
    parameter real OFFSET_V           = -2.04e-3,
    // the chopper changes the sign of every mismatch term, so the offset differs with chop
    parameter real OFFSET_CHOP_V      = 2.04e-3,
    parameter real MIRROR_RATIO       = 0.5008,
    parameter real ICTL_MAX_A         = 6.667e-6,
    parameter real COMPRESSION_ORDER  = 40.0,

    // trim dac
    parameter real DAC_M0             = 1.5722,
    parameter real DAC_OFFSET_A       = 91e-9,

    // ring
    parameter real RING_GAIN_HZ_PER_A = 5.5543e12,
    parameter real RING_OFFSET_A      = -122e-9,
    parameter real STAGE_DELAY_S      = 202.0e-12,
    parameter real DEFICIT_HZ         = 0.996e6,
    parameter real DEFICIT_TAIL_A     = 1.836e-6,
    parameter real DEFICIT_CURRENT_A  = 0.553e-6
) (
    input  real        vin,
    input  logic       en,
    input  logic       chop,
    input  logic [4:0] trim,
    output logic       fout,
    output real        ictl_a,
    output real        tail_a,
    output real        frequency_hz
);

    // input stage
    function automatic real control_current(real volts, logic chopped);
        real linear;
        linear = MIRROR_RATIO * (volts - (chopped ? OFFSET_CHOP_V : OFFSET_V)) / RESISTANCE_OHM;
        if (linear <= 0.0)
            return 0.0;
        return linear / (1.0 + (linear / ICTL_MAX_A) ** COMPRESSION_ORDER) ** (1.0 / COMPRESSION_ORDER);
    endfunction

    // ring: each stage charges the held swing from its tail, plus a fixed delay
    function automatic real ring_frequency(real tail);
        real linear;
        real held;
        linear = RING_GAIN_HZ_PER_A * (tail + RING_OFFSET_A);
        if (linear <= 0.0)
            return 0.0;
        held = 1.0 / (1.0 / linear + 6.0 * STAGE_DELAY_S);

        // slower than the held-swing law at the lowest tails
        held -= DEFICIT_HZ * $exp(-(tail - DEFICIT_TAIL_A) / DEFICIT_CURRENT_A);
        return held > 0.0 ? held : 0.0;
    endfunction

    assign ictl_a       = control_current(vin, chop);
    assign tail_a       = DAC_M0 * (1.0 + trim / 28.0) * ictl_a + DAC_OFFSET_A;
    assign frequency_hz = ring_frequency(tail_a);

    // fout follows the frequency at each half period and rests low while en is low
    initial fout = 1'b0;

    always begin
        if (en && frequency_hz > 0.0) begin
            #(0.5e9 / frequency_hz);
            fout = en ? ~fout : 1'b0;
        end else begin
            fout = 1'b0;
            wait (en && frequency_hz > 0.0);
        end
    end

endmodule
