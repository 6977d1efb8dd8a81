# Core layout

The drawn core (the subcircuit `core`) is built by one Magic script, `layout/core.tcl`, from the
kit's device generators. `make layout` writes `build/gds/core.gds` and stops if Magic's full
rules find an error or two nets' straps touch. `make plots` draws `doc/core_layout.png`.

![Core layout](../doc/core_layout.png)

The picture shows n-well, diffusion, poly, li1, met1 to met4 and the MIM layer (capm).

## Floor plan

The core is about 195 by 265 um and has three columns of rows, each with a riser field on its
right-hand side (the arming column has its field on the left).

| Column | Rows, from the bottom up |
|---|---|
| reference loop | slow and fast tail bias, slow integrator pair and mirror, the start-up of the slow integrator in six rows (below), fast integrator with its mirror, the output switch with its VBL clamp, the precharge switch and the start-up timer's pull-down, the PMOS of the slow tail reference, the slow loads, the fast loads with the inverters, the ZREF capacitor (38.7 um, bottom plate on VBL) |
| zero-crossing comparator | bias mirror and tails, input pair, the fast inputs' two bias resistors, loads of both stages with the loop's four input switches between them, the Widlar degeneration with the fast inputs' shorting switch beside it, second-stage pair with the latch pair and hold steering, the level stage's NMOS row with the two bleeds beside the NMOS of the blanking gate, then its PMOS row (mirrors and buffer) beside the enable inverters and the PMOS of the blanking gate, and at the top the two sense filter devices with the sense nodes' shorting switch |
| arming comparator and latches | bias and both tails, the second stage's PMOS row and its NMOS row, input pair, loads, then the arming and hit latches and the VTH capacitor |

The bridge channel under all three columns joins the nets that pass between them (SHOUT,
VBL, ZREF, ARM, ZFAST, IB_ZC, fast_b, the sense nodes, the fast integrator's inputs and the
supplies).

## Start-up of the slow integrator

