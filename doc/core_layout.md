# The core's parts in Magic

The core is drawn from its parts, each a cell with its own schematic, so that the layout's hierarchy
follows `netlist/core.spice`. `input_pair` and `input_chopper` were drawn first (see the README).
This page covers the op-amp's other devices, the compensation, the output chopper with the phase
inverters, the RRL, and the core that `layout/core.tcl` assembles from them.

| Cell | Schematic | Generator | Sizes from |
|---|---|---|---|
| `opamp_p` | `opamp_p` in `netlist/core_opamp.spice` | `layout/opamp_p.tcl` | `sizing/core_cells.toml` |
| `opamp_n` | `opamp_n` in `netlist/core_opamp.spice` | `layout/opamp_n.tcl` | `sizing/core_cells.toml` |
| `compensation` | `compensation` in `netlist/core_opamp.spice` | `layout/compensation.tcl` | `sizing/core_cells.toml` |
| `output_chopper` | `netlist/output_chopper.spice` | `layout/output_chopper.tcl` | `sizing/provisional.toml` |
| `rrl` | `netlist/rrl.spice` | `layout/rrl.tcl` | `sizing/rrl.toml` and the fixed sizes of `netlist/rrl.spice` |

`padim netlist` writes the three op-amp subcircuits together with `core_opamp`, which instantiates
them and the input pair. The pfets of the op-amp go to `opamp_p` and the nfets other than the input
pair to `opamp_n`. A generator stops with an error when a group's device, its device names or a
finger count differs from what it can draw.

## Rows and channels

`opamp_p`, `opamp_n` and `rrl` are drawn by `layout/rows.tcl`. A cell is a stack of rows, and each
row holds islands of fingers on one diffusion. Every gate is contacted above its diffusion and
every source and drain strip below it. Each climbs on metal1 to a metal2 track of its net, in the
gate channel above the row or in the strip channel below it. A net that uses more than one channel,
and every port, has a metal3 trunk at the right edge of the cell, and each of its tracks ends on
that trunk with a via2. A trunk runs only over its own tracks, and a port's trunk on to the edge
where the core joins the cell: the top for `opamp_p` and `opamp_n`, the bottom for `rrl`. Ports
are labelled at that end of their trunks.

A p+ tap stripe runs under every nfet row and an n+ tap stripe under every pfet row. Each stripe is
joined to the row's rail at the left end and wherever a source strip on that rail crosses it, and
contacted to li1 at least every 8 um, so that no diffusion lies more than 15 um from a contacted
tap. One n-well covers each run of pfet rows.

