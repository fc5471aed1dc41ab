=====================================
Sense channel: held-output model
=====================================

1. Model
========

The model gives the held output outp - outn of the channel from the DC levels of ks and sw,
a given time after the hold edge. It is written in Python (``model/channel.py``), one function
for each term. The bench ``model`` of ``signoff/isense.toml`` fits its parameters from block
runs at each corner and compares it with the transistor channel.

Each top plate keeps its charge from the moment phi1e opens, while its hold node falls from
the input level to vss. The charge is solved for each side on its own, because the extracted
top plates differ and the single-ended input also steps their common mode. The terms are
listed in the next table, with X for one top plate, Y for the other, h for the hold nodes and
o for the outputs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Equation
   * - Charge transfer
     - Ct,X dX - Cs,X dh,X - Ci,X dh,Y - Cf,X do,X - Co,X do,Y - Cb dY = 0 on each top plate,
       with dop - don = A0 (dxn - dxp) from the OTA and dop + don = 0 from the CMFB
   * - Gain, symmetric form
     - G = (Cs/Cf) / (1 + (Cs + Cf + Cp)/(A0 Cf))
   * - Offset
     - Vaz + Vinj, the OTA's offset left by the autozero and the charge of the opening
       switches, both at the output
   * - Switch-node coupling
     - G (C(sw to xn) - C(sw to xp)) dsw/Cs, for sw moving in the hold
   * - Settling
     - slew at SR while the error exceeds SR tau, then e(t) = e1 exp(-(t - ts)/tau), with
       tau = 1/(2 pi beta GBW) + Ron Cs and beta = Cf/(Cs + Cf + Cp), counted from phi2 closing
   * - Noise
     - sqrt(2kT/Cs) for kT/C, and sqrt(vs^2 + vh^2) from the sampled charge and the hold in
       .noise, at the input

Cs, Cf and Cp in the symmetric forms are the means of the two sides, with the cross terms
Ci and Co taken off Cs and Cf.

2. Parameters
=============

Every parameter comes from a block run at the corner, with the kit's models and the netlists
that sign-off simulates: the core's layout extraction (capacitance only) and the other cells'
schematics. Nothing is carried over from another run. The next table lists where each
parameter comes from.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Deck
     - Analysis
   * - MIM unit values
     - capacitors
     - AC at 1 MHz of one instance of each size that the extracted core holds
   * - Cs, Cf, Ci, Co, Cb, C(sw to x)
     - none
     - read from the extracted core's netlist, MIM instances at the simulated unit values
   * - Cp
     - ota
     - the rest of the core's capacitance on each top plate, the OTA gate at 100 kHz and the
       open autozero switch at 1 MHz
   * - A0, GBW
     - ota
     - AC in the hold with Cf, Cs, the CMFB and 1 pF on the outputs, the gates driven apart
       behind probe sources; A0 at 10 Hz, GBW where the gain falls through 1
   * - SR
     - ota
     - transient in the hold, the gates stepped apart by the top plates' full-scale step,
       steepest slope of outp - outn over 2 ns
   * - Ron of phi2
     - ota
     - operating point, 10 uA into a hold-node switch
   * - Vaz, Vinj, phi2 delay
     - injection
     - the phase generator on a clock, from the hold's operating point through one track and
       one hold at zero input; Vaz at the end of the track, Vinj 400 ns after the hold edge
       less Vaz
   * - vs, vh
     - noise
     - .noise in the track (charge through the autozero switches on a copy of Cs) and in the
       hold (output, over the model's gain)

3. Fitted values and agreement
==============================

The bench runs the whole channel, with the sequencer's RTL, at DC inputs through 0.5 ohm from
0 to 150 mV in steps of 25 mV, one level a clock period from the first hold edge after the
wake (3.5 us). ks stays at 0 V and sw steps to minus the next level 20 ns after each read. The
held output is read 400 ns after each hold edge and compared with the model at the same
instant. The row model_agreement bounds the worst difference at 3 mV, output-referred. The
bench prints that difference alone and writes the fitted parameters with the model's and the
transistors' held outputs into ``model.json`` of its run folder. The datasheet, section 9,
lists them at each corner of a CI run.

At full scale the common-mode term of section 1 adds 1.8 to 2.2 mV to the held output, and
the finite A0 takes 1.6 to 1.8 mV off it (model bench, `signoff sim` at each corner at commit
178c840). Leaving either out would put the model about 2 mV
from the transistors.

The planted fault cf_wrong_unit draws both Cf units from a 20 um MIM, in the schematic and
the layout. The model follows the extraction. On the patched copy at tt its fitted gain moves
from 6.0129 to 6.6167 V/V and it still agrees with the transistors within 0.254 mV, while the
gain row fails at every corner (6.617 to 6.619 V/V). Both are `signoff sim` runs on the
patched copy, 2026-12-20.

4. Records
==========

Three records are too long for CI and are make targets. Each fit is one run of the model
bench at a corner, transistor channel included, and a fit that fails is written into the
records as failed. They are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Target
     - Record
   * - ``make model-linearity``
     - Model record: linearity, the held output at 1,000 inputs from 0 to 150 mV at each corner
   * - ``make model-spectrum``
     - Model record: spectrum of a slow ramp, the held samples of a ramp over 4,096 periods
       with the model's noise, less their line
   * - ``make model-calibration``
     - Model record: two-point calibration, gain and offset at 15 and 135 mV at each corner
   * - ``make model-records``
     - all three
