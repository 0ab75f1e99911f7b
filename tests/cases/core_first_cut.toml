# The first cut of the core's search: the [start] of specs/core.toml until 2026-12-21, from which
# the search of 2026-12-20 found the drawn sizes that specs/core.toml now holds (doc/core_sizing.md,
# "Drawn sizes and the search"). tests/helpers.py puts it in place of the drawn sizes, so that the
# tests of the first cut and the search run from it.

# First cut: branch currents, and gm/ID and L of each group at the sizing corner

[start]
i_pair = 3e-6               # A per input device
i_cascode = 1.25e-6         # A per cascode branch before the fold's draw
i_stage2 = 3.75e-6          # A, three times the cascode branch
i_bias_p = 0.4e-6           # A, the PB diode's branch
i_vbn = 0.4e-6              # A, the NMOS cascode bias
i_vbp = 0.4e-6              # A, the PMOS cascode bias
cc = 8e-12                  # F
rz_gm = 1.5                 # Rz in units of 1/gm2 at the sizing corner

[start.pair]
finger_w = 5.0
l = 1.0
fingers = 48                # as drawn in layout/input_pair.tcl

[start.tail]
finger_w = 5.0
l = 8.0
gm_id = 22

[start.top]
finger_w = 5.0
l = 8.0
gm_id = 10

[start.pcas]
finger_w = 5.0
l = 3.0
gm_id = 16

[start.ncas]
finger_w = 5.0
l = 2.0
gm_id = 24

[start.mirror]
finger_w = 5.0
l = 4.0
gm_id = 16

[start.vbn]
finger_w = 1.0
l = 8.0
gm_id = 4

[start.vbp]
finger_w = 1.0
l = 8.0
gm_id = 6

