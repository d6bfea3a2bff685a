tenor-lband S-parameters in band with the code held from trims at the ends of the supply and temperature ranges
.include spice/lna_amp.spice
.include bench/board.inc
.include bench/ac_fixture.inc
.option num_threads=1

* ports
vport1 port1 0 dc 0 ac 1 portnum 1 z0 100
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* circuit temperature, read back by the control block
btemp temp_probe 0 v={temper}
rtemp temp_probe 0 1meg

* The chip trims once at start-up and keeps its code while temperature and supply move. Each
* pass trims at one end of both ranges, in the SAR's order, and sweeps at the corner with that code.
.control
op
let corner_temp = v(temp_probe)
let corner_supply = v(vdd_source)
set corner_temp = "$&corner_temp"
set corner_supply = "$&corner_supply"
set hold = 0
foreach trim_temp -20 85
  foreach trim_supply 1.71 1.89

    * trim at the other conditions
    option temp = $trim_temp
    alter vsupply dc = $trim_supply
    alter vhalf dc = 0
    foreach bit 5 4 3 2 1 0
      alter vb$bit dc = 0
    end
    set code = 0
    foreach bit 5 4 3 2 1 0
      alter vb$bit dc = $trim_supply
      op
      if v(rep) > v(vmid)
        let sum = $code + 2^$bit
        set code = "$&sum"
      else
        alter vb$bit dc = 0
      end
    end
    echo "held_code_{$hold} = $code"

    * back to the corner, the code's levels on the corner's supply
    option temp = $corner_temp
    alter vsupply dc = $corner_supply
    let remain = $code
    foreach bit 5 4 3 2 1 0
      if remain >= 2^$bit
        alter vb$bit dc = $corner_supply
        let remain = remain - 2^$bit
      end
    end
    alter vhalf dc = $corner_supply
    op
    let sweep_temp = v(temp_probe)
    let sweep_supply = v(vdd_source)
    echo "sweep_temp_{$hold} = $&sweep_temp"
    echo "sweep_supply_{$hold} = $&sweep_supply"
    sp lin 36 0.7G 1.4G
    wrdata sparam_held_{$hold}.txt S_1_1 S_2_1 S_1_2 S_2_2

    let sum = $hold + 1
    set hold = "$&sum"
  end
end
.endc
.end
