Core open loop and unity-gain margins, chopping held in phase 1

* PH1 and PM1 high, PH2 and PM2 low, RRL_EN low. The loop is closed at DC through 1 GH from OUT
* to INN and opened for AC through 1 F, which drives INN. A replica core on its own supply puts its
* INN on OUT, so that OUT carries the input it drives in unity-gain feedback. The loop gain is
* -v(out) / v(inn); its DC value, phase margin and gain margin are printed.
.param cload=3p rload=500k
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vpm1 pm1 0 {vdd}
vpm2 pm2 0 0
vrrl rrl_en 0 0
ibias vdd ibias 1u
vcm inp 0 dc {vdd/2} ac 0
xdut inp inn out ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 core
rload out half {rload}
cload out 0 {cload}
lfeed out inn 1g
cfeed inn drive 1
vdrive drive 0 dc 0 ac 1

* Replica, whose INN loads OUT
vsup2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 1u
xreplica inp out out2 ibias2 ph1 ph2 pm1 pm2 rrl_en vdd2 0 core
rload2 out2 half {rload}

.control
set num_threads=1
op
let supply_ua = -i(vsup) * 1e6
echo "supply_ua = $&supply_ua"
ac dec 40 0.01 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=0.01
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac phase_hz when loop_deg=-180 fall=1
meas ac phase_db find loop_db at=phase_hz
let pm_deg = 180 + unity_deg
let gm_db = -phase_db
let unity_mhz = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "unity_mhz = $&unity_mhz"
.endc
.end
