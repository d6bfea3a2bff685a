tenor-lband noise figure from a 100 ohm source at 290 K
.include spice/lna_amp.spice
.include bench/board.inc
.include bench/ac_fixture.inc
.option num_threads=1

* source and load
* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.
vsource source 0 dc 0 ac 1
rsource source port1 100 temp=-10.15
rload rfout 0 50 noisy=0

.include bench/trim.inc
.control
noise v(rfout) vsource lin 29 0.7G 1.4G
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
