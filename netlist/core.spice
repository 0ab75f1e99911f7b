* Core of the chopper amplifier
* The op-amp as padim sized it (core_opamp, netlist/core_opamp.spice) between the input chopper CH1
* (input_chopper) and the output chopper CH2 (output_chopper). CH2 joins the first-stage outputs A
* and B to the mirror gates MG and to the second stage's gate SG and swaps them with PM1 and PM2, so
* every first-stage device sits between CH1 and CH2. The output_chopper cell also holds the
* inverters that make PH1B and PH2B for CH1.
* The ripple-reduction loop (rrl, netlist/rrl.spice) draws its correction from the folding nodes FA
* and FB and shares PH1B and PH2B for its demodulator. RRL_EN low resets it.

.subckt core INP INN OUT IBIAS PH1 PH2 PM1 PM2 RRL_EN VDD VSS
xch1 INP INN GP GN PH1 PH1B PH2 PH2B VDD VSS input_chopper
xopamp GP GN OUT IBIAS A B MG SG FA FB VDD VSS core_opamp
xch2 A B MG SG PM1 PM2 PH1 PH2 PH1B PH2B VDD VSS output_chopper
xrrl OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS rrl
.ends
