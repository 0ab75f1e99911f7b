* Output chopper CH2 of one core
* CH2 joins the first-stage outputs A and B to the mirror gates MG and to the second stage's gate SG.
* On PM1 A drives MG and B drives SG, and on PM2 they swap. CH2 switches gates and Rz only, so it
* carries no bias current. Each switch is an nfet of 2 fingers of 5 um / 0.35 um, and the inverters
* that make PH1B and PH2B have nfets of 1 um / 0.5 um and pfets of 2 um / 1 um
* (sizing/provisional.toml). The pfets are 1 um long because an off pfet of 0.35 um leaks about
* 0.7 uA per um at ff 125 C.

.subckt output_chopper A B MG SG PM1 PM2 PH1 PH2 PH1B PH2B VDD VSS

* Switches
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
