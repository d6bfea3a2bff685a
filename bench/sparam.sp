tenor-lband S-parameters, 100 ohm source port into 50 ohm load port
.include spice/lna_amp.spice
.include bench/board.inc
.include bench/ac_fixture.inc
.option num_threads=1

* ports
vport1 port1 0 dc 0 ac 1 portnum 1 z0 100
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include bench/trim.inc
.control
sp lin 36 0.7G 1.4G
wrdata sparam_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 0.1G 10G
wrdata sparam_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
