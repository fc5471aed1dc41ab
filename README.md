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

The table lists every row of the locked limits and the project's own rows, with the worst
figure over the corners that the row runs at, where it was reached, and the range over all
its runs. Every figure comes from run C, `make test` in a fresh clone at commit 636fc37
(2026-12-20), as CI runs it. The benches simulate the core's layout extraction (capacitance
only) and the schematics of the other cells. The azsw, startup and phasegen benches do not
contain the core, so their figures are the schematic's alone. The model_agreement row comes
from the model bench instead, one `signoff sim` run at each corner at commit 178c840
(2026-12-20), which fits the Python model from block runs and compares it with the whole
channel on the extracted core. Run D, `make test` in a fresh clone at commit 44abb20, which adds the
channel bench's check that its input reaches full scale, gave the same value for every row in
23.5 minutes of wall time and 168 CPU-minutes.

| row | limit | worst | at | range | source |
|---|---|---|---|---|---|
| function_tt | at most 6.75 mV | 0.45632 mV | tt | 0.25367 to 0.45632 | extracted core, other cells schematic |
| function | at most 6.75 mV | 0.47539 mV | ff_hot | 0.12965 to 0.47539 | extracted core, other cells schematic |
| device_stress | at most 3.6 V | 3.5998 V | ff_hot | 3.599 to 3.5998 | extracted core, other cells schematic |
| hold_disturbance | at most 3 mV | 6.9535e-07 mV | ss_cold | 1.4221e-07 to 6.9535e-07 | extracted core, other cells schematic |
| gain | at least 5.88, at most 6.12 V/V | 6.0147 V/V | ff_hot | 6.0102 to 6.0147 | extracted core, other cells schematic |
| settling | at most 400 ns | 190.75 ns | ss_cold | 137.64 to 190.75 | extracted core, other cells schematic |
| noise | at most 150 uV rms | 68.87 uV rms | tt | 68.87 | extracted core, other cells schematic |
| wake_time | at most 5 us | 3.9157 us | ss_cold | 3.4155 to 3.9157 | extracted core, other cells schematic |
| wake_error | at most 1 % | 0.0048243 % | ss_cold | 6.652e-05 to 0.0048243 | extracted core, other cells schematic |
| active_current | at most 500 uA | 209.64 uA | tt | 209.64 | extracted core, other cells schematic |
| powerdown_current | at most 1 uA | 0.84164 uA | ff_hot | 0.81419 to 0.84164 | extracted core, other cells schematic |
| model_agreement | at most 3 mV | 0.0443 mV | ss_cold | 0.0288 to 0.0443 | model against extracted core, other cells schematic |
| stability | at least 60 deg | 79.579 deg | ss_cold | 79.579 to 91.97 | extracted core, other cells schematic |
| cm_stability | at least 45 deg | 89.073 deg | ff_hot | 89.073 to 101.37 | extracted core, other cells schematic |
| startup | at most 2 us | 0.3161 us | ss_cold | 0.12433 to 0.3161 | schematic |
| logic_bench | at most 0  | 0  | tt | 0 | RTL in Icarus |
| logic_reset | at most 0  | 0  | tt | 0 | RTL in Icarus |
| flow_violations | at most 0  | not built | | | open, in signoff/pending |
| flow_derate | at least 5 % | not built | | | open, in signoff/pending |
| setup_slack_slow | at least 0 ns | not built | | | open, in signoff/pending |
| hold_slack_slow | at least 0 ns | not built | | | open, in signoff/pending |
| setup_slack_fast | at least 0 ns | not built | | | open, in signoff/pending |
| hold_slack_fast | at least 0 ns | not built | | | open, in signoff/pending |
| offset | at least -8, at most 8 mV | -1.2171 mV | tt | -1.2171 to 1.0928, mean and 3 sigma of 30 samples | extracted core, other cells schematic |
| dip_disturbance | at most 1 mV | 3.2126e-07 mV | ss_cold | 1.0953e-07 to 3.2126e-07 | extracted core, other cells schematic |
| sampling_instant | at most 10 ns | 3.56 ns | ss_cold | 2.715 to 3.56 | extracted core, other cells schematic |
| function_cold_high_supply | at most 6.75 mV | 0.50366 mV | ss_cold vdd=3.6 | 0.14577 to 0.50366 | extracted core, other cells schematic |
| stress_cold_high_supply | at most 3.6 V | 3.6 V | ss_cold vdd=3.6 | 3.6 | extracted core, other cells schematic |
| ramp_ready_valid | at most 0  | 0  | ss_cold | 0 | extracted core, other cells schematic |
| ramp_ready_reads | at least 1  | 3  | ss_cold | 3 | extracted core, other cells schematic |
| nocore_current | at most 1 uA | 0.02256 uA | ff_hot | 0.02256 | extracted core, other cells schematic |
| nocore_phi1 | at most 0.3 V | 0.030309 V | ff_hot | 0.030309 | extracted core, other cells schematic |
| blanking_delay | at least 50, at most 120 ns | 68.134 ns | ff_hot | 68.134 to 92.426 | schematic |
| hold_edge_delay | at most 10 ns | 1.384 ns | ss_cold | 1.055 to 1.384 | schematic |
| series_lag | at least 1, at most 3 ns | 1.649 ns | ff_hot | 1.649 to 2.144 | schematic |
| break_before_make | at least 1 ns | 2.592 ns | ff_hot | 2.592 to 3.585 | schematic |
| break_before_make_track | at least 1 ns | 2.816 ns | ff_hot | 2.816 to 3.939 | schematic |
| hold_node_reset | at most 16 ns | 7.658 ns | ss_cold | 5.737 to 7.658 | schematic |
| hold_node_release | at least 1 ns | 1.977 ns | ff_hot | 1.977 to 2.646 | schematic |
| track_after_reset | at least 1 ns | 4.808 ns | ff_hot | 4.808 to 6.844 | schematic |
| precharge_phases | at least 1  | 1  | ff_hot | 1 to 1 | schematic |
| idle_phases | at least 1  | 1  | ff_hot | 1 to 1 | schematic |
| powerdown_phases | at least 1  | 1  | ff_hot | 1 to 1 | schematic |
| hold_stress | at most 3.6 V | 3.5998 V | ff_hot | 3.5921 to 3.5998 | extracted core, other cells schematic |
| dip_stress | at most 3.6 V | 3.5998 V | ff_hot | 3.5921 to 3.5998 | extracted core, other cells schematic |
| powerdown_stress | at most 3.6 V | 3.5998 V | ff_hot | 3.5953 to 3.5998 | extracted core, other cells schematic |
| wake_stress | at most 3.6 V | 3.5998 V | ff_hot | 3 to 3.5998 | extracted core, other cells schematic |
| powerdown_vdrv | at most 3.4 V | 3.1698 V | ff_hot | 2.322 to 3.1698 | extracted core, other cells schematic |
| hold_sw_low | at least -0.62, at most -0.58 V | -0.60742 V | ss_cold | -0.60742 to -0.59926 | extracted core, other cells schematic |
| hold_sw_high | at least 3.58, at most 3.6 V | 3.5938 V | ff_hot | 3.5921 to 3.5938 | extracted core, other cells schematic |
| dip_sw_low | at least -0.82, at most -0.78 V | -0.79445 V | ff_hot | -0.80534 to -0.79445 | extracted core, other cells schematic |
| dip_sw_high | at least 3.58, at most 3.6 V | 3.5938 V | ff_hot | 3.5921 to 3.5938 | extracted core, other cells schematic |
| powerdown_sw_low | at least -0.82, at most -0.78 V | -0.7999 V | ff_hot | -0.79995 to -0.7999 | extracted core, other cells schematic |
| powerdown_sw_high | at least 3.58, at most 3.6 V | 3.595 V | tt | 3.595 to 3.595 | extracted core, other cells schematic |
| azsw_ron | at most 10 kohm | 4.1464 kohm | ss_cold cm=1.45 vdd=3.6 | 1.1833 to 4.1464 | schematic |
| refresh_ron | at most 50 kohm | 25.372 kohm | ss_cold cm=1.45 vdd=3.0 | 10.276 to 25.372 | schematic |
| well_rail | at least 2.0 V | 2.0974 V | ff_hot cm=1.45 vdd=3.0 | 2.0974 to 2.2964 | schematic |
| vcm_buffer_stability | at least 60 deg | 72.998 deg | ff_hot | 72.998 to 80.907 | extracted core, other cells schematic |
| startup_vcm | at most 2 us | 0.9935 us | ss_cold | 0.34661 to 0.9935 | schematic |
| noise_typical_temperatures | at most 150 uV rms | 75.76 uV rms | tt temp=85 | 60.164 to 75.76 | extracted core, other cells schematic |
| noise_slow_crossings | at most 150 uV rms | 73.295 uV rms | ss_cold temp=85 vdd=3.0 | 57.639 to 73.295 | extracted core, other cells schematic |
| startup_fast_cold_low_supply | at most 2 us | 0.18115 us | ff_hot temp=-40 vdd=3.0 | 0.17612 to 0.18115 | schematic |
| startup_vcm_fast_cold_low_supply | at most 2 us | 0.64724 us | ff_hot temp=-40 vdd=3.0 | 0.63208 to 0.64724 | schematic |
| nocore_current_fast_cold_low_supply | at most 1 uA | 0.014502 uA | ff_hot temp=-40 vdd=3.0 | 0.014502 | extracted core, other cells schematic |
| nocore_phi1_fast_cold_low_supply | at most 0.3 V | 0.04751 V | ff_hot temp=-40 vdd=3.0 | 0.04751 | extracted core, other cells schematic |
| startup_typical_hot | at most 2 us | 0.17494 us | tt temp=85 | 0.16713 to 0.17494 | schematic |
| startup_vcm_typical_hot | at most 2 us | 0.53753 us | tt temp=85 | 0.51972 to 0.53753 | schematic |
| nocore_current_slow_cold_high_supply | at most 1 uA | 0.017636 uA | ss_cold vdd=3.6 | 0.017636 | extracted core, other cells schematic |
| nocore_phi1_slow_cold_high_supply | at most 0.3 V | 0.057647 V | ss_cold vdd=3.6 | 0.057647 | extracted core, other cells schematic |
| noise_sampled | at most 75 uV rms | 56.69 uV rms | tt | 56.69 | extracted core, other cells schematic |
| noise_hold | at most 60 uV rms | 39.107 uV rms | tt | 39.107 | extracted core, other cells schematic |

