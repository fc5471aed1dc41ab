# Inductor-current sense channel, IHP SG13G2

This hard macro reads the inductor current of a single-inductor multiple-output converter
from the drop across its low-side sg13_hv power switch. It is a fully differential
switched-capacitor track-and-hold with a gain of 6. Each input samples through a T-switch
of two series hv NMOS with a grounded clamp on the mid-node, so the held output stays
within 3 mV (input-referred) while the switch node swings from -0.6 V to 3.6 V. The
channel runs from a 3.0 to 3.6 V analog rail and a 1.08 to 1.32 V core rail, and is
clocked by the converter's 1 MHz clock.

## 1. Block diagram

The diagram shows one channel. Every leaf block is one SPICE subcircuit in `cells/`,
and `cells/gainstage.spice` and `cells/channel.spice` are the levels above them.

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
| tswitch | outer and inner series hv NMOS, mid-node clamp, bodies on vss |
| tdrive | gate drivers of one T-switch on the vdrv rail, and that rail |
| holdcap | two 4 pF cap_cmim of six units each, bottom plate on the hold node |
| fbcap | two feedback capacitors of one holdcap unit (Cs/6) |
| refsw | phi2 switch from the hold node to vss, with its vdrv driver |
| azsw | autozero switch, hv PMOS in its n-well |
| ota | fully differential folded cascode, NMOS input |
| cmfb | switched-capacitor common-mode feedback, precharged while run is low |
| bias | constant-gm beta multiplier on rppd, start-up, vcm reference, bias_ok |
| lshift | vcore-to-vdda level shifter, forced low without vcore |
| dshift | vdda-to-vcore level shifter for bias_ok |
| phasegen | non-overlapping phases and the RC blanking delay |
| sequencer | SystemVerilog on vcore (`rtl/sequencer.sv`) |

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

RESULTS_TABLE

## 4. Building and testing

The project needs `signoff`, the sign-off tool of this machine, with ngspice, Icarus
Verilog and Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy,
matplotlib and pytest. The commands are:

| command | what it does |
|---|---|
| `make` | builds the sequencer's models, runs the channel bench at the typical corner and writes its held-output plot to `build/held_output.png` |
| `make test` | builds everything, runs the unit tests of the project's measurement code, runs `signoff run signoff/isense.toml` whole and prints `signoff/pending` |

`signoff run` ends with one line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints. The locked
limits are `signoff/isense.limits.toml`, and `signoff/isense.toml` defines the benches,
the cells and the project's own rows. `.ci/run` installs the Python packages and calls
`make test`.
