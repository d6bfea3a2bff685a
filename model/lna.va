// tenor-lband LNA as a two-port at 1.05 GHz: gain, noise figure and IIP3
`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical port, input_cap, output_cap, drive, noise_ref;

    // input impedance, series R, L and C
    parameter real rin = 100 from (0:inf);
    parameter real lin = 0 from [0:inf);
    parameter real cin = 1 from (0:inf);

    // output impedance, series R, L and C
    parameter real rout = 50 from (0:inf);
    parameter real lout = 0 from [0:inf);
    parameter real cout = 1 from (0:inf);

    // port voltage to open-circuit output voltage, e = av v + a3 v^3
    parameter real av = 1;
    parameter real a3 = 0;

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

        // voltage gain and its cubic term
        V(drive, gnd) <+ -(av * V(port, gnd) + a3 * pow(V(port, gnd), 3));

        // output impedance
        I(drive, output_cap) <+ cout * ddt(V(drive, output_cap));
        V(output_cap, rfout) <+ rout * I(output_cap, rfout) + lout * ddt(I(output_cap, rfout));
    end
endmodule