The two logic rows were built after run C. Their figures come from
`signoff sim signoff/isense.toml logic --corner tt` on 2026-12-20.

The stress rows reach 3.5998 to 3.6000 V wherever vdda is 3.6 V. The worst device is an
input transistor of the OTA, which sees the whole rail from drain to source or body while the
stage starts, so these rows meet the limit with no margin. The held disturbance reads about
1e-7 mV because the extraction holds no sw route beside a top plate. The planted layout
fault, which runs sw beside xn, reads 1.96 fF in the core's own coupling row, about 1.8 mV
at the input. The offset row is a stretch row, judged as the mean and 3 sigma of 30 mismatch
samples at tt: -1.22 to 1.09 mV, within 8 mV.

The core's own rows come from `signoff run signoff/core.toml` in run C. They are listed in
the next table, with the extracted core at each corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| coupling_sw_xp | at most 1 fF | 3.582e-06 | 1.381e-06 | 4.358e-06 |
| coupling_sw_xn | at most 1 fF | 0.0005828 | 0.0002253 | 0.01213 |
| track_time_constant | at most 2 ns | 0.7132 | 0.7512 | 0.6554 |
| track_error | at most 100 uV | 2.968 | 1.957 | 4.118 |
| vdrv_enabled_max | at most 3.4 V | 2.707 | 2.274 | 3.138 |
| vdrv_enabled_min | at least 2.0 V | 2.499 | 2.14 | 2.819 |
| vdrv_powerdown | at most 3.4 V | 1.273 | 1.229 | 1.355 |

