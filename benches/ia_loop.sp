Amplifier loop gain of each core in common and differential mode, chopping held in phase 1

* PH1 and PM1 high, PH2 and PM2 low, RRL_EN low, {cload} on each output. The inverting input of a
* core cannot be opened inside chopper_ia, so the amplifier is built here again from its parts with
* the connections of netlist/chopper_ia.spice, and tests/test_ia_loop.py holds the two alike. Each
* core's INN (inv1, inv2) is closed to FB1 (FB2) at DC through 1 GH and driven for AC through 1 F.
* A replica core, biased as the cores are, puts its INN on FB1 (FB2) in place of the opened input.
* The loop gain of A1 is -v(fb1) / v(inv1), of A2 -v(fb2) / v(inv2). Equal drives give the common
* mode and opposite drives the differential mode. The sign-off holds the rows only to a bench that
* instantiates chopper_ia, so the whole cell (xdut) also runs closed beside the copy, on inputs of
* its own, and its differential gain at 1 Hz is printed.
.param cload=3p
vsup vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vpm1 pm1 0 {vdd}
vpm2 pm2 0 0
vrrl rrl_en 0 0
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
ibias vdd ibias 1u

* Amplifier from its parts
xa1 inp inv1 outp ibias1 ph1 ph2 pm1 pm2 rrl_en vdd 0 core
xa2 inn inv2 outn ibias2 ph1 ph2 pm1 pm2 rrl_en vdd 0 core
xarray outp fb1 fb2 outn 0 feedback_array
XCF1 outp fb1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=2 m=2
XCF2 outn fb2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=2 m=2
XMR0 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
XMR1 pr ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
XMR2 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XMR3 ibias1 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XMR4 ibias2 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3

* Loads
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* Loop breaks
lbreak1 fb1 inv1 1g
cbreak1 inv1 drive1 1
vdrive1 drive1 0 dc 0 ac 1
lbreak2 fb2 inv2 1g
cbreak2 inv2 drive2 1
vdrive2 drive2 0 dc 0 ac 1

* Replicas, whose INN loads FB1 and FB2
* Bias each from a copy of its core's mirror device, so that it settles where its core does. Its
* input capacitance follows its operating point, and a replica whose INP sits 2 mV low rails its
* output and gives up to 2.7 degrees more margin.
xreplica1 inp fb1 outr1 ibiasr1 ph1 ph2 pm1 pm2 rrl_en vdd 0 core
xreplica2 inn fb2 outr2 ibiasr2 ph1 ph2 pm1 pm2 rrl_en vdd 0 core
XMRR1 ibiasr1 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XMRR2 ibiasr2 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3

* Whole cell, closed
vcellp cellinp 0 dc {vdd/2} ac 1
vcelln cellinn 0 dc {vdd/2} ac 1
icell vdd cellbias 1u
xdut cellinp cellinn celloutp celloutn cellbias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia
ccellp celloutp 0 {cload}
ccelln celloutn 0 {cload}

* KLU and this gmin as in core_ac, which the extracted cores need to run in time
.options klu gmin=1e-11

.control
set num_threads=1

* Both modes, both cores
set phase = 0
foreach mode cm dm
  alter @vdrive2[acphase] = $phase
  alter @vcelln[acphase] = $phase
  ac dec 40 0.01 1g
  foreach core 1 2
    let loop = -v(fb{$core}) / v(inv{$core})
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac dc_db find loop_db at=0.01
    meas ac unity_hz when loop_db=0 fall=1
    meas ac unity_deg find loop_deg at=unity_hz
    meas ac phase_hz when loop_deg=-180 fall=1
    meas ac phase_db find loop_db at=phase_hz
    let pm_deg = 180 + unity_deg
    let gm_db = -phase_db
    let unity_khz = unity_hz / 1e3
    echo "dc_{$mode}_db = $&dc_db"
    echo "pm_{$mode}_deg = $&pm_deg"
    echo "gm_{$mode}_db = $&gm_db"
    echo "unity_{$mode}_khz = $&unity_khz"
  end
  set phase = 180
end

* Closed differential gain of the cell
let cell_gain = abs(v(celloutp) - v(celloutn)) / 2
meas ac cell_gain_dm find cell_gain at=1
echo "cell_gain_dm = $&cell_gain_dm"
.endc
.end
