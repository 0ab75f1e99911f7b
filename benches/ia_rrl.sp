Amplifier with the ripple-reduction loop released from reset at zero input

* Both inputs at VDD/2. RRL_EN rises at 100 us, once the amplifier has settled from its operating
* point, which holds a core offset unchopped. The tests plant a core offset or currents into the
* integrators by editing copies of the cells; this deck measures. Each chop period from the first
* change into phase 1 after the release (105 us) gives one line of figures:
*   ripple_pp_mv      peak-to-peak differential output
*   output_mv         differential output, the period's average
*   high_v, low_v     highest and lowest of both outputs
*   common_pp_mv      peak-to-peak of the outputs' common mode
*   correction1_na    XX1 less XX2 of core 1's correction pair, the period's average (core 2 likewise)
*   integrator1_mv    OP less ON of core 1's integrator, the period's average
*   input_cm1_mv      core 1's integrator inputs, mean less VREF (output_cm1_mv for its outputs)
.param cload=3p
.include $ROOT/benches/chop_clock.inc
vsup vdd 0 {vdd}
ibias vdd ibias 1u
vrrl rrl_en 0 pwl(0 0 100u 0 100.001u {vdd})
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
xdut inp inn outp outn ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
let periods = 22
let start = 105u
let period = 20u
save v(outp) v(outn) i(vsup)
+ @m.xdut.xa1.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xa1.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xa2.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xa2.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(xdut.xa1.xrrl.op) v(xdut.xa1.xrrl.on) v(xdut.xa1.xrrl.ip) v(xdut.xa1.xrrl.in) v(xdut.xa1.xrrl.vref)
+ v(xdut.xa2.xrrl.op) v(xdut.xa2.xrrl.on) v(xdut.xa2.xrrl.ip) v(xdut.xa2.xrrl.in) v(xdut.xa2.xrrl.vref)
let stop = start + periods * period
tran 10n $&stop 0 200n

* Traces
let vout = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let correction1 = @m.xdut.xa1.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xa1.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]
let correction2 = @m.xdut.xa2.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xa2.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]
let integrator1 = v(xdut.xa1.xrrl.op) - v(xdut.xa1.xrrl.on)
let integrator2 = v(xdut.xa2.xrrl.op) - v(xdut.xa2.xrrl.on)
let input_cm1 = (v(xdut.xa1.xrrl.ip) + v(xdut.xa1.xrrl.in)) / 2 - v(xdut.xa1.xrrl.vref)
let input_cm2 = (v(xdut.xa2.xrrl.ip) + v(xdut.xa2.xrrl.in)) / 2 - v(xdut.xa2.xrrl.vref)
let output_cm1 = (v(xdut.xa1.xrrl.op) + v(xdut.xa1.xrrl.on)) / 2 - v(xdut.xa1.xrrl.vref)
let output_cm2 = (v(xdut.xa2.xrrl.op) + v(xdut.xa2.xrrl.on)) / 2 - v(xdut.xa2.xrrl.vref)
let isup = -i(vsup)

* One line a period
let n = 0
while n < periods
  let first = start + n * period
  let last = first + period
  meas tran pp_out pp vout from=$&first to=$&last
  meas tran pp_common pp vcommon from=$&first to=$&last
  meas tran mean_out avg vout from=$&first to=$&last
  meas tran high_p max v(outp) from=$&first to=$&last
  meas tran high_n max v(outn) from=$&first to=$&last
  meas tran low_p min v(outp) from=$&first to=$&last
  meas tran low_n min v(outn) from=$&first to=$&last
  meas tran mean_c1 avg correction1 from=$&first to=$&last
  meas tran mean_c2 avg correction2 from=$&first to=$&last
  meas tran mean_i1 avg integrator1 from=$&first to=$&last
  meas tran mean_i2 avg integrator2 from=$&first to=$&last
  meas tran mean_icm1 avg input_cm1 from=$&first to=$&last
  meas tran mean_icm2 avg input_cm2 from=$&first to=$&last
  meas tran mean_ocm1 avg output_cm1 from=$&first to=$&last
  meas tran mean_ocm2 avg output_cm2 from=$&first to=$&last
  let ripple_pp_mv = pp_out * 1e3
  let common_pp_mv = pp_common * 1e3
  let output_mv = mean_out * 1e3
  let high_v = max(high_p, high_n)
  let low_v = min(low_p, low_n)
  let correction1_na = mean_c1 * 1e9
  let correction2_na = mean_c2 * 1e9
  let integrator1_mv = mean_i1 * 1e3
  let integrator2_mv = mean_i2 * 1e3
  let input_cm1_mv = mean_icm1 * 1e3
  let input_cm2_mv = mean_icm2 * 1e3
  let output_cm1_mv = mean_ocm1 * 1e3
  let output_cm2_mv = mean_ocm2 * 1e3
  echo "ripple_pp_mv = $&ripple_pp_mv"
  echo "common_pp_mv = $&common_pp_mv"
  echo "output_mv = $&output_mv"
  echo "high_v = $&high_v"
  echo "low_v = $&low_v"
  echo "correction1_na = $&correction1_na"
  echo "correction2_na = $&correction2_na"
  echo "integrator1_mv = $&integrator1_mv"
  echo "integrator2_mv = $&integrator2_mv"
  echo "input_cm1_mv = $&input_cm1_mv"
  echo "input_cm2_mv = $&input_cm2_mv"
  echo "output_cm1_mv = $&output_cm1_mv"
  echo "output_cm2_mv = $&output_cm2_mv"
  let n = n + 1
end
meas tran supply avg isup from=$&first to=$&last
let supply_ua = supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