Run C also ran `signoff/crossed.toml`: the noise row with slow devices at -40 C against fast
passives reads 62.18 uV rms, within 150 uV. The held-output plot of the channel bench at tt
(`doc/held_output.png`, from run C, written by `benches/plot_channel.py`) shows
(outp - outn)/6 against ks - sw over its four reads.

![held output](doc/held_output.png)

## 4. Run time

Architecture section 6 gives each bench a budget in CPU-minutes for one corner on an idle
core. The first three columns below are the wall time of each corner's worst run in run C,
crossings by `at` included, while eight runs shared the eight cores. The next column is one
`signoff sim` run of the bench at the corner named, on 2026-12-20 at commit 636fc37 with the
extracted core, while two to five other runs shared the machine. Each figure is in minutes of
one core. Run C took 23.3 minutes of wall time and 168 CPU-minutes in all, with the three
configurations, their faults and the unit tests.

| bench | tt | ss_cold | ff_hot | signoff sim | budget | within |
|---|---|---|---|---|---|---|
| channel | 4.70 | 4.85 | 4.58 | 3.5 (ss_cold) | 6 | yes |
| model | | | | 5.5 (ss_cold) | 8 | yes |
| hold | 5.37 | 5.37 | 5.09 | 4.8 (ss_cold) | 6 | yes |
| dip | 5.12 | 5.27 | 5.13 | | 6 | yes |
| wake | 7.31 | 7.53 | 6.75 | 5.2 (ss_cold) | 6 | yes |
| settle | 2.46 | 2.48 | 2.45 | 2.5 (ss_cold) | 3 | yes |
| ramp | | 4.64 | | 4.0 (ss_cold) | 3 | no |
| powerdown | 4.28 | 4.39 | 5.21 | 4.4 (ff_hot) | 3 | no |
| supply | 2.67 | | | 2.6 (tt) | 3 | yes |
| gain | 2.61 | 2.62 | 2.30 | 2.02 (tt) | 2 | no |
| noise | 0.04 | 0.08 | | | 2 | yes |
| loop | 0.20 | 0.21 | 0.15 | | 2 | yes |
| startup | 2.13 | 2.49 | 1.97 | 1.7 (ss_cold) | 2 | yes |
| phasegen | 0.98 | 0.96 | 0.68 | | 2 | yes |
| nocore | | 1.30 | 1.57 | 1.3 (ff_hot) | 2 | yes |
| azsw | 0.03 | 0.04 | 0.03 | | 2 | yes |
| track (core) | 0.23 | 0.26 | 0.29 | | 2 | yes |
| coupling (core) | 0.02 | 0.02 | 0.03 | | 2 | yes |
| offset, one sample | 1.60 (worst of 30) | | | 1.2 (tt) | 1 | no |

