# Core layout

The drawn core (the subcircuit `core`) is built by one Magic script, `layout/core.tcl`, from the
kit's device generators. `make layout` writes `build/gds/core.gds` and stops if Magic's full
rules find an error or two nets' straps touch. `make layout-png` draws `doc/core_layout.png`.

![Core layout](../doc/core_layout.png)

The picture shows n-well, diffusion, poly, li1, met1 to met4 and the MIM layer (capm).

## Floor plan

The core is about 194 by 190 um and has three columns of rows, each with a riser field on its
right-hand side (the arming column has its field on the left).

| Column | Rows, from the bottom up |
|---|---|
| reference loop | slow and fast tail bias, slow integrator pair and mirror, fast integrator with its mirror, the T switch and the precharge switch, the PMOS of the slow tail reference, the slow loads, the fast loads with the inverters, the ZREF capacitor (38.7 um) |
| zero-crossing comparator | bias mirror and tails, input pair, loads of both stages with the loop's sense switches between them and the Widlar degeneration, second-stage pair with the latch pair and hold steering, the level stage's NMOS row, then its PMOS row (mirrors and buffer) beside the enable inverters |
| arming comparator and latches | bias and second stage, input pair, loads, PMOS, then the arming and hit latches and the VTH capacitor |

The bridge channel under all three columns joins the nets that pass between them (SHOUT,
VBL, ZREF, ARM, IB_ZC, the sense nodes and the supplies).

## Routing

Every device comes from the generator with its own met1 on the gate, source and drain
contacts. Each row sits in its own guard ring, a ptap ring round NMOS rows and an ntap ring
round each n-well (VDDA for the comparators, VDDD for the latches). Gates and drains leave a
row on short vertical met2 stubs to horizontal met3 tracks in the channel above or below. A net
whose tracks lie in more than one channel gets a vertical met4 riser in its column's field.
Names inside a block are scoped by the block (for example `zc_p1`), so the blocks' nets never
meet by name. Two nets that do not overlap along a channel may share one track height.

SHOUT, VBL, VTH and ZREF have a VSS track on each side in every channel, and VSS risers on
each side in the fields. The latch nets and CLR stay in the right column and its field.

The zero-crossing comparator's fast nets are kept out of the field, because a track to the
field and a riser the height of the column gave each of them 40 to 80 fF. We give each of p1,
n1, a2, b2, pa, pb, nmir, cmp and zcb its own met4 riser over its devices, so its tracks end
there, and put a VSS riser between the two sides of p1/n1 and of a2/b2. Nets that swing
against each other (p1 and n1, a2 and b2, cmp against pa, nmir and zcb) are not placed on
neighbouring tracks, and a VSS or supply track runs between them.

| Net | Where it runs |
|---|---|
| p1, n1 | drain channel just above the input pair, then up past the loads to the second-stage gates, whose row has its gates down. The sense switches sit beside the load ends. |
| a2, b2 | second-stage loads turned so that these ends lie above the band, the latch gates below the row and the drains and level-stage gates above it |
| pa, pb, nmir, cmp, zcb | the level stage's NMOS row is drawn upside down under its PMOS row, each device under its partner, and both rows' drains meet in one channel |
| ZCO | its track in that channel runs straight across both riser fields to the hit latch |
| hit_n, hit_q, hit_b | risers over the hit latch, tracks packed next to the rows |

In the level stage's drain channel a stub rises from an NMOS drain and another drops from a
PMOS drain at nearly the same x. Nets that only the NMOS reach lie below the shared nets, and
nets that only the PMOS reach lie above them, so two such stubs never overlap. On multi-finger
devices the fast node takes the inner diffusions (input pair, second-stage pair, level-stage
mirrors), which keeps its drain area and metal small.

The script keeps every strap it draws and checks that no two nets come closer than the
layer's spacing, which catches a routing slip before LVS does.

## Matching

| Devices | Arrangement |
|---|---|
| zero-crossing input pair | four units of four fingers (W 10 um), ABBA, a dummy at each end |
| zero-crossing second-stage pair | two units a side of two fingers round a shared drain, ABBA, a dummy at each end; the b2 units are 5.6 percent wider, as in the schematic |
| arming input pair | ABBA with the neutralization devices in the middle, a dummy at each end |
| loads of both comparators | two segments a side, ABBA, a dummy at each end |
| integrator pairs and mirrors of the loop | side by side, each output beside its diode |
| zero-crossing latch pair | side by side in one row |

Dummies have gate, source and drain on VSS, and dummy resistors both heads on VSS, so LVS
drops them. Resistors are split into series segments of equal length, which LVS merges.
Every size is one entry in the size table at the head of its block (`zc_sizes`,
`arm_sizes`, `loop_sizes`, `latch_sizes`, the segment lengths and the capacitor size).

## Checks

LVS compares the flattened layout with `cells/core.spice`, which includes the files of its
three blocks, so the core alone is a complete schematic. The planted fault
`tests/faults/core_missing_via.patch` leaves out one via2 on the first-stage load of the
zero-crossing comparator, and lvs fails with it.

## Results

From `signoff run signoff/core.toml -j 2` on the layout of this script, with the extracted
netlist (`signoff extract signoff/core.toml core`).

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS | match |
| Area | 36,872 um2 (194 by 190 um) |
| Extracted wiring capacitance, all nets | 2.41 pF |
| Wiring capacitance of SHOUT, VTH and ZREF | 71, 128 and 249 fF |
| Zero-crossing offset sigma (core_offset, 30 samples at tt, ZREF held on VBL) | 0.93 mV |

The capacitances of VTH and ZREF include the fringe of their MIM plates.

Wiring capacitance of the zero-crossing comparator's fast nets, in fF:

| p1 | n1 | a2 | b2 | pa | pb | nmir | cmp | zcb | ZCO |
|---|---|---|---|---|---|---|---|---|---|
| 31 | 32 | 20 | 20 | 17 | 15 | 12 | 14 | 10 | 16 |

The largest couplings between them are cmp to zcb (1.9 fF), a2 to b2 (1.5 fF) and p1 to n1
(1.1 fF).

Delay from the crossing to HIT for a falling ramp through the reference, in ns:

| Netlist | tt, 1.0 mV/ns | tt, 2.6 mV/ns | ss_cold, 1.0 mV/ns | ss_cold, 2.6 mV/ns |
|---|---|---|---|---|
| schematic | 4.11 | 3.73 | 4.49 | 4.30 |
| extracted | 6.02 | 5.55 | 6.56 | 6.06 |

What is left between the two rows is the wiring capacitance of the fast nets listed above,
including the devices' own contacts and met1. With those capacitors taken out of the extracted
netlist the delay at tt is 3.9 ns. The channel's walk with this core is in the project's README.
