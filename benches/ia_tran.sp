Amplifier transient with the chop clock: plateaus of zero input, a common-mode step, +Vd and -Vd

* The bridge is two 350 Ohm gauges on each side, 175 Ohm from VDD/2 +/- vd / 2 into INP and INN.
* RRL_EN rises at 1 us; the ripple-reduction loop is not built yet, so nothing in the core uses it.
* Each figure is an average over whole chop periods (twice 1 / fchop) at the end of its plateau:
*   0 to 200 us     zero input at a common mode of VDD/2, the offset and the ripple
*   200 to 500 us   the common mode 50 mV higher, the offset again for CMRR
*   500 to 900 us   +vd
*   900 to 1300 us  -vd
* The common-mode plateau is 300 us long and the differential ones 400 us, so that a differential
* step settles for more than seven and ten time constants of the differential loop at ss 125 C. The settled_*_ppm figures give the change between the last two pairs of chop periods
* of each differential plateau as a share of its step.
.param cload=3p vd=2m vcm_step=50m
.include $ROOT/benches/chop_clock.inc
vsup vdd 0 {vdd}
ibias vdd ibias 1u
vrrl rrl_en 0 pwl(0 0 1u 0 1.001u {vdd})
vdiff diff 0 pwl(0 0 500u 0 501u {vd} 900u {vd} 901u {-vd})
vcm cm 0 pwl(0 {vdd/2} 200u {vdd/2} 201u {vdd/2 + vcm_step})
ep bridge_p 0 value={v(cm) + v(diff) / 2}
en bridge_n 0 value={v(cm) - v(diff) / 2}
rp bridge_p inp 175
rn bridge_n inn 175
xdut inp inn outp outn ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
tran 10n 1300u 0 50n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcommon = (v(inp) + v(inn)) / 2
let isup = -i(vsup)
meas tran zero_v avg vout from=160u to=200u
meas tran zero_cm avg vcommon from=160u to=200u
meas tran step_cm avg vcommon from=460u to=500u
meas tran plus_in avg vin from=860u to=900u
meas tran minus_in avg vin from=1260u to=1300u
meas tran zero_max max vout from=160u to=200u
meas tran zero_min min vout from=160u to=200u
meas tran cm_v avg vout from=460u to=500u
meas tran plus_v avg vout from=860u to=900u
meas tran plus_early avg vout from=820u to=860u
meas tran minus_v avg vout from=1260u to=1300u
meas tran minus_early avg vout from=1220u to=1260u
meas tran supply avg isup from=160u to=200u
let gain = (plus_v - minus_v) / (plus_in - minus_in)
let offset_uv = zero_v / gain * 1e6
let cmrr_db = 20 * log10(gain * abs(step_cm - zero_cm) / abs(cm_v - zero_v))
let ripple_mv = max(abs(zero_max - zero_v), abs(zero_min - zero_v)) * 1e3
let supply_ua = supply * 1e6
let settled_plus_ppm = abs(plus_v - plus_early) / abs(plus_v - cm_v) * 1e6
let settled_minus_ppm = abs(minus_v - minus_early) / abs(minus_v - plus_v) * 1e6
echo "gain = $&gain"
echo "offset_uv = $&offset_uv"
echo "cmrr_db = $&cmrr_db"
echo "ripple_mv = $&ripple_mv"
echo "supply_ua = $&supply_ua"
echo "settled_plus_ppm = $&settled_plus_ppm"
echo "settled_minus_ppm = $&settled_minus_ppm"
.endc
.end
