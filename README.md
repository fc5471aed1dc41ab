# Inductor-current sense channel, IHP SG13G2

This hard macro reads the inductor current of a single-inductor multiple-output converter
from the drop across its low-side sg13_hv power switch. It is a fully differential
switched-capacitor track-and-hold with a gain of 6. Each input samples through a T-switch
of two series hv NMOS with a grounded clamp on the mid-node, so the held output stays
within 3 mV (input-referred) while the switch node swings from -0.6 V to 3.6 V. The
channel runs from a 3.0 to 3.6 V analog rail and a 1.08 to 1.32 V core rail, and is
clocked by the converter's 1 MHz clock.

## 1. Block diagram

The diagram shows one channel. Every leaf block is one SPICE subcircuit in `cells/`.
`cells/core.spice` is the drawn cell that holds the T-switches, their drivers and the
capacitor array, and `cells/gainstage.spice` and `cells/channel.spice` are the levels above.

```
            T-switch (phi1)        Cs 4 pF                 Cf 0.667 pF
 ks ──[outer]─m─[inner]── hp ───||─── xp ──┬──────────────||───────┬── outp
              │clamp       │phi2          │   phi1e: xp-outp (PMOS) │
             vss          vss             ├─►┌─────────────────┐     │
 sw ──[outer]─m─[inner]── hn ───||─── xn ──┼─►│ folded cascode  ├─────┴── (x2)
              │clamp       │phi2          │   │ OTA + SC CMFB   ├──────── outn
             vss          vss                 └─────────────────┘
 clk ──► sequencer (vcore) ──► lshift ──► phasegen ──► tdrive on vdrv (T-switch, phi2)
 en, rst_n ──► sequencer ──► lshift ──► bias (constant gm, start-up, vcm) ──► bias_ok
                   └──► ready                           dshift ◄── bias_ok
```

The blocks are listed in the table below.

| cell | content |
|---|---|
| core | the drawn cell: both T-switches, both tdrive cells with their vdrv rails and decaps, and holdcap, under a vss plate on TopMetal2 |
| tswitch | outer and inner series hv NMOS, mid-node clamp, bodies on vss |
| tdrive | gate drivers of one T-switch on the vdrv rail, and that rail |
| holdcap | common-centroid cap_cmim array: Cs (six units a side) and Cf (one unit a side) |
| refsw | phi2 switch from the hold node to vss, with its vdrv driver |
| azsw | autozero switch, hv PMOS in an n-well on the bias cell's well rail |
| ota | fully differential folded cascode, NMOS input |
| cmfb | switched-capacitor common-mode feedback, precharged while run is low |
| bias | constant-gm beta multiplier on rppd, start-up, vcm reference, well rail, bias_ok |
| lshift | vcore-to-vdda level shifter, forced low without vcore |
| dshift | vdda-to-vcore level shifter for bias_ok |
| phasegen | non-overlapping phases and the RC blanking delay |
| sequencer | SystemVerilog on vcore (`rtl/sequencer.sv`) |

The core is drawn by `layout/core.py`, one KLayout script on the kit's PCells, and
`make layout` writes `build/gds/core.gds`. It measures 213.2 um by 208.0 um (44,346 um2,
printed by `signoff run signoff/core.toml`). `doc/core_layout.png` is written from it by
`layout/plot_core.py`.

![core layout](doc/core_layout.png)

## 2. Ports

The macro has the ports below. Analog ports refer to vss, which is the substrate.

| port | direction | domain | function |
|---|---|---|---|
| ks | input | analog | Kelvin source of the low-side switch |
| sw | input | analog | switch node, -0.8 V to 3.6 V |
| outp, outn | output | vdda | held output, outp - outn = 6 (ks - sw) |
| clk | input | vcore | converter clock, 1 MHz; the falling edge is the hold edge |
| en | input | vcore | high enables, low powers down |
| rst_n | input | vcore | asynchronous reset, active low |
| ready | output | vcore | high while the held output is valid |
| vdda | supply | | 3.0 to 3.6 V |
| vcore | supply | | 1.08 to 1.32 V |
| vss | ground | | analog ground and substrate |

## 3. Results

Every row of the locked limits and of the project's own, with its figure at each corner, its
margin and its source, is listed in the datasheet (`doc/datasheet.rst`), section 5, which
also holds the timing, the power-up sequence, the sequencer, the model's fitted terms and the
plots. The table below gives the specification's rows with the worst figure over their
corners. Every figure comes from run K, `.ci/run` (`make test`) in a fresh clone with an empty
HOME at commit 373eb1a (2026-12-24), as CI runs it. The benches simulate the core's layout
extraction (capacitance only) and the schematics of the other cells. Run K took 14.5 minutes
of wall time on eight cores, and all three configurations ended in SIGNOFF PASS.

