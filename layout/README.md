# Core layout

The drawn core (the subcircuit `core`) is built by one Magic script, `layout/core.tcl`, from the
kit's device generators. `make layout` writes `build/gds/core.gds` and stops if Magic's full
rules find an error or two nets' straps touch. `make layout-png` draws `doc/core_layout.png`.

![Core layout](../doc/core_layout.png)

The picture shows n-well, diffusion, poly, li1, met1 to met4 and the MIM layer (capm).

## Floor plan

The zero-crossing comparator fills the left column. From the bottom up it holds the bias
mirror with the three tails, the input pair, the first-stage loads, the second-stage loads
beside the Widlar degeneration, the row with the second-stage pair, the latch pair, the hold
steering, the level stage, the buffer and the precharge switch, then its PMOS row and the
ZREF capacitor. The right column holds the arming comparator (bias and second stage, input
pair, loads, PMOS), the arming and hit latches and the VTH filter. Between the columns lie
two riser fields, and the bridge channel under both joins the nets that the columns share.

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
| arming input pair | ABBA with the neutralization devices in the middle, a dummy at each end |
| first-stage loads (zero-crossing) | four segments a side in ABBA order, a dummy at each end |
| arming loads, second-stage loads | two segments a side, ABBA, dummies at the ends |
| latch pair | side by side in one row |

Dummies have gate, source and drain on VSS, and dummy resistors both heads on VSS, so LVS
drops them. Resistors are split into series segments of equal length, which LVS merges.
Every size is one entry in the size table at the head of its block (`zc_sizes`,
`arm_sizes`, `latch_sizes` and the segment lengths).

## Checks

LVS compares the flattened layout with `cells/core.spice`, which includes the files of its
three blocks, so the core alone is a complete schematic. The planted fault
`tests/faults/core_missing_via.patch` leaves out one via2 on the first-stage load of the
zero-crossing comparator, and lvs fails with it.
