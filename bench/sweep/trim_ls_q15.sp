tenor-lband trimmed core current with board Ls at Q = 15
.include spice/lna_amp.spice
.include bench/board.inc
.include bench/ac_fixture.inc
.option num_threads=1

* port terminations
rport port1 0 100
rload rfout 0 50

.include bench/trim.inc
.control
op
let core_ma = l.xchoke.l1#branch * 1e3
let ls_mv = v(ls) * 1e3
echo "core_ma = $&core_ma"
echo "ls_mv = $&ls_mv"
.endc
.end
