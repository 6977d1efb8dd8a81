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
| zero-crossing comparator | bias mirror and tails, input pair, loads of both stages beside the Widlar degeneration, second-stage pair with the latch pair, hold steering, level stage and buffer, then the PMOS row with the sense switches |
| arming comparator and latches | bias and second stage, input pair, loads, PMOS, then the arming and hit latches and the VTH capacitor |

The bridge channel under all three columns joins the nets that pass between them (SHOUT,
VBL, ZREF, ARM, ZCO, IB_ZC, the sense nodes and the supplies).

## Routing

Every device comes from the generator with its own met1 on the gate, source and drain
contacts. Each row sits in its own guard ring, a ptap ring round NMOS rows and an ntap ring
round each n-well (VDDA for the comparators, VDDD for the latches). Gates leave a row upwards
and sources and drains downwards, on short vertical met2 stubs, to horizontal met3 tracks in
the channel above or below. A net whose tracks lie in more than one channel gets a vertical
met4 riser in its column's field. Names inside a block are scoped by the block (for example
`zc_p1`), so the blocks' nets never meet by name.

SHOUT, VBL, VTH and ZREF have a VSS track on each side in every channel, and VSS risers on
each side in the fields. The latch nets and CLR stay in the right column and its field.

The script keeps every strap it draws and checks that no two nets come closer than the
layer's spacing, which catches a routing slip before LVS does.

## Matching

| Devices | Arrangement |
|---|---|
| zero-crossing input pair | four units of four fingers (W 10 um), ABBA, a dummy at each end |
| zero-crossing second-stage pair | one unit a side per finger, ABBA, a dummy at each end; the b2 units are 5.6 percent wider, as in the schematic |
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
| Extracted wiring capacitance, all nets | 2.67 pF |
| Wiring capacitance of SHOUT, VTH and ZREF | 75, 129 and 253 fF |
| Wiring capacitance of p1 and n1 (zero-crossing first stage) | 82 and 78 fF |
| Zero-crossing offset sigma (core_offset, 30 samples at tt, ZREF held on VBL) | 0.88 mV |

The capacitances of VTH and ZREF include the fringe of their MIM plates.
