Feedback array ratio and wiring

* The four ports are held 0.1 V apart, so each source current gives one resistance. A lone unit
* of the kit in the bench is the reference for the wiring figure.
vsup vdd 0 {vdd}
vout1 out1 0 dc 0.7
vfb1 fb1 0 dc 0.6
vfb2 fb2 0 dc 0.5
vout2 out2 0 dc 0.4
xdut out1 fb1 fb2 out2 0 feedback_array
vref ref 0 dc 0.1
xref ref 0 0 sky130_fd_pr__res_high_po_0p69 L=105 mult=1 m=1

.control
set num_threads=1
op
let r2a = 0.1 / -i(vout1)
let r2b = 0.1 / i(vout2)
let rg = 0.1 / (-i(vout1) - i(vfb1))
let unit = 0.1 / -i(vref)
let ratio = (r2a + r2b) / rg
let r2_kohm = (r2a + r2b) / 2 / 1000
let rg_kohm = rg / 1000
echo "r2_kohm = $&r2_kohm"
echo "rg_kohm = $&rg_kohm"
echo "ratio = $&ratio"

* Wiring against 12 units in series and 10 in parallel
let wiring_pct = (r2a / (12 * unit) - 1) * 100
echo "wiring_pct = $&wiring_pct"
let wiring_pct = (r2b / (12 * unit) - 1) * 100
echo "wiring_pct = $&wiring_pct"
let wiring_pct = (rg * 10 / unit - 1) * 100
echo "wiring_pct = $&wiring_pct"
.endc
.end
