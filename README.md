# HERON

HERON is a one-channel armed zero-crossing timing discriminator for the readout chip of an APD and
LSO PET detector, in SKY130 1.8 V devices. The detector charge is integrated by a charge-sensitive
preamplifier and shaped into a third-order bipolar pulse whose baseline sits at mid-supply. A
leading-edge comparator with a 5-bit threshold arms a zero-crossing comparator, which gives one
timing edge (HIT) where the pulse falls back through its baseline. Its main figure is the electronic
timing jitter at the 511 keV photopeak (115 k electrons).

```
 IN ──┬──────────┐                         VREF_CSA             VBL
 12 pF│  INJ─Cinj┤                              │                  │
 (bench)     ┌───┴───┐ CSA_OUT ┌──────────┐ LP_OUT ┌──────────┐ SHOUT
             │  csa  ├──Cpz║Mz─┤ shaper_lp├────────┤ shaper_bq├───┬──────────────┐
             │Cf ║ Mf│  (N=10) │ 1st order│        │ SAB band │   │              │
             └───────┘         └──────────┘        └──────────┘   │              │
                                                                ┌─┴────────┐ ┌───┴──────┐
  THR[4:0] ──► threshold_dac ── VTH = VBL + (6+code)·I_U·R_TH ──►│arm_comp  │ │ zc_comp  │◄─ VBL
                                                                └────┬─────┘ └──┬───▲───┘
                                                          ARMT       │     ARM  │   │
                                                                ┌────▼─────┐    │   │
                                                                │ arm_latch├────┴───┘
                                                                └────▲─────┘  HIT (stored) ─► HIT
  CLK, RST_N, TEST, READ, SDI ─► heron_ctrl (SystemVerilog) ── CLR ───┘   ◄── HIT, ARM   SDO ◄─
                                               └── RSTA (start-up switch in csa)
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the typical event train at tt, printing the edges and counts |
| `make test` | what CI runs: the benches' own tests, the pending list, then `signoff run signoff/heron.toml` |

`signoff` is the project's sign-off tool and must be installed (it is on the project's machines).
It runs every bench at the corners of the specification and judges each figure. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in `signoff/pending`, which `make test` prints first.

The project also needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, GNU make, and Python 3 with pytest (`.ci/run` installs pytest).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the levels `shaper_lp`, `shaper_bq`, `core`, `channel` and `heron` |
| `rtl/` | `heron_ctrl.sv`, the channel's control logic |
| `benches/` | one ngspice deck per figure of the specification, the shared harness, and `two_pass.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design notes and the design review |
| `tests/` | tests of the bench scripts, and the planted faults |
