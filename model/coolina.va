// Behavioural model of the coolina amplifier, differential in and out.
`include "disciplines.vams"
`include "constants.vams"

module coolina(inp, inn, outp, outn, avdd, vss);
    inout inp, inn, outp, outn, avdd, vss;
    electrical inp, inn, outp, outn, avdd, vss;
    electrical noise_in, loop, out;

    // GAIN SETTING
    parameter integer gain = 10 from [1:10];
    parameter real gain_1 = 1.0 from (0:inf);
    parameter real gain_2 = 2.0 from (0:inf);
    parameter real gain_5 = 5.0 from (0:inf);
    parameter real gain_10 = 10.0 from (0:inf);

    // OUTER LOOP AND OUTPUT
    parameter real loop_gain = 1e3 from (0:inf);       // DC loop gain
    parameter real loop_pole = 4e3 from (0:inf);       // Hz
    parameter real output_pole = 20e6 from (0:inf);    // Hz
    parameter real cubic = 0.0;                        // 1/V^2, of the output, inside the loop
    parameter real fifth = 0.0;                        // 1/V^4, of the output, inside the loop
    parameter real feedback_cubic = 0.0;               // 1/V^2, of the output, on the feedback
    parameter real feedback_fifth = 0.0;               // 1/V^4, of the output, on the feedback

    // INPUT-REFERRED NOISE
    parameter real noise_white = 10e-9 from [0:inf);   // V/rtHz
    parameter real noise_corner = 100.0 from [0:inf);  // Hz, where flicker equals white

    real setting, sensed, target, square, forward, feedback, error;

    analog begin
        case (gain)
            1: setting = gain_1;
            2: setting = gain_2;
            5: setting = gain_5;
            default: setting = gain_10;
        endcase

        // INPUT AND ITS NOISE
        V(noise_in) <+ white_noise(noise_white * noise_white, "white");
        V(noise_in) <+ flicker_noise(noise_white * noise_white * noise_corner, 1.0, "flicker");
        sensed = V(inp, inn) + V(noise_in);
        target = setting * sensed;

        // OUTER LOOP
        // One pole of loop gain. The cubic and fifth are added to the loop's forward output,
        // so the loop corrects them less as its gain falls with frequency, while the
        // feedback's own are never corrected. All act on the output, which the loop keeps
        // clean. Taken of the loop's own state, which the loop predistorts, the cubic gave
        // 3.6 dB more HD3 than fitted at 74.8 mVpp.
        square = V(out) * V(out);
        forward = V(loop) + V(out) * square * (cubic + fifth * square);
        feedback = forward + V(out) * square * (feedback_cubic + feedback_fifth * square);
        error = target - feedback;
        I(loop) <+ V(loop) - loop_gain * error;
        I(loop) <+ ddt(V(loop)) / (2 * `M_PI * loop_pole);

        // OUTPUT POLE
        I(out) <+ V(out) - forward;
        I(out) <+ ddt(V(out)) / (2 * `M_PI * output_pole);

        // OUTPUTS ABOUT AVDD/2
        V(outp, vss) <+ 0.5 * V(avdd, vss) + 0.5 * V(out);
        V(outn, vss) <+ 0.5 * V(avdd, vss) - 0.5 * V(out);
    end
endmodule
