Core loop gain and unity-gain margins, chopping held in phase 1

* PH1 and PM1 high, PH2 and PM2 low, RRL_EN low. OUT drives INN through vprobe, a 0 V source, so
* the core settles as the follower it is. Tian's loop gain comes from two AC runs at that operating
* point, the first with 1 V from vprobe and the second with 1 A from iprobe into INN. With
* Tv = -v(out) / v(inn) of the first run and Ti = i(vprobe) / (1 - i(vprobe)) of the second, the
* loop gain is (Tv Ti - 1) / (Tv + Ti + 2). Its DC value, phase margin and gain margin are printed
* only where OUT sits within 1 mV of INN at the operating points of both runs.
.param cload=3p rload=500k
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vpm1 pm1 0 {vdd}
vpm2 pm2 0 0
vrrl rrl_en 0 0
ibias vdd ibias 1u
vcm inp 0 {vdd/2}
xdut inp inn out ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 core
rload out half {rload}
cload out 0 {cload}

* Loop probe
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* KLU is ten times faster here, and at the default gmin it once settled on a false operating point
.options klu gmin=1e-11

* Keep the operating point of each AC run for the guard
.options keepopinfo

.control
set num_threads=1

* Voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 0.01 1g
let tv = -v(out) / v(inn)
set voltage = $curplot
setplot previous
let supply_ua = -i(vsup) * 1e6
let probe_mv = abs(v(out) - v(inn)) * 1e3
set voltage_op = $curplot

* Current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.01 1g
let ti = i(vprobe) / (1 - i(vprobe))
let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set current = $curplot
setplot previous
let probe_mv = max(abs(v(out) - v(inn)) * 1e3, {$voltage_op}.probe_mv)

* Figures, or an error that voids the run
if probe_mv < 1
  setplot $current
  meas ac dc_gain_db find loop_db at=0.01
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  meas ac phase_hz when loop_deg=-180 fall=1
  meas ac phase_db find loop_db at=phase_hz
  let supply_ua = {$voltage_op}.supply_ua
  let pm_deg = 180 + unity_deg
  let gm_db = -phase_db
  let unity_mhz = unity_hz / 1e6
  echo "supply_ua = $&supply_ua"
  echo "dc_gain_db = $&dc_gain_db"
  echo "pm_deg = $&pm_deg"
  echo "gm_db = $&gm_db"
  echo "unity_mhz = $&unity_mhz"
else
  echo "Error: OUT and INN differ by $&probe_mv mV at the operating point, so the loop is open"
end
.endc
.end
