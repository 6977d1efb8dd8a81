# HERON

HERON is a one-channel armed zero-crossing timing discriminator for the readout chip of an APD and
LSO PET detector, in SKY130 1.8 V devices. The detector charge is integrated by a charge-sensitive
preamplifier and shaped into a third-order bipolar pulse whose baseline sits at mid-supply. A
leading-edge comparator with a 5-bit threshold arms a zero-crossing comparator, which gives one
timing edge (HIT) where the pulse falls back through its baseline. The zero-crossing comparator's
reference, ZREF, is held on the pulse's own baseline by a slow offset-cancelling loop, so neither
the shaper's baseline offset nor the comparator's input offset walks the edge. Its main figure is
the electronic timing jitter at the 511 keV photopeak (115 k electrons).

```
 IN ──┬──────────┐                         VREF_CSA             VBL
 12 pF│  INJ─Cinj┤                              │                  │
 (bench)     ┌───┴───┐ CSA_OUT ┌──────────┐ LP_OUT ┌──────────┐ SHOUT
             │  csa  ├──Cpz║Mz─┤ shaper_lp├────────┤ shaper_bq├───┬──────────────┐
             │Cf ║ Mf│  (N=10) │ 1st order│        │ SAB band │   │              │
             └───────┘         └──────────┘        └──────────┘   │              │
                                                                ┌─┴────────┐ ┌───┴──────┐
  THR[4:0] ──► threshold_dac ── VTH = VBL + (6+code)·I_U·R_TH ──►│arm_comp  │ │ zc_comp  │◄─ ZREF loop
                                                                └────┬─────┘ └──┬───▲───┘   (VBL precharge)
                                                          ARMT       │     ARM  │   │
                                                                ┌────▼─────┐    │   │
                                                                │ arm_latch├────┴───┘
                                                                └────▲─────┘  HIT (stored) ─► HIT
  CLK, RST_N, TEST, READ, SDI ─► heron_ctrl (SystemVerilog) ── CLR ───┘   ◄── HIT, ARM   SDO ◄─
                                               ├── RSTA (start-up switch in csa)
                                               └── ZPRE, ZFAST (ZREF precharge and fast trim)
```

## Results

Figures from `signoff run` on both configurations in the CI run of commit d0817d4 (`.ci/run` on a
clean clone: 15.7 minutes on 8 cores, 107.5 CPU-minutes). In `signoff/heron.toml` the drawn core
is simulated from its extracted layout and the rest of the channel from its schematic, with
estimated wire loads. Each row was run at tt (27 C, 1.8 V), ss_cold (0 C, 1.71 V, passives high)
and ff_hot (70 C, 1.89 V, passives low) unless it says otherwise, and the worst corner is given.

