Input pair operating point at 3 uA per device

* Gates at 0.6 V, drains 0.3 V below the supply as at the folding nodes, 6 uA into the tail.
* A unit AC signal on G1 alone gives i(D1) - i(D2) = gm of one device, body effect included.
vsup vdd 0 {vdd}
vg1 g1 0 dc 0.6 ac 1
vg2 g2 0 dc 0.6
vd1 vdd d1 dc 0.3
vd2 vdd d2 dc 0.3
itail tail 0 dc 6u
xdut d1 d2 g1 g2 tail 0 input_pair

.control
set num_threads=1
op
let id_ua = i(vd1) * 1e6
let tail_v = v(tail)
let vgs_v = 0.6 - v(tail)
echo "id_ua = $&id_ua"
echo "tail_v = $&tail_v"
echo "vgs_v = $&vgs_v"
set id_keep = $&id_ua

* gm from the differential current at 1 Hz
ac lin 1 1 1
let gm_us = mag(i(vd1) - i(vd2)) * 1e6
let gm_id = gm_us / $id_keep
echo "gm_us = $&gm_us"
echo "gm_id = $&gm_id"
.endc
.end