| row | limit | worst | at | source |
|---|---|---|---|---|
| hold_disturbance | at most 3 mV | 5.1e-07 mV | ss_cold | extracted core, other cells schematic |
| gain | 5.88 to 6.12 V/V | 6.0105 to 6.0145 | ss_cold, ff_hot | extracted core, other cells schematic |
| settling | at most 400 ns | 190.54 ns | ss_cold | extracted core, other cells schematic |
| noise | at most 150 uV rms | 68.881 uV rms | tt | extracted core, other cells schematic, estimated from .noise |
| wake_time | at most 5 us | 3.9154 us | tt | extracted core, other cells schematic |
| wake_error | at most 1 % | 0.0049 % | ss_cold | extracted core, other cells schematic |
| active_current | at most 500 uA | 209.66 uA | tt | extracted core, other cells schematic |
| powerdown_current | at most 1 uA | 0.86487 uA | ff_hot | extracted core, other cells schematic |
| function | at most 6.75 mV | 0.45694 mV | tt | extracted core, other cells schematic |
| model_agreement | at most 3 mV | 0.044238 mV | ss_cold | model against extracted core, other cells schematic |
| stability | at least 60 deg | 79.592 deg | ss_cold | extracted core, other cells schematic |
| cm_stability | at least 45 deg | 89.072 deg | ff_hot | extracted core, other cells schematic |
| startup | at most 2 us | 0.3161 us | ss_cold | schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | | RTL, Icarus |
| flow_violations, flow_derate | 0, at least 5 % | 0, 5 % | | routed sequencer, OpenROAD |
| setup and hold slack | at least 0 ns | 49.316 and 0.3219 ns slow, 49.73 and 0.1066 ns fast | | routed sequencer, OpenROAD |
| offset (stretch) | -8 to 8 mV | -1.2171 to 1.0928 mV, mean and 3 sigma of 30 samples | tt | extracted core, other cells schematic |
| dip_disturbance (stretch) | at most 1 mV | 5.7e-07 mV | tt | extracted core, other cells schematic |

The core's own configuration passed DRC with no error and LVS, and its coupling from sw to
either top plate is at most 0.012 fF (limit 1 fF). The four planted faults were caught in
run K, each by the row named below.

| fault | slip | caught by | figure in run K |
|---|---|---|---|
| sw_beside_xn | sw routed beside the xn top plate | coupling_sw_xn | 1.946 to 1.956 fF |
| clamp_on_phi1 | T-switch clamp driven by phi1 | track_error | 25.19 to 25.35 mV |
| cf_wrong_unit | both Cf units drawn 20 um in place of 21 um | gain | 6.6163 to 6.6192 V/V |
| ready_with_run | ready raised on the same edge as run | logic_bench | 502 failures |

![held output](doc/transfer.png)

## 4. Run time

Architecture section 6 gives each bench a budget in CPU-minutes for one corner on an idle
core. The first three columns below are the wall time of each corner's worst run in run E,
crossings by `at` included, while eight runs shared the eight cores. The next column is one
`signoff sim` run of the bench at the corner named, on 2026-12-20 with the extracted core,
while two to five other runs shared the machine (commit 636fc37, and edeb935 for the model,
logic and flow benches). Each figure is in minutes of one core.

| bench | tt | ss_cold | ff_hot | signoff sim | budget | within |
|---|---|---|---|---|---|---|
| channel | 4.44 | 4.40 | 4.40 | 3.5 (ss_cold) | 6 | yes |
| hold | 4.88 | 5.20 | 4.75 | 4.8 (ss_cold) | 6 | yes |
| dip | 4.86 | 5.17 | 4.84 | | 6 | yes |
| wake | 6.60 | 6.85 | 6.26 | 5.2 (ss_cold) | 6 | yes |
| settle | 2.28 | 2.46 | 2.54 | 2.5 (ss_cold) | 3 | yes |
| ramp | | 4.33 | | 4.0 (ss_cold) | 3 | no |
| powerdown | 4.61 | 4.57 | 5.23 | 4.4 (ff_hot) | 3 | no |
| supply | 2.82 | | | 2.6 (tt) | 3 | yes |
| gain | 2.58 | 2.57 | 2.08 | 2.02 (tt) | 2 | no |
| noise | 0.05 | | | | 2 | yes |
| loop | 0.23 | 0.22 | 0.27 | | 2 | yes |
| startup | 2.02 | 1.86 | 1.92 | 1.7 (ss_cold) | 2 | yes |
| phasegen | 0.82 | 0.74 | 0.74 | | 2 | yes |
| nocore | | | 1.35 | 1.3 (ff_hot) | 2 | yes |
| azsw | 0.04 | 0.04 | 0.04 | | 2 | yes |
| track (core) | 0.33 | 0.28 | 0.28 | | 2 | yes |
| coupling (core) | 0.02 | 0.02 | 0.03 | | 2 | yes |
| offset, one sample | 1.31 (worst of 30) | | | 1.2 (tt) | 1 | no |
| model | 5.47 | 5.44 | 5.05 | 5.0 (tt) | 8 | yes |
| logic | 0.02 | | | 0.03 (tt) | 10 | yes |
| flow | 1.25 | | | 1.3 (tt), two threads | 10 | yes |