| Figure | Specification | Result | Worst at | Source |
|---|---|---|---|---|
| ENC, 12 pF, detector noise excluded (.noise) | at most 1600 e (stretch 1100 e) | 756 to 952 e | ff_hot | chain schematic |
| Gain at SHOUT, fast injected step | 12 to 18 mV/fC | 14.2 to 15.8 mV/fC | ss_cold | chain schematic |
| Peaking time | 30 to 45 ns at tt | 38.2 ns | tt | chain schematic |
| Jitter at 115 k electrons, estimate from .noise over the slope | at most 1.2 ns | 0.836 to 0.894 ns | ff_hot | slope with the extracted core |
| Walk, 60 k to 130 k electrons | at most 1.5 ns (stretch 0.8 ns) | 0.334 to 0.444 ns | ss_cold | extracted core |
| Zero-crossing offset sigma, untrimmed, 30 samples at tt | at most 4 mV | 0.99 mV | tt | comparator schematic |
| The same in the drawn core, at its ports (`core.toml`) | at most 4 mV | 1.16 mV | tt | extracted core |
| Threshold LSB | 3 to 5 mV | 3.62 to 4.34 mV | ff_hot | schematic |
| Threshold DNL, 30 samples at tt | at most 0.5 LSB | 0.12 LSB | tt | schematic |
| Threshold monotonic, 30 samples at tt | every sample | every sample | | schematic |
| Channel power at 1.8 V, tt | at most 5.5 mW | 4.88 mW | tt | extracted core |
| Event train with count read-out, tt | 0 errors | 0 | tt | extracted core, logic in Icarus |
| One edge per armed event, none from sub-threshold pulses or noise | 0 errors | 0 at every corner | | extracted core, logic in Icarus |
| Loop phase margin: preamplifier at 1 pF and 12 pF, low-pass, bandpass | at least 45 deg | 90, 62, 78 deg | ss_cold, ff_hot, ff_hot | schematic |
| Power-up from 0 V at codes 0 and 10, with and without 10 nA leakage, and a mid-run reset | 0 errors | 0 at every corner | | extracted core, logic in Icarus |
| ZREF loop phase margin, slow and fast (project rows) | at least 45 deg | 60, 67 deg | ss_cold | comparator schematic |
| One edge per event of the walk deck (project row) | 0 errors | 0 at every corner | | extracted core |
| HIT edges over 30 mismatch samples at tt (project row) | 0 errors | 0 | | extracted core |
| Walk over 30 mismatch samples at tt (project row) | at most 0.8 ns in every sample | 0.831 ns, 1 of 30 over | tt | extracted core; not met, listed |
| Core DRC (KLayout deck and Magic's full rules) and LVS (`core.toml`) | 0 errors, match | 0 errors, match | | layout |

With the ZREF loop on, the zero-crossing comparator's residual offset is 0.38 mV sigma over the same 30
samples at tt (`zc_offset`, residual_mv, in the same run), against 0.99 mV untrimmed. The core is 192
by 190 um.

The model and the production test on it are not built yet. They, and every other open item, are
listed in `signoff/pending`.

### Control logic layout

heron_ctrl is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd)
through `flow/run.py`, which signoff runs as the bench `flow` and `make flow` runs into
`build/flow`. The flow repairs the logic at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners, which enclose the specification's supply and temperature range. The script
then times the routed block itself in OpenROAD, once at each corner, with parasitics extracted by
the kit's max RC rules at slow and min RC rules at fast, and derates of 0.95 early and 1.05 late.
The port budgets and their reasons are in `flow/heron_ctrl/constraint.sdc`.

From `signoff sim signoff/heron.toml flow`, outside CI (2.5 CPU-minutes on one core):

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 2.760 ns (ZPRE output) | 4.267 ns (ZPRE output) |
| Worst hold slack | 0.361 ns (reset removal) | 0.162 ns (reset removal) |

The detailed router ends with 0 violations. The block holds 54 flip-flops in 2810 um2 of cells and
is 82.5 um square.

### Outside CI

These runs used the circuits and the drawn core of commit beef1b8, before the arming comparator's
routing was reworked. Those marked extracted simulate the core from its layout.

