# Core op-amp sizing with its passives: a test input, not a sizing
# A copy of an earlier sizing/core.toml that `padim size specs/core.toml` wrote, with the passive
# tables of Cc and Rz appended in the form that padim size writes. tests/test_netlist.py reads it.

[search]
iterations = 22
evaluations = 335
status = 0
message = "Optimization terminated successfully"
shortfall_dc_gain_db = 0.0000
shortfall_a1_db = 0.0000
shortfall_pm_deg_0p5p = 0.0000
shortfall_pm_deg_3p = 0.0000
shortfall_gbw_mhz = 0.0000
shortfall_offset_mv = 0.0000
shortfall_noise_nv = 0.2058
shortfall_supply_ua = 0.0000
shortfall_slack_mv = 0.0000

[design]
spec = "specs/core.toml"
topology = "folded_cascode"
sizing_corner = "tt"
cc = 8.58e-12
rz = 33600
i_pair = 3e-06
i_cascode = 1e-06
i_stage2 = 1.75957e-06
i_bias_p = 4e-07
i_vbn = 4e-07
i_vbp = 4e-07
ibias = 1e-06

[[device]]
name = "M1A"
group = "pair"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "FA"
gate = "INN"
source = "TAIL"
bulk = "VSS"
finger_w = 5
l = 1
fingers = 48
mult = 48

[[device]]
name = "M1B"
group = "pair"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "FB"
gate = "INP"
source = "TAIL"
bulk = "VSS"
finger_w = 5
l = 1
fingers = 48
mult = 48

[[device]]
name = "MT"
group = "tail"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "TAIL"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 8
fingers = 30
mult = 30

[[device]]
name = "M3A"
group = "top"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "FA"
gate = "PB"
source = "VDD"
bulk = "VDD"
finger_w = 5
l = 7.99
fingers = 20
mult = 20

[[device]]
name = "M3B"
group = "top"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "FB"
gate = "PB"
source = "VDD"
bulk = "VDD"
finger_w = 5
l = 7.99
fingers = 20
mult = 20

[[device]]
name = "M4A"
group = "pcas"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "A"
gate = "VBP"
source = "FA"
bulk = "VDD"
finger_w = 5
l = 2.54
fingers = 14
mult = 14

[[device]]
name = "M4B"
group = "pcas"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "B"
gate = "VBP"
source = "FB"
bulk = "VDD"
finger_w = 5
l = 2.54
fingers = 14
mult = 14

[[device]]
name = "M5A"
group = "ncas"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "A"
gate = "VBN"
source = "XA"
bulk = "VSS"
finger_w = 5
l = 1.63
fingers = 3
mult = 3

[[device]]
name = "M5B"
group = "ncas"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "B"
gate = "VBN"
source = "XB"
bulk = "VSS"
finger_w = 5
l = 1.63
fingers = 3
mult = 3

[[device]]
name = "M6A"
group = "mirror"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "XA"
gate = "A"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 2.005
fingers = 4
mult = 4

[[device]]
name = "M6B"
group = "mirror"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "XB"
gate = "A"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 2.005
fingers = 4
mult = 4

[[device]]
name = "M7"
group = "stage2"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "OUT"
gate = "B"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 2.005
fingers = 7
mult = 7

[[device]]
name = "M8"
group = "load2"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "OUT"
gate = "PB"
source = "VDD"
bulk = "VDD"
finger_w = 5
l = 7.99
fingers = 9
mult = 9

[[device]]
name = "MB1"
group = "bias_n"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "IBIAS"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 8
fingers = 5
mult = 5

[[device]]
name = "MB2"
group = "bias_pn"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "PB"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 8
fingers = 2
mult = 2

[[device]]
name = "MB3"
group = "bias_p"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "PB"
gate = "PB"
source = "VDD"
bulk = "VDD"
finger_w = 5
l = 7.99
fingers = 2
mult = 2

[[device]]
name = "MB4"
group = "vbn_src"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "VBN"
gate = "PB"
source = "VDD"
bulk = "VDD"
finger_w = 5
l = 7.99
fingers = 2
mult = 2

[[device]]
name = "MB5"
group = "vbn"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "VBN"
gate = "VBN"
source = "VSS"
bulk = "VSS"
finger_w = 1
l = 8
fingers = 1
mult = 1

[[device]]
name = "MB6"
group = "vbp_sink"
model = "sky130_fd_pr__nfet_01v8_lvt"
drain = "VBP"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
finger_w = 5
l = 8
fingers = 2
mult = 2

[[device]]
name = "MB7"
group = "vbp"
model = "sky130_fd_pr__pfet_01v8_lvt"
drain = "VBP"
gate = "VBP"
source = "VDD"
bulk = "VDD"
finger_w = 1
l = 8
fingers = 2
mult = 2

[[prediction]]
corner = "tt"
dc_gain_db = 99.21
a1_db = 74.1
a2_db = 25.11
gbw_mhz = 1.313
gm1_cc_mhz = 1.483
offset_mv = 0.72
noise_nv = 30.11
supply_ua = 12.15
slack_mv = 98.52
gm1_us = 79.96
folding_share = 0.9343
gm2_us = 44.59
tail_slack_mv = 152.3
systematic_offset_mv = -0.001004
r_up_mohm = 100.5
r_down_mohm = 209.1
folding_pole_mhz = 25.16
mirror_pole_mhz = 11.48
pm_deg_0p5p = 98.29
unity_mhz_0p5p = 2.068
pm_deg_3p = 76.99
unity_mhz_3p = 1.46