A bench is within its budget where its `signoff sim` figure is, or, with no such figure, where
its run E figures are. The channel, wake and power-down benches were shortened
(`doc/design_notes.rst`, section 1.13). Four benches still take more than their budget, and
they are listed in `signoff/pending`. Looser solver tolerances cut the time but stopped some
runs (section 1.11), so they were not kept.

The table was not measured again in runs H and K. The sequencer's reset change (commit
4bd24ec) was timed against the commit before it with `signoff sim`, two runs at a time on an
otherwise idle machine, on 2026-12-21. In CPU-minutes, the power-down bench at ff_hot took
3.93 before and 4.01 after, the gain bench at tt 1.30 and 1.32, and the channel bench at tt
with its crossing 7.05 and 7.26. The ramp and offset benches were not timed.

## 5. Building and testing

The project needs `signoff`, the sign-off tool of this machine, with ngspice, Icarus
Verilog, Yosys, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest. The commands are:

| command | what it does |
|---|---|
| `make` | builds the sequencer's models and the core's layout, runs the channel bench at the typical corner and writes its held-output plot to `build/held_output.png` |
| `make layout` | draws the core into `build/gds/core.gds` with `layout/core.py` |
| `make layout-plot` | writes `doc/core_layout.png` from that layout |
| `make logic-test` | runs the sequencer's testbench and reset test in Icarus and prints `failures` and `unknown_outputs` |
| `flow/run.sh [FOLDER]` | takes the sequencer through the kit's OpenROAD flow (ORFS) to detailed routing and its final timing report, in `build/flow` unless a folder is given. The bench `flow` of `signoff/isense.toml` runs it and prints the figures of its reports |
| `make test` | builds everything, runs the unit tests of the project's measurement code, runs `signoff run` on each configuration and prints `signoff/pending` |
| `make datasheet RUN=... RUN_NAME=...` | writes the result tables and plots of `doc/datasheet.rst` from the `build/signoff` folder of a `make test` run, with `doc/results.py` and `doc/plots.py` |
| `make model-records` | fits the model at each corner with the model bench and writes its linearity, ramp spectrum and two-point calibration into `doc/`; `model-linearity`, `model-spectrum` and `model-calibration` write one each |

`signoff run` ends with one line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints. There are
three configurations:

| configuration | kind | content |
|---|---|---|
| `signoff/core.toml` | analog | the drawn core: DRC, LVS, capacitance extraction, its coupling and track rows at the three corners, and two planted faults |
| `signoff/isense.toml` | models | every locked row of `signoff/isense.limits.toml` and the project's own rows, on the extracted core and the other cells' schematics, the model, logic and flow benches, and two planted faults |
| `signoff/crossed.toml` | models | the noise row with slow devices at -40 C against fast resistors and capacitors |

`.ci/run` installs the Python packages, checks that the tools and the kit are there and calls
`make test`.

## 6. Open items

`signoff/pending` lists what is not met or not built, each with its reason. Every part of
the specification is built, and every row is met in run K. Two items stay open. Four benches
take more CPU time than their budget (section 4), after the three attempts recorded in
`doc/design_notes.rst`, sections 1.11 and 1.13. With typical devices at 27 C and vdda 3.6 V,
a crossing that no locked corner reaches, device_stress reads 3.6044 V against 3.6 V across
drain and bulk of the OTA cascode xcpp (`signoff sim` of the channel bench, 2026-12-21). It is
reached at 0.1 us, where vdda ends its 100 ns ramp while outp is 4.4 mV below vss, and no
change has been tried. The design review is kept in `doc/design_review.rst`, and each
failure met on the way, with its cause and fix, and the crossed-corner table in
`doc/design_notes.rst`.