Fingers that share a strip are drawn on one island. A strip between two fingers in series (the
RRL's load stacks) has no contact. A dummy finger is tied to the strip beside it, gate and both
strips on one net, so that LVS drops it as a shorted device.

## Op-amp devices

| Cell | Rows from the bottom |
|---|---|
| `opamp_p` | three rows of the top sources M3A and M3B (FA and FB), ABBA, BAAB and ABBA in units of two fingers on a shared drain, with a dummy on VDD at each end; the second-stage load M8 with the bias diodes MB3 and MB4; the cascodes M4A and M4B and the VBP diode MB7 |
| `opamp_n` | four rows of the tail MT, 10 fingers each; the bias row (MB1, MB2, MB6 and the VBN diode MB5); two rows of the mirror mains M6A and M6B crossed, with the cascodes M5A and M5B beside the first and the second stage M7 beside the second |

Each mirror main is one finger of 5 um in the sizing. It is drawn as two fingers of 2.5 um, one in
each of the two mirror rows, so that M6A and M6B can be crossed (XA and XB in the order d A B d in
one row and d B A d in the other). LVS merges the two fingers of each device into the schematic's
W = 5 um. The two devices share their source, so the drains XA and XB stand at the row ends, and
each dummy is tied to the drain beside it. XA and XB are labelled for the own checks.

## Compensation

Cc is six MiM units of 28.08 um by 28.08 um in three columns and two rows, with the bottom plates
(OUT) as one metal3 sheet and the top plates (CZ) joined on metal4. Rz is one straight
`res_high_po_0p69` body of 40.71 um along the left edge, with a p+ tap stripe on VSS beside it.
The MiM and resistor procs are in `layout/passives.tcl`, which the RRL shares. A resistor body is
drawn 0.16 um shorter than its length, because Magic reports res_high_po that much longer.

Magic's extraction adds about 413 fF of metal4 to metal3 capacitance between CZ and OUT inside the
capm, where the top plate in fact shields it. The extracted Cc is therefore about 4 % high, and so
is every other MiM capacitor of the kit that Magic extracts.

## Output chopper and phase inverters

The four switches of CH2 form one row, two fingers each on a shared drain strip. The right half
mirrors the left with A and B and MG and SG exchanged: the inner switches take PM1 and the outer
ones PM2 in both halves, and both clock lines run the full width under the row. A and B cross at
the centre, B stepping down on metal2 and A passing over it on metal3. The PH1 inverter is on the
left and the PH2 inverter is its mirror image on the right.

## RRL

| Row from the bottom | Devices |
|---|---|
| 1, 2 | integrator pair XI1 and XI2 in units of two fingers on a shared drain, ABABA and BABAB, with dummies on T |
| 3 | integrator tail XIT with XITC, load bias XLS, CMFB tails XCT1 and XCT2, XND and the reference XREF |
| 4 | correction tail XXT2 and XXT1 in series, correction pair XX1 and XX2 on a shared source |
| 5 | CMFB pairs and the common-mode hold |
| 6 | demodulator, reset and enable nfets |
| 7 | integrator loads, the stacks to ON and OP back to back on VDD, and the CMFB pfets |
| 8 | reference loads (PL and VREF stacks back to back) and the hold pfets |
| 9 | hold pfets, demodulator, reset and enable pfets |

The five MiM capacitors stand in a column right of the trunks: XCO1, XCI1, XCS, XCI2 and XCO2 from
the bottom, each with its top plate as the schematic's first node. Each plate reaches its trunk on a
metal4 strap within its capacitor's own height, so no two straps cross. A bottom plate reaches its
strap through a metal3 tab and a via3. Clock lines run only in the switch rows' channels and on
their trunks, not over the integrator pair.

## Own checks

`make checks` runs `checks/matching.py` on the two new matched pairs. They share their gate and
differ by drain, so the check names a finger by the net of a strip beside it (`--by drain`) and
counts only fingers on the shared gate (`--gate`), which leaves out the cascodes on the same drain
nets. A finger whose gate and both strips are on one net is a dummy.

| Command | Result |
|---|---|
| `matching.py dummies opamp_p.gds --pair FA FB --by drain --gate PB` | 3 rows, each ending in a dummy on VDD |
| `matching.py centroid opamp_p.gds --pair FA FB --by drain --gate PB` | centroids of FA and FB within 0.0000 um in x and y |
| `matching.py dummies opamp_n.gds --pair XA XB --by drain --gate MG` | 2 rows, each ending in dummies tied to XA and XB |
| `matching.py centroid opamp_n.gds --pair XA XB --by drain --gate MG` | centroids of XA and XB within 0.0000 um in x and y |

The planted faults `top_sources_aabb` (AABB rows in `opamp_p`) and `mirror_uncrossed` (both mirror
rows d A B d) must make the centroid check fail.

## Sign-off of the parts

`signoff run signoff/chopper_ia.toml --only drc,lvs,pex` passes for every drawn cell: zero errors in
KLayout's and Magic's DRC, netgen LVS with pins and device sizes, and extraction with wire
resistance.

| Cell | Size | Area (signoff) |
|---|---|---|
| `opamp_p` | 99.0 um x 57.7 um | 5705.6 um2 |
| `opamp_n` | 118.4 um x 82.3 um | 9738 um2 |
| `compensation` | 88.5 um x 57.3 um | 5086.6 um2 |
| `output_chopper` | 7.6 um x 14.4 um | 108.71 um2 |
| `rrl` | 191.4 um x 174.4 um | 33380 um2 |

The RRL is the largest part. Its five capacitors take 6290 um2 of capm, and its short rows leave
room at their right.

## The core

`layout/core.tcl` places the parts from their saved cells in `build/mag` and routes them through
one horizontal channel. The bottom row hangs from the channel: `opamp_n`, the output chopper with
its pins carried out to metal3 columns on both sides, and `opamp_p` mirrored, so that the trunks of
both op-amp cells face the output chopper between them. The top row stands on the channel: the
compensation mirrored, with its pins just left of the trunks of `opamp_n`, the input stage, and
the RRL mirrored. The input stage is CH1 centred under the input pair, over the trunks of FA and
FB in `opamp_p`. CH1's outputs reach the pair's gates on mirror images of one wire, OUT1 to the
G2 bus on the left and OUT2 to the G1 bus on the right, and no clock line runs over the pair or
over the RRL's integrator.

Every pin reaches the channel on a metal3 stub, and every net has one metal4 track there. A stub
that comes down from the top row over another net's stub from the bottom row puts its track above
that net's, so the two never meet; the generator orders the tracks by these constraints and
otherwise keeps the op-amp's nets low, the clocks high, and IBIAS and VSS between FA, FB and OUT.
The ports are labelled at the left ends of their tracks.

| Port | Description |
|---|---|
| INP, INN | inputs, to CH1 |
| OUT | output of the second stage |
| IBIAS | 1 uA reference current |
| PH1, PH2 | non-overlapping phases of CH1 and the RRL's demodulator |
| PM1, PM2 | overlapping phases of CH2 |
| RRL_EN | high runs the RRL, low resets it |
| VDD, VSS | supply and ground |

The core is 372.2 um by 287.3 um, 106920 um2 by signoff. It passes the kit's DRC in KLayout and
Magic, netgen LVS with pins and device sizes against `netlist/core.spice`, and extraction with wire
resistance (`signoff run signoff/chopper_ia.toml --only drc,lvs,pex`, 2026-12-21).

### Extraction for simulation

The row cells first contacted their tap stripes along their whole length. Magic's resistance
extraction then gave 19066 resistors in the core, 16163 of them on VSS and VDD, and one `core_ac`
run of the old two-core bench took about 110 s. Contacting the stripes only where a rail crosses
them, and at least every 8 um for the latch-up rules, brought the core to 7128 resistors. The
core benches now use `.options klu gmin=1e-11`. At the default gmin, KLU once settled on a false
operating point of the two-core bench (INN at 0 V while OUT sat at 0.52 V across the 1 GH feedback
inductor), and the bench now voids a run whose OUT and INN differ by more than 1 mV. `core_ac`
measures the loop gain of one core by Tian's method (one voltage and one current injection at the
same operating point) instead of through a replica core. On the schematic it agrees with the
replica bench within 0.11 degree of phase margin and 0.04 dB of gain margin at every corner and
load, and its DC gain reads 0.5 to 0.8 dB lower at gmin 1e-10 (about 0.07 dB at 1e-11). One
extracted run takes 7.8 s against 101 s, and one `core_dc` run 2.0 s against 9.7 s.

