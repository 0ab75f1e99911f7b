Input pair offset

* The offset is the G1 - G2 voltage that makes the two drain currents equal, with 6 uA into
* the tail and both drains 0.3 V below the supply. G2 stays at 0.6 V and G1 is swept around it.
vsup vdd 0 {vdd}
vcm cm 0 dc 0.6
vin g1 cm dc 0
vg2 g2 0 dc 0.6
vd1 vdd d1 dc 0.3
vd2 vdd d2 dc 0.3
itail tail 0 dc 6u
xdut d1 d2 g1 g2 tail 0 input_pair

.control
set num_threads=1
dc vin -10m 10m 0.05m
meas dc vos when i(vd1)=i(vd2)
let offset_mv = vos * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
