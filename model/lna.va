// tenor-lband LNA as a two-port over 0.7-1.4 GHz: gain, noise figure and IIP3
`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical port, input_cap, output_cap, drive, noise_ref, tank, coil, lag;

    // input impedance, series R, L and C
    parameter real rin = 100 from (0:inf);
    parameter real lin = 0 from [0:inf);
    parameter real cin = 1 from (0:inf);

    // output impedance, series R, L and C
    parameter real rout = 50 from (0:inf);
    parameter real lout = 0 from [0:inf);
    parameter real cout = 1 from (0:inf);

    // port voltage to open-circuit output voltage, e = H(f) (av v + a3 v^3)
    parameter real av = 1;
    parameter real a3 = 0;

    // H(f) = 1 / ((1 + j quality (f/resonance - resonance/f)) (1 + j f/pole))
    parameter real resonance = 1.05e9 from (0:inf);
    parameter real quality = 1 from (0:inf);
    parameter real pole = 1e12 from (0:inf);

    // input-referred noise, in = ycor en + uncorrelated part
    parameter real en2 = 0 from [0:inf);
    parameter real in2 = 0 from [0:inf);
    parameter real ycor = 0;

    analog begin
        // en as the voltage across 1 ohm
        I(noise_ref, gnd) <+ V(noise_ref, gnd);
        I(noise_ref, gnd) <+ white_noise(en2, "en");

        // en in series, in across the port
        V(rfin, port) <+ V(noise_ref, gnd);
        I(port, gnd) <+ ycor * V(noise_ref, gnd);
        I(port, gnd) <+ white_noise(in2, "in");

        // input impedance
        V(port, input_cap) <+ rin * I(port, input_cap) + lin * ddt(I(port, input_cap));
        I(input_cap, gnd) <+ cin * ddt(V(input_cap, gnd));

        // voltage gain and its cubic term, driving a 1 ohm tank
        I(tank, gnd) <+ av * V(port, gnd) + a3 * pow(V(port, gnd), 3);

        // parallel resonator, C = quality/w0 and L = 1/(quality w0)
        // The coil's current is carried as the voltage of node coil.
        I(tank, gnd) <+ V(tank, gnd) + quality / (`M_TWO_PI * resonance) * ddt(V(tank, gnd));
        I(tank, gnd) <+ V(coil, gnd);
        I(coil, gnd) <+ ddt(V(coil, gnd)) / (quality * `M_TWO_PI * resonance) - V(tank, gnd);

        // single pole
        I(lag, gnd) <+ V(lag, gnd) - V(tank, gnd) + ddt(V(lag, gnd)) / (`M_TWO_PI * pole);
        V(drive, gnd) <+ V(lag, gnd);

        // output impedance
        I(drive, output_cap) <+ cout * ddt(V(drive, output_cap));
        V(output_cap, rfout) <+ rout * I(output_cap, rfout) + lout * ddt(I(output_cap, rfout));
    end
endmodule