A bench is within its budget where its `signoff sim` figure is, or, with no such figure, where
its run C figures are. The channel, wake and power-down benches were shortened
(`doc/design_notes.rst`, section 1.13). Four benches still take more than their budget, and
they are listed in `signoff/pending`. Looser solver tolerances cut the time but stopped some
runs (section 1.11), so they were not kept.

The model bench was not in run C. Its `signoff sim` figure is a run at ss_cold of the code of
commit 178c840 while up to ten other simulations shared the machine. The fits for the model's
records, from the same commit with fewer runs beside them, took 3.9, 4.0 and 3.8 CPU-minutes at
tt, ss_cold and ff_hot.

## 5. Building and testing

The project needs `signoff`, the sign-off tool of this machine, with ngspice, Icarus
Verilog, Yosys and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy,
scipy, matplotlib and pytest. The commands are:

| command | what it does |
|---|---|
| `make` | builds the sequencer's models and the core's layout, runs the channel bench at the typical corner and writes its held-output plot to `build/held_output.png` |
| `make layout` | draws the core into `build/gds/core.gds` with `layout/core.py` |
| `make layout-plot` | writes `doc/core_layout.png` from that layout |
| `make logic-test` | runs the sequencer's testbench and reset test in Icarus and prints `failures` and `unknown_outputs` |
| `flow/run.sh [FOLDER]` | takes the sequencer through the kit's OpenROAD flow (ORFS) to detailed routing and its final timing report, in `build/flow` unless a folder is given. The bench `flow` of `signoff/isense.toml` runs it and prints the figures of its reports |
| `make test` | builds everything, runs the unit tests of the project's measurement code, runs `signoff run` on each configuration and prints `signoff/pending` |
| `make model-records` | fits the model at each corner with the model bench and writes its linearity, ramp spectrum and two-point calibration into `doc/`; `model-linearity`, `model-spectrum` and `model-calibration` write one each |