Mismatch at the other corners (`signoff sim ... --corner ss_cold,ff_hot --samples 30`). The
zero-crossing comparator alone (schematic) has an untrimmed offset sigma of 0.96 mV at ss_cold and
1.04 mV at ff_hot, and a residual with the ZREF loop on of 0.33 and 0.47 mV. The threshold LSB is
3.50 to 4.42 mV, the DNL at most 0.13 LSB, and every sample is monotonic. The walk deck
(extracted) gives no edge error in any of its 90 samples at tt, ss_cold and ff_hot. Its walk is
at most 0.818 ns at tt, 0.882 ns at ss_cold and 0.685 ns at ff_hot, with 2, 4 and 0 samples over
0.8 ns, so the project row walk_mismatch stays in `signoff/pending` (design notes, "Walk over
mismatch still over 0.8 ns in a few samples").

The ZREF loop under load (`make loop-shift`, tt, extracted). In a train of 130 k-electron events
at 100 k events a second, ZREF moved up to 1.74 mV against the SHOUT baseline and the 130 k edge
came 0.84 ns earlier after 16 events. After a 2 M-electron overload, which rails LP_OUT, ZREF was
0.13, 0.33 and 0.69 mV off at 10, 20 and 40 us. A control run with one photopeak event and no
overload drifted the same way (0.14, 0.33 and 0.68 mV), and one with no event at all stayed within
1 uV until 15 us, then drifted 0.12 mV by 25 us and 0.42 mV by 45 us. So these figures hold a slow departure of the loop
from its operating point as well as the events' own share, and the shift is listed in
`signoff/pending` until it is understood.

A pile-up sweep (`make pileup`, tt, extracted) stepped a second photopeak event from 10 ns before
to 2 ns after the first one's crossing, 1 ns at a time. With 10 ns between them the two events
gave one edge, and every later pair gave two. Each edge was held 26.5 to 31.8 ns until CLR, with
no error.

`make crossings` ran the short benches once at the crossings of the specification's ranges (ss
at 70 C and 1.71 V, ff at 0 C and 1.89 V, ff at 70 C and 1.71 V, and passives against
transistors at ss 0 C and ff 70 C), extracted. ENC was 833 to 957 e, gain 13.9 to 16.4 mV/fC,
jitter 0.80 to 0.95 ns, walk 0.18 to 0.60 ns, LSB 3.25 to 4.83 mV, every phase margin at least
58.7 degrees (the ZREF loop's, slow, at ff 0 C), start-up 0 errors, and the zero-crossing
comparator's delay change 0.27 to 0.37 ns. The peaking time, which the specification holds at tt
only, was 47.2 ns at ss 70 C and at ff 70 C with high passives. The function bench then missed
at ff 0 C, ff 70 C at 1.71 V and ss 0 C with low passives, where the 60 k event at the code just
under its peak did not arm. After the arming comparator's routing was reworked (design notes,
"Drawn arming comparator needing twice the overdrive"), channel_edges was run again at those
three crossings and gave 0 errors.

![Shaped pulses](doc/shout_pulses.png)

The figure comes from `make plots` (tt; the shaper chain from its schematic, the core on SHOUT from its layout).
The same command draws the datasheet's other plots into `doc/`: the walk and jitter against charge, the
production test's S-curve, the threshold transfer, the event timing around HIT and the count read-out.
Each one names its bench and source in a footnote.

![Core layout](doc/core_layout.png)

The drawn core, 192 by 190 um, from `make plots`. `layout/README.md` describes its floor plan,
routing and matching.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the typical event train at tt, printing the edges and counts |
| `make test` | what CI runs: the benches' own tests, the pending list, then `signoff run` on `signoff/heron.toml` and `signoff/core.toml` |

`signoff` is the project's sign-off tool and must be installed (it is on the project's machines).
It runs every bench at the corners of the specification and judges each figure. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in `signoff/pending`, which `make test` prints first.

The project also needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog,
Magic, Netgen and KLayout (for the core's layout, DRC and LVS), the SKY130 kit under `$PDK_ROOT`,
GNU make, and Python 3 with pytest (`.ci/run` installs pytest). The logic's flow needs
OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the levels `shaper_lp`, `shaper_bq`, `core`, `channel` and `heron` |
| `layout/` | `core.tcl`, the Magic script that draws the core (arm_comp, zc_comp, arm_latch and the VTH filter), and its notes |
| `rtl/` | `heron_ctrl.sv`, the channel's control logic |
| `flow/` | `run.py`, which routes the logic and times it, and the design's flow settings and constraints in `heron_ctrl/` |
| `benches/` | one ngspice deck per figure of the specification, the shared harness, `two_pass.py`, and in `logic/` the testbench, reset test and read-out testbench of heron_ctrl |
| `signoff/` | the sign-off configurations (`heron.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | the datasheet, the design notes, the design review, and `plots.py`, which draws the plots |
| `tests/` | tests of the bench and flow scripts (`two_pass.py`, `noise_pwl.py`, `flow/run.py`), and the planted faults |