`ia_loop` instantiates `core` directly, so it runs on the extracted cores too. Each of its
operating points needs gmin stepping there, about 2700 Newton iterations, and one run took 220 s
at tt with the three operating points that it then solved. It now uses the same solver options
and drops the operating point that nothing read, which leaves the two of its AC sweeps.

### Rows after extraction

The figures are from `signoff sim signoff/chopper_ia.toml core_ac --samples 0` and `core_dc` on the
extracted core of this layout (2026-12-21), with `cload` 3 pF. The schematic column is the same
bench with `--schematic`, run at gmin 1e-10, which moved it by at most 0.15 degree. padim's
prediction is of the op-amp alone (`doc/core_verify.md`), without CH2 and the RRL.

| Corner | Phase margin, padim | Phase margin, schematic | Phase margin, extracted | Gain margin, extracted |
|---|---|---|---|---|
| tt | 76.4 | 70.7 | 59.4 | 15.9 dB |
| ss_cold | 93.2 | 77.5 | 63.8 | 11.2 dB |
| ss_hot | 79.6 | 74.2 | 64.0 | 17.2 dB |
| ff_cold | 69.8 | 63.9 | 52.4 | 14.5 dB |
| ff_hot | 57.3 | 52.5 | 42.7 | 10.4 dB |
| sf_cold | 80.9 | 73.7 | 60.4 | 13.9 dB |
| fs_cold | 84.6 | 78.0 | 65.7 | 13.9 dB |

The DC gain is at least 100.2 dB (ff_hot) against 64 dB, and the offset of `core_dc` lies between
2.1 and 7.0 uV at every corner, against 3 mV. With 0.5 pF the phase margin is at least 53.9
degrees and the gain margin at least 10.8 dB. Over 40 mismatch samples at tt the worst phase
margin with 3 pF was 50.9 degrees.

Extraction takes about 10 degrees off the phase margin with 3 pF at every corner. At ff_hot,
removing the extracted wiring capacitance of one group of nets at a time gave back 5.3 degrees for
FA and FB, 2.3 for A and B, 1.4 for XA and XB, 1.4 for MG and 1.2 for GP and GN, and removing every
wiring capacitor gave back 8.3 degrees. The drain junctions, which the schematic leaves at zero
area, take another 1.3 degrees. FA carries 177 fF of wiring, most of it inside the input pair (to
TAIL, FB and GN) and `opamp_p` (to VDD). Cc comes out about 4 % high, because Magic adds the metal4
over the bottom plate inside each capm (413 fF). Three floorplans gave 39.9, 42.7 and 42.9 degrees
at ff_hot with 3 pF (the third, with thinner tracks in the input pair, is not kept, because it
gained 0.2 degree for a change to a finished cell), so the locked 52 degrees there stands in
`signoff/pending` as unmet. It needs
a sizing that holds the junction and wiring capacitance of the folding nodes and the first-stage
outputs, which padim's model leaves out.

### Planted fault

`tests/faults/input_w_cut.patch` cuts the W of M1A by 29 % (34 of 48 fingers) in
`layout/input_pair.tcl` and `netlist/input_pair.spice` alike: 7 drain strips of device 1 go to
TAIL, and the schematic moves the same 14 fingers to a device with drain and source on TAIL. On the
extracted core, `core_dc` then gives 10.6 to 16.4 mV of offset at the seven corners, and the
`[[fault]]` entry `input_w_cut` requires `spec:core_offset` to fail.
