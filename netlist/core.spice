* Core of the chopper amplifier
* The op-amp as padim sized it (core_opamp, netlist/core_opamp.spice) between the input chopper CH1
* (input_chopper) and the output chopper CH2. CH2 joins the first-stage outputs A and B to the mirror
* gates MG and to the second stage's gate SG: on PM1 A drives MG and B drives SG, on PM2 they swap,
* so every first-stage device sits between CH1 and CH2. CH2 switches gates and Rz only, so it
* carries no bias current. Each of its switches is an nfet of 2 fingers of 5 um / 0.35 um
* (sizing/provisional.toml). The inverters make PH1B and PH2B for CH1; their pfets are 1 um long,
* because an off pfet of 0.35 um leaks about 0.7 uA per um at ff 125 C.
* The ripple-reduction loop (rrl, netlist/rrl.spice) draws its correction from the folding nodes FA
* and FB and shares PH1B and PH2B for its demodulator; RRL_EN low resets it.

.subckt core INP INN OUT IBIAS PH1 PH2 PM1 PM2 RRL_EN VDD VSS
xch1 INP INN GP GN PH1 PH1B PH2 PH2B VDD VSS input_chopper
xopamp GP GN OUT IBIAS A B MG SG FA FB VDD VSS core_opamp
xrrl OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS rrl

* Output chopper
XS1A A PM1 MG VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 mult=2 m=2
XS1B B PM1 SG VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 mult=2 m=2
XS2A A PM2 SG VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 mult=2 m=2
XS2B B PM2 MG VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 nf=1 mult=2 m=2

* Phase complements
XIP1 PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XIN1 PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XIP2 PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XIN2 PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
.ends
