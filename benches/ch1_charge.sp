Input chopper charge injection

* Both inputs sit at 0.6 V and each output carries 1 pF, about the input pair's gate. When a phase
* opens, the outputs float for the 20 ns dead time, and the charge each one took is 1 pF times its
* step. dq1_fc and dq2_fc are OUT1's charge less OUT2's at the PH1 and at the PH2 edge.
.param cload=1p
vsup vdd 0 {vdd}
vin1 in1 0 dc 0.6
vin2 in2 0 dc 0.6
cout1 out1 0 {cload}
cout2 out2 0 {cload}
vph1 ph1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.02u 0 2.021u {vdd})
vph1b ph1b 0 pwl(0 0 1u 0 1.001u {vdd} 2.02u {vdd} 2.021u 0)
vph2 ph2 0 pwl(0 0 1.02u 0 1.021u {vdd} 2u {vdd} 2.001u 0)
vph2b ph2b 0 pwl(0 {vdd} 1.02u {vdd} 1.021u 0 2u 0 2.001u {vdd})

* Place corners every 0.25 ns through each clock edge on a source that drives nothing. ngspice
* restarts with a short step after every corner, so the 5 ns step limit still resolves the edges.
vedges edges 0 pwl(0 0
+ 1u 0 1.00025u 1 1.0005u 0 1.00075u 1 1.001u 0
+ 1.02u 0 1.02025u 1 1.0205u 0 1.02075u 1 1.021u 0
+ 2u 0 2.00025u 1 2.0005u 0 2.00075u 1 2.001u 0
+ 2.02u 0 2.02025u 1 2.0205u 0 2.02075u 1 2.021u 0)

xdut in1 in2 out1 out2 ph1 ph1b ph2 ph2b vdd 0 input_chopper

.control
set num_threads=1
tran 0.1n 2.1u 0 5n

* PH1 edge, outputs held by IN1 and IN2 before it
meas tran before1 find v(out1) at=0.99u
meas tran after1 find v(out1) at=1.015u
meas tran before2 find v(out2) at=0.99u
meas tran after2 find v(out2) at=1.015u
let q1_fc = (after1 - before1) * 1p * 1e15
let q2_fc = (after2 - before2) * 1p * 1e15
let dq1_fc = q1_fc - q2_fc
echo "q_fc = $&q1_fc"
echo "q_fc = $&q2_fc"
echo "dq1_fc = $&dq1_fc"

* PH2 edge, outputs held by the crossed gates before it
meas tran before1 find v(out1) at=1.99u
meas tran after1 find v(out1) at=2.015u
meas tran before2 find v(out2) at=1.99u
meas tran after2 find v(out2) at=2.015u
let q1_fc = (after1 - before1) * 1p * 1e15
let q2_fc = (after2 - before2) * 1p * 1e15
let dq2_fc = q1_fc - q2_fc
echo "q_fc = $&q1_fc"
echo "q_fc = $&q2_fc"
echo "dq2_fc = $&dq2_fc"
.endc
.end
