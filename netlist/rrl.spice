* Ripple-reduction loop of one core
* XCS, XCI1, XCI2, XI1, XI2, XX1 and XX2 take the sizes of sizing/rrl.toml, which `padim rrl` writes.

.subckt rrl OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS

* Sense capacitor and demodulator
XCS S OUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15 mult=1 m=1
XD1N S PH1 IP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XD1P S PH1B IP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 m=1
XD2N S PH2 IN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XD2P S PH2B IN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 m=1

* Integrator
* Each load is a stack of four fingers in series, so that the pfet's VT mismatch reaches the input
* through a low transconductance. Three fingers of the tail are fixed and one follows the
* common-mode feedback, which keeps that loop slow enough to be stable with XCO1 and XCO2.
XI1 ON IP T VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=10 m=10
XI2 OP IN T VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=10 m=10
XIT T IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=3 m=3
XITC T ND VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLN1 LN1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLN2 LN2 PL LN1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLN3 LN3 PL LN2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLN4 ON PL LN3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLP1 LP1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLP2 LP2 PL LP1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLP3 LP3 PL LP2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLP4 OP PL LP3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XCI1 IP ON sky130_fd_pr__cap_mim_m3_1 W=48 L=48 mult=1 m=1
XCI2 IN OP sky130_fd_pr__cap_mim_m3_1 W=48 L=48 mult=1 m=1
XCO1 ON VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 mult=1 m=1
XCO2 OP VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 mult=1 m=1

* Load bias and reference
XLS PL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=2 m=2
XLR1 LR1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLR2 LR2 PL LR1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLR3 LR3 PL LR2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLR4 PL PL LR3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLV1 LV1 PL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLV2 LV2 PL LV1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLV3 LV3 PL LV2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XLV4 VREF PL LV3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XREF VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1

* Output common-mode feedback on the tail
XCT1 CA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XCT2 CB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XC1A NS OP CA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XC1B NR VREF CA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XC2A NS ON CB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XC2B NR VREF CB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XPS NS NS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XPSO ND NS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XPR NR NR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1
XND ND ND VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=1 m=1

* Input common-mode hold into the sense node
* The integrator's inputs see only capacitors and switches, so this current is their DC path. The
* demodulator shares it between IP and IN.
XHT1 HA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XHT2 HB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XH1A HX IP HA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XH1B HY VREF HA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XH2A HX IN HB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XH2B HY VREF HB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XPX HX HX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 mult=2 m=2
XPXO HN HX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 mult=2 m=2
XNX HN HN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=2 m=2
XNXO S HN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1
XPY HY HY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 mult=2 m=2
XPYO S HY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 mult=1 m=1

* Reset: RRL_EN low ties the integrator's inputs and outputs to VREF and shorts the outputs
XEP ENB RRL_EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XEN ENB RRL_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XR1N IP ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XR1P IP RRL_EN VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 m=1
XR2N IN ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XR2P IN RRL_EN VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 m=1
XR3N ON ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 mult=1 m=1
XR3P ON RRL_EN VREF VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 mult=1 m=1
XR4N OP ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 mult=1 m=1
XR4P OP RRL_EN VREF VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 mult=1 m=1
XR5N ON ENB OP VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 mult=1 m=1
XR5P ON RRL_EN OP VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 mult=1 m=1

* Correction pair
XX1 FA OP XS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XX2 FB ON XS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1 mult=1 m=1
XXT1 XS IBIAS XM VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
XXT2 XM IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=8 nf=1 mult=5 m=5
.ends
