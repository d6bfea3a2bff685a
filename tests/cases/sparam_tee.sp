resistive tee between a 100 ohm and a 50 ohm port, writes sparam_tee.txt
v1 in 0 dc 0 ac 1 portnum 1 z0 100
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 10
r2 mid 0 200
r3 mid out 20
.control
sp lin 5 0.1G 10G
wrdata sparam_tee.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