The start-up (the devices XMU* of `zc_comp`) sits in the loop column between the slow
integrator's gate channel and the fast integrator, at y = 38.6 to 109.1 um and x = 0 to
42.7 um. Its rows, from the bottom up, are listed below. Every net of its own (the buses
su_p, su_m and su_c, the followers' gates, su_t, su_en and su_enb) stays in the start-up's
channels and rises on met4 over its devices, so none of them enters the riser field.

| Row | Devices |
|---|---|
| switches and timer | MUTI and MUTC, then the switches MUSWM and MUSWC, then MUSWD and MUSWU |
| timer inverters | MUT1P and MUT2P, MUT1N and MUT2N |
| load bus, NMOS | MUPC, MUPS2, MUPS1, MUPB and the follower MUPA |
| bus loads | MUPD (two fingers of 12.25 um), MUMI and MUCI, beside the capacitors MUMC and MUCC |
| mirror bus | the units MUMD1 to MUMD5 and the followers MUMA and MUCA |
| cascode bus | the units MUCD1 to MUCD5, MUCB (three fingers of 5 um) and MUMB (twelve fingers of 4.5 um) |

The mirror and cascode units are separate W 4 L 6 and W 2 L 2 devices side by side, drawn
like MSMD/MSMO and MSMC/MSMK, because one wide device would not copy the mirror's
narrow-width threshold. The switches sit directly over the top of the slow integrator's gate
channel, where slow_mirror and slow_cascode run and slow_down and slow_up have a
track each. The switches' sources drop to the bus tracks at the top of that channel, with a
VSS track between them and the slow nodes, and their gates go up into the timer's channel.
Each slow node gains a single met2 drain stub of 5.4 um (slow_up) to 7.8 um (slow_mirror),
which crosses the VSS and bus tracks. su_en, su_enb and su_t never share a channel with a
slow node.

pre_b gets no new track. The timer's pull-down MUTR sits at the right end of the fast
integrator's row with its gate on the pre_b track already in that row's channel, and its
drain su_t drops to the timer on its own riser at x = 8 um. In the field the pre_b riser
stands among the fast integrator's risers. Magic couples met4 risers up to 8 um apart (the
kit's side halo) and credits a shield riser between them very little, so distance is what
keeps pre_b off the slow nodes, and the nearest slow riser is 9.6 um away.

The start-up takes 76 um of the column's height, so every field riser that crosses it is that
much longer, which adds to the wiring of the slow nodes, of the fast integrator's inputs and of
ZREF (see the results). The loop's field holds, from the left: VBL, ZREF, VBL, VSS, the
sense nodes, VDDA, IB_ZC, VSS, ZFAST, ZPRE, pre_b and the fast integrator's nets, VSS,
n1_fast, p1_fast, VSS, slow_bias, slow_ref, slow_cascode, slow_down, slow_up, VSS, slow_tail
and slow_mirror. The two short slow risers come last because they end below the blanking
gate's risers at the left edge of the comparator's column; slow_up's riser is tall enough to
pick up blank_b there, so it stands further left.

## Routing

Every device comes from the generator with its own met1 on the gate, source and drain
contacts. Each row sits in its own guard ring, a ptap ring round NMOS rows and an ntap ring
round each n-well (VDDA for the comparators, VDDD for the latches). Gates and drains leave a
row on short vertical met2 stubs to horizontal met3 tracks in the channel above or below. A net
whose tracks lie in more than one channel gets a vertical met4 riser in its column's field.
Names inside a block are scoped by the block (for example `zc_p1`), so the blocks' nets never
meet by name. Two nets that do not overlap along a channel may share one track height.

SHOUT and VTH have a VSS track on each side in every channel, and VSS risers on each side in
the fields. ZREF has VBL on each side instead, in every channel including the capacitor's and
in both fields, because capacitance from ZREF to VSS turns a supply step into a shift of the
crossing while capacitance to VBL does not. The capacitor's bottom plate is on VBL for the same
reason. VBL's own track beside ZREF is drawn the whole width of its channel, like a shield. The
latch nets and CLR stay in the right column and its field.

The zero-crossing comparator's fast nets are kept out of the field, because a track to the
field and a riser the height of the column gave each of them 40 to 80 fF. We give each of p1,
n1, a2, b2, pa, pb, nmir, cmp and zcb its own met4 riser over its devices, so its tracks end
there, and put a VSS riser between the two sides of p1/n1 and of a2/b2. Nets that swing
against each other (p1 and n1, a2 and b2, cmp against pa, nmir and zcb) are not placed on
neighbouring tracks, and a VSS or supply track runs between them.

| Net | Where it runs |
|---|---|
| p1, n1 | drain channel just above the input pair, then up past the loads to the second-stage gates, whose row has its gates down. The loop's input switches sit beside the load ends. |
| a2, b2 | second-stage loads turned so that these ends lie above the band, the latch gates below the row and the drains and level-stage gates above it |
| pa, pb, nmir, cmp, zcb | the level stage's NMOS row is drawn upside down under its PMOS row, each device under its partner, and both rows' drains meet in one channel |
| ZCO | its track in that channel runs straight across both riser fields to the hit latch |
| hit_n, hit_q, hit_b | risers over the hit latch, tracks packed next to the rows |

The blanking gate (the NOR of ARM and ZHOLD) and the inverter that drives the filter's series
switches from enb sit at the left end of the level stage's two rows, their NMOS under the enable
inverters. Their nets blank_b, en_filt and ZHOLD rise on met4 at the column's left edge and stay
out of the field.

The first stage feeds the loop through four small PMOS switches in the load band between the
two loads: MSWP and MSWN to the sense filter (gate en_filt, open while armed), and MFWP and MFWN to
the fast integrator (gate fast_b). Each side's two switches face each other across their p1 or
n1 column, and the n1 pair comes first because the p1 riser is nearer the row. Their drains and
stubs are all that the loop adds to p1 and n1. The second load now sits 3.2 um further right
than before the loop's switches came into the band, and the degeneration 1.6 um, which
lengthens the a2 and b2 tracks by 3.2 um. The shorting switch of the fast inputs, MFWS, sits
right of the degeneration, where the p1_fast and n1_fast tracks pass on their way to the field.
Its gate ZFAST comes from the loop column through the bridge, like fast_b.

The fast inputs' bias resistors MFRN and MFRP (W 0.42, L 20, gates on VSS) have a row of
their own between the input pair's drain channel and the load band, with every terminal going
up into the load band's channel, where p1, n1, p1_fast and n1_fast all have tracks. The n1
and p1 ends sit just past those nets' last stubs (at x = 90.9 and 92.6 um), so the two tracks
grow by 5.1 and 3.6 um. The row moves the rest of the column up by 3.4 um, inside the outline
that the loop column sets.

The filter devices MSRP and MSRN (W 0.42, L 20) do not fit in the load band. They sit side by
side in the same orientation at the top of the column, with the sense nodes' shorting switch
MSWS at their left end under the blank_b riser. Their channel holds p1_filter, n1_filter, VSS,
p1_sense, n1_sense and VDDA, so a VSS track lies between the two ends of each filter. The
filter and sense risers in the comparator's field share about 90 um of height, and coupling
between them would bypass the 1 Mohm, so a VSS riser separates them. Another keeps the
ARM riser off the filter ends. In the loop's field the sense risers stand between VSS and
VDDA, away from p1_fast and n1_fast.

| Net | Where it runs |
|---|---|
| p1_filter, n1_filter | load channel under the switches, then field risers up to the filter's channel |
| p1_sense, n1_sense | filter's channel, field risers down to the bridge, then the slow integrator's gate channel in the loop |
| p1_fast, n1_fast | load channel past MFWS to the field, the bridge, then the fast integrator's gate channel in the loop |
| fast_b, ZFAST | from the loop through the bridge to the channel above the load band |

The bleeds MKA and MKB sit side by side left of M4A and M4B, in the same orientation. Being long
devices, they take gate, source and drain up into the level stage's drain channel, where IB_ZC
has a track under VSS. They must stay clear of the PMOS stubs dropping into that channel, so the
pa and pb tracks run about 4 um further left than before.

In the level stage's drain channel a stub rises from an NMOS drain and another drops from a
PMOS drain at nearly the same x. Nets that only the NMOS reach lie below the shared nets, and
nets that only the PMOS reach lie above them, so two such stubs never overlap. On multi-finger
devices the fast node takes the inner diffusions (both input pairs, the second-stage pair,
the level-stage mirrors and the arming comparator's M4), which keeps its drain area and metal
small.

The arming comparator is built the same way. Its second stage sits between the bias row and
the input pair, with the PMOS row (gates down) under the NMOS row, and each NMOS drain is placed
on the same column as the drain of its PMOS partner (M2P over M3P, M5B over M4P, and so on), so
the drains of both rows meet in one channel and most drain tracks are one or two microns long.
The PMOS row is the lower one here, so VDDA lies below the shared drains and VSS, nmir and
tail2 above them. Nets that swing against each other either share one track height at
separate x (pp and pn, cmp and armb) or have a VSS or VDDA track between them. M2N
and M2P sit under the neutralization devices of their own gate nets, which puts their gates
right under the p1 and n1 tracks of the pair's channel. Only ARMT still goes to the field,
because the arming latch is at the top of the column. Before this rework the second stage was
spread over the bias row and the PMOS row with every net on a field riser, which gave cmp,
armb, pp, pn and nmir 32 to 51 fF each and 19 fF from cmp to armb, and the extracted core
needed 6 to 8 mV of overdrive to arm where the schematic needs 3 mV.

| Net | Where it runs |
|---|---|
| p1, n1 | pair channel under the input pair, then risers over the middle of the pair, with a VSS riser between them, to the loads above the pair |
| pp, pn | one short track each in the drain channel, and a riser beside M3 down to the PMOS gates |
| cmp, armb | drain channel, with risers beside the inverters down to the PMOS gates and up to the NMOS gates in the pair channel |
| nmir | drain channel only, since the M5 gates are brought down to it as well |
| ARMT | drain channel, next to a VDDA track and away from the other drains, to the field |
| tail1, tail2 | risers at the left edge of the column from the bias row |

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
| level-stage bleeds | side by side in the same orientation, left of the M4 pair |
| sense filter devices | side by side in the same orientation, at the top of the zero-crossing column |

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

From `signoff run signoff/core.toml` on the layout of this script, with the extracted
netlist (`signoff extract signoff/core.toml core`).

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS | match |
| Area | 51,755 um2 (195 by 265 um) |
| Extracted wiring capacitance, all nets | 3.27 pF |
| Wiring capacitance of SHOUT, VTH and ZREF | 74, 126 and 271 fF |
| Wiring capacitance from ZREF to VSS | 19 fF |
| Zero-crossing offset sigma (core_offset, 30 samples at tt, ZREF held on VBL) | 1.30 mV |
| The same with 100 samples at tt (`signoff sim`) | 1.15 mV |

The offset at ss_cold and ff_hot has not been run on this layout. Adding devices to the
netlist changes which mismatch draw each device gets, so a 30-sample sigma moves between
layouts even where the comparator's wiring is the same.

The capacitances of VTH and ZREF include the fringe of their MIM plates. ZREF's goes mostly to
VBL (230 fF). With VSS beside ZREF and under the capacitor, as in the previous layout, 222 fF of
it went to VSS.

Wiring capacitance of the zero-crossing comparator's fast nets, in fF:

| p1 | n1 | a2 | b2 | pa | pb | nmir | cmp | zcb | ZCO |
|---|---|---|---|---|---|---|---|---|---|
| 36 | 36 | 21 | 21 | 19 | 18 | 13 | 15 | 11 | 20 |

The largest couplings between them are cmp to zcb (2.1 fF), pa to pb (1.7 fF), a2 to b2
(1.5 fF) and p1 to n1 (1.2 fF).

Wiring capacitance of the blanking gate's nets, in fF:

| en_filt | blank_b | ZHOLD |
|---|---|---|
| 19 | 12 | 8 |

Wiring capacitance of the loop's inputs, in fF:

| Net | Total | To VSS | To VBL |
|---|---|---|---|
| p1 | 36 | 18 | 0 |
| n1 | 36 | 17 | 0 |
| p1_filter | 36 | 18 | 0 |
| n1_filter | 34 | 14 | 0 |
| p1_sense | 73 | 26 | 3.9 |
| n1_sense | 79 | 36 | 0.5 |
| p1_fast | 87 | 32 | 0.4 |
| n1_fast | 87 | 32 | 0.4 |

The largest couplings among them are p1_sense to n1_sense (30 fF), p1_fast to n1_fast (32 fF)
and p1_filter to n1_filter (13 fF), from the tracks and risers that each pair shares. Across
each filter (p1_filter to p1_sense and the like) the coupling is under 0.2 fF, and between the
fast inputs and the sense nodes under 0.2 fF. About 20 fF of each fast input's wiring is its
riser's length through the start-up's rows, and VSS risers on both sides keep the two equal.

Wiring capacitance of the slow integrator's nodes, in fF. Most of it is the field risers, which
cross the start-up's 76 um of rows; slow_mirror's riser ends below them.

| slow_up | slow_down | slow_mirror | slow_cascode | slow_bias | slow_ref |
|---|---|---|---|---|---|
| 88 | 86 | 31 | 56 | 75 | 94 |

Coupling from the timer's nets into the slow nodes, in fF. A dash means that Magic found no
coupling.

| Net | slow_up | slow_down | slow_mirror | slow_cascode | slow_bias | ZREF |
|---|---|---|---|---|---|---|
| pre_b | 0.11 | 0.10 | - | 0.05 | 0.07 | 0.32 |
| su_en | - | - | 0.06 | 0.06 | - | - |
| su_enb | 0.06 | 0.06 | - | - | 0.004 | 0.009 |
| su_t | - | - | - | - | 0.10 | - |

The delay and overdrive tables below were measured before the blanking gate, the level-stage
bleeds, the loop's input filter and the start-up were added, and have not been repeated since.

Delay from the crossing to HIT for a falling ramp through the reference, in ns:

| Netlist | tt, 1.0 mV/ns | tt, 2.6 mV/ns | ss_cold, 1.0 mV/ns | ss_cold, 2.6 mV/ns |
|---|---|---|---|---|
| schematic | 4.11 | 3.73 | 4.49 | 4.30 |
| extracted | 6.02 | 5.55 | 6.56 | 6.06 |

What is left between the two rows is the wiring capacitance of the fast nets listed above,
including the devices' own contacts and met1. With those capacitors taken out of the extracted
netlist the delay at tt is 3.9 ns. The channel's walk with this core is in the project's README.

Wiring capacitance of the arming comparator's nets, in fF:

| p1 | n1 | pp | pn | cmp | nmir | armb | ARMT | tail1 | tail2 |
|---|---|---|---|---|---|---|---|---|---|
| 22 | 21 | 8 | 8 | 9 | 8 | 8 | 37 | 35 | 16 |

The largest couplings between them are tail1 to tail2 (4.6 fF), p1 and n1 to tail1 (3.9 fF
each), p1 to n1 (2.1 fF) and cmp to armb (1.1 fF). The 30-sample offset sigma moved from 0.93
to 1.16 mV with this layout although the zero-crossing comparator is unchanged. We take it as
the spread of a 30-sample estimate, because 100 samples gave 0.98 mV at the time.

Smallest overdrive under the peak that arms the core, in mV, for a 60 k-electron-like SHOUT
pulse of 85 mV peak with VTH fed through 40 kohm. Steps of 0.25 mV were run between 3 and
4 mV on the extracted netlist, and steps of 1 mV on the schematic.

| Netlist | tt | ff_hot | ss_cold |
|---|---|---|---|
| schematic | 3 | 3 | 3 |
| extracted | 3.25 | 3.5 | 3.25 |
