* trim search on operating points, in the SAR's own order
* The code sources are named vb5 to vb0 and vhalf in the deck that includes this.
.control
op
let supply = v(vdd)
set vhigh = "$&supply"
set code = 0
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $vhigh
  op
  if v(rep) > v(vmid)
    let sum = $code + 2^$bit
    set code = "$&sum"
  else
    alter vb$bit dc = 0
  end
end
alter vhalf dc = $vhigh
echo "trim_code = $code"
if $code = 0
  echo "trim code at the bottom of the range"
end
if $code = 63
  echo "trim code at the top of the range"
end
.endc
