Input chopper on-resistance at a 0.6 V common mode

* Each output is held 1 mV above its input, so the current through the gate that is on gives its
* resistance. PH1 turns on IN1-OUT1 and IN2-OUT2, PH2 the two crossed gates.
vsup vdd 0 {vdd}
vin1 in1 0 dc 0.6
vin2 in2 0 dc 0.6
vout1 out1 0 dc 0.601
vout2 out2 0 dc 0.601
vph1 ph1 0 dc {vdd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vdd}
xdut in1 in2 out1 out2 ph1 ph1b ph2 ph2b vdd 0 input_chopper

.control
set num_threads=1
* PH1 gates
op
let ron_kohm = 1m / i(vout1) / -1000
echo "ron_kohm = $&ron_kohm"
let ron_kohm = 1m / i(vout2) / -1000
echo "ron_kohm = $&ron_kohm"

* PH2 gates
let supply = v(vdd)
alter vph1 dc = 0
alter vph1b dc = $&supply
alter vph2 dc = $&supply
alter vph2b dc = 0
op
let ron_kohm = 1m / i(vout1) / -1000
echo "ron_kohm = $&ron_kohm"
let ron_kohm = 1m / i(vout2) / -1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
