Amplifier transient with the chop clock: plateaus of zero input, a common-mode step, +Vd and -Vd

* The bridge is two 350 Ohm gauges on each side, 175 Ohm from VDD/2 +/- vd / 2 into INP and INN.
* RRL_EN rises at 1 us, and the ripple-reduction loops settle within the zero plateau.
* Each figure is an average over whole chop periods (twice 1 / fchop) at the end of its plateau:
*   0 to 400 us     zero input at a common mode of VDD/2, the offset and the ripple
*   400 to 700 us   the common mode 50 mV higher, the offset again for CMRR
*   700 to 1100 us  +vd
*   1100 to 1500 us -vd
* The zero plateau is 400 us long, because the start from the operating point settles as a
* differential step does; the common-mode plateau is 300 us and the differential ones 400 us, more
* than seven and ten time constants of the differential loop at ss 125 C. The settled_*_ppm figures give the change between the last two pairs of chop periods
* of each differential plateau as a share of its step.
.param cload=3p vd=2m vcm_step=50m
.include $ROOT/benches/chop_clock.inc
vsup vdd 0 {vdd}
ibias vdd ibias 1u
vrrl rrl_en 0 pwl(0 0 1u 0 1.001u {vdd})
vdiff diff 0 pwl(0 0 700u 0 701u {vd} 1100u {vd} 1101u {-vd})
vcm cm 0 pwl(0 {vdd/2} 400u {vdd/2} 401u {vdd/2 + vcm_step})
ep bridge_p 0 value={v(cm) + v(diff) / 2}
en bridge_n 0 value={v(cm) - v(diff) / 2}
rp bridge_p inp 175
rn bridge_n inn 175
xdut inp inn outp outn ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
tran 10n 1500u 0 100n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcommon = (v(inp) + v(inn)) / 2
let isup = -i(vsup)
meas tran zero_v avg vout from=360u to=400u
meas tran zero_cm avg vcommon from=360u to=400u
meas tran step_cm avg vcommon from=660u to=700u
meas tran plus_in avg vin from=1060u to=1100u
meas tran minus_in avg vin from=1460u to=1500u
meas tran zero_max max vout from=360u to=400u
meas tran zero_min min vout from=360u to=400u
meas tran cm_v avg vout from=660u to=700u
meas tran plus_v avg vout from=1060u to=1100u
meas tran plus_early avg vout from=1020u to=1060u
meas tran minus_v avg vout from=1460u to=1500u
meas tran minus_early avg vout from=1420u to=1460u
meas tran supply avg isup from=360u to=400u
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
