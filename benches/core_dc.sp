Core input offset in unity-gain feedback, chopping held in phase 1

* PH1 and PM1 high, PH2 and PM2 low, RRL_EN low. OUT drives INN, and OUT carries rload to the
* mid-supply. The offset is OUT less INP.
.param rload=500k
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vpm1 pm1 0 {vdd}
vpm2 pm2 0 0
vrrl rrl_en 0 0
ibias vdd ibias 1u
vcm inp 0 {vdd/2}
xdut inp out out ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 core
rload out half {rload}

* KLU is five times faster here, with the gmin that keeps it on the true operating point in core_ac
.options klu gmin=1e-11

.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp)) * 1e3
let supply_ua = -i(vsup) * 1e6
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