`signoff run` ends with one line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints. There are
three configurations:

| configuration | kind | content |
|---|---|---|
| `signoff/core.toml` | analog | the drawn core: DRC, LVS, capacitance extraction, its coupling and track rows at the three corners, and two planted faults |
| `signoff/isense.toml` | models | every locked row of `signoff/isense.limits.toml` and the project's own rows, on the extracted core and the other cells' schematics |
| `signoff/crossed.toml` | models | the noise row with slow devices at -40 C against fast resistors and capacitors |

`.ci/run` installs the Python packages and calls `make test`.

The logic bench of `signoff/isense.toml` runs `make logic-test`, which simulates the
sequencer's RTL in Icarus through `benches/logic.py`. The testbench
(`benches/sequencer_tb.sv`) drives clk at 1 MHz and compares bias_en, run, ready and
clk_gated with a reference model 1 ps after every change of an input or an output. The model
expects run at the later of the third rising clk edge with en high and the second with
bias_ok high as well, ready one edge after run, and the first gated clk pulse at the second
edge with en high. A gated pulse under way when en falls runs to the falling clk edge. One
under way when rst_n is asserted may be cut or may finish, so that the latch-and-AND gate and
the kit's clock-gating cell both pass this testbench. Inputs never change on a clock edge. A case fails on any
mismatch, and `failures` counts the failed cases. The nine states named in the table are
idle, en high before its first edge, one and two edges after en, run alone, run and ready,
en synchronised with bias_ok low, bias_ok one edge after it rose, and en rising during reset.
The testbench runs the cases below.

| group | cases | content |
|---|---|---|
| en phase | 44 | en rising and falling at 40 phases 25 ns apart and 10 ps either side of both clk edges, bias_ok 300 ns after en |
| bias_ok arrival | 48 | bias_ok a period before en, in the same period, and one to six edges after en, at six phases |
| bias_ok drop | 90 | bias_ok falling before the first edge, in synchronisation, under run and under ready, at six phases, low for 40 ns or about one or three periods |
| en drop | 56 | en falling in seven states at four phases, low for 150 ns or about two periods |
| reset | 108 | rst_n asserted in the nine states at four phases, released after 150 ns or two edges later, 10 ps after or before an edge |
| clock stop | 48 | clk held high or low for 5 us in six states, with nothing, en, bias_ok or rst_n falling and returning meanwhile |
| random | 400 | 16 steps each (seed 4711), 1 ns to 2.5 us apart, toggling en, bias_ok, rst_n or the clock or raising en and rst_n |

The reset test (`benches/sequencer_reset_tb.sv`) powers up 48 copies of the sequencer with
unknown flops. They cover en and bias_ok high or low, clk held low, held high or running
through the reset, rst_n low from 1 ns or after 2.3 us high, and resets of 0.2 and 3.7 us.
Each copy is then enabled for 6 us and driven by 40 random steps. `unknown_outputs` counts
the outputs of all copies that were x or z at any time after their rst_n had been low. A
clock gate without a reset, such as the kit's sg13g2_lgcp_1, leaves clk_gated unknown while
clk is held high in reset, and this test counts it. Either bench fails if its stimulus
misses a state that it must reach, and the command fails if Icarus is missing or stops or
a figure cannot be read.

## 6. Open items

`signoff/pending` lists what is not met or not built, each with its reason. The Python
model, a planted fault of the model and the datasheet are not built yet. Four benches take
more time than their budget (section 4). The design
review is kept in `doc/design_review.rst`, and each failure met on the way, with its cause and
fix, and the crossed-corner table in `doc/design_notes.rst`.
