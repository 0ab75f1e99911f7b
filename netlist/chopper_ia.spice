* Chopper instrumentation amplifier
* Two cores as non-inverting amplifiers that share Rg of the feedback array, gain 1 + 2 R2 / Rg.
* Cf, two MiM plates of 22.2 um (about 2 pF), lies across each R2. IBIAS takes the 1 uA reference
* into an nfet diode; a pfet mirror gives each core its own 1 uA (sizing/provisional.toml).

.subckt chopper_ia INP INN OUTP OUTN IBIAS PH1 PH2 PM1 PM2 RRL_EN VDD VSS
xa1 INP FB1 OUTP IBIAS1 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core
xa2 INN FB2 OUTN IBIAS2 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core
xarray OUTP FB1 FB2 OUTN VSS feedback_array
XCF1 OUTP FB1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=2 m=2
XCF2 OUTN FB2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=2 m=2

* Reference
XMR0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
XMR1 PR IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
XMR2 PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XMR3 IBIAS1 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XMR4 IBIAS2 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
.ends