[[prediction]]
corner = "ss_cold"
dc_gain_db = 99.49
a1_db = 73.77
a2_db = 25.73
gbw_mhz = 1.531
gm1_cc_mhz = 1.729
offset_mv = 0.701
noise_nv = 23.75
supply_ua = 11.62
slack_mv = 88.85
gm1_us = 93.18
folding_share = 0.9317
gm2_us = 49.48
tail_slack_mv = 93.07
systematic_offset_mv = -0.0007692
r_up_mohm = 81.96
r_down_mohm = 178.8
folding_pole_mhz = 33.42
mirror_pole_mhz = 11.83
pm_deg_0p5p = 71.86
unity_mhz_0p5p = 4.883
pm_deg_3p = 78.25
unity_mhz_3p = 2.104

[[prediction]]
corner = "ss_hot"
dc_gain_db = 97.18
a1_db = 73.55
a2_db = 23.63
gbw_mhz = 1.037
gm1_cc_mhz = 1.178
offset_mv = 0.7279
noise_nv = 40.41
supply_ua = 12.3
slack_mv = 113.1
gm1_us = 63.49
folding_share = 0.9385
gm2_us = 36.18
tail_slack_mv = 191.4
systematic_offset_mv = -0.0008823
r_up_mohm = 129.1
r_down_mohm = 209.6
folding_pole_mhz = 17.86
mirror_pole_mhz = 9.469
pm_deg_0p5p = 82.08
unity_mhz_0p5p = 1.102
pm_deg_3p = 62.86
unity_mhz_3p = 0.9591

[[prediction]]
corner = "ff_cold"
dc_gain_db = 99.26
a1_db = 73.25
a2_db = 26
gbw_mhz = 1.563
gm1_cc_mhz = 1.766
offset_mv = 0.7068
noise_nv = 23.66
supply_ua = 12.05
slack_mv = 81.58
gm1_us = 95.18
folding_share = 0.9296
gm2_us = 51.49
tail_slack_mv = 130.2
systematic_offset_mv = -0.001292
r_up_mohm = 80.82
r_down_mohm = 145.7
folding_pole_mhz = 33.94
mirror_pole_mhz = 12.79
pm_deg_0p5p = 60.41
unity_mhz_0p5p = 5.856
pm_deg_3p = 78
unity_mhz_3p = 2.344

[[prediction]]
corner = "ff_hot"
dc_gain_db = 95.63
a1_db = 71.79
a2_db = 23.84
gbw_mhz = 1.05
gm1_cc_mhz = 1.193
offset_mv = 0.7354
noise_nv = 39.96
supply_ua = 12.62
slack_mv = 82.5
gm1_us = 64.31
folding_share = 0.9366
gm2_us = 37.24
tail_slack_mv = 229.2
systematic_offset_mv = -0.001738
r_up_mohm = 125
r_down_mohm = 133.4
folding_pole_mhz = 18.11
mirror_pole_mhz = 10.01
pm_deg_0p5p = 84.52
unity_mhz_0p5p = 1.137
pm_deg_3p = 65.07
unity_mhz_3p = 0.9854

[[prediction]]
corner = "sf_cold"
dc_gain_db = 99.49
a1_db = 73.78
a2_db = 25.71
gbw_mhz = 1.557
gm1_cc_mhz = 1.768
offset_mv = 0.684
noise_nv = 23.31
supply_ua = 11.6
slack_mv = 87.51
gm1_us = 95.32
folding_share = 0.9262
gm2_us = 49.44
tail_slack_mv = 137.3
systematic_offset_mv = -0.0006972
r_up_mohm = 79.75
r_down_mohm = 181
folding_pole_mhz = 35.19
mirror_pole_mhz = 11.16
pm_deg_0p5p = 71.18
unity_mhz_0p5p = 4.912
pm_deg_3p = 77.51
unity_mhz_3p = 2.141

[[prediction]]
corner = "fs_cold"
dc_gain_db = 99.33
a1_db = 73.31
a2_db = 26.02
gbw_mhz = 1.533
gm1_cc_mhz = 1.722
offset_mv = 0.726
noise_nv = 24.06
supply_ua = 12.08
slack_mv = 83.12
gm1_us = 92.85
folding_share = 0.9348
gm2_us = 51.53
tail_slack_mv = 85.78
systematic_offset_mv = -0.001717
r_up_mohm = 83.84
r_down_mohm = 146.4
folding_pole_mhz = 31.53
mirror_pole_mhz = 13.48
pm_deg_0p5p = 60.66
unity_mhz_0p5p = 5.813
pm_deg_3p = 78.68
unity_mhz_3p = 2.293

[[passive]]
name = "CC"
model = "sky130_fd_pr__cap_mim_m3_1"
nodes = ["CZ", "OUT"]
w = 30.0
l = 30.0
mult = 5
value = 8.58e-12

[[passive]]
name = "RZ"
model = "sky130_fd_pr__res_high_po_0p69"
nodes = ["B", "CZ", "VSS"]
w = 0.69
l = 70.5
mult = 1
value = 33600
