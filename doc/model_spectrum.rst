=====================================
Model record: spectrum of a slow ramp
=====================================

Every figure comes from the Python model, with the parameters that the model bench fitted at
each corner from block runs on the extracted core (capacitance only) and the other cells'
schematics. The runs are listed in section 2. This record is written by ``model/records.py``
(``make model-records``).

1. Spectrum
===========

The input ramps from 0 to 150 mV over 4096 clock periods, and sw moves on by its slope over the
400 ns from the hold edge to the read. Each held sample carries a Gaussian draw (seed 1) of the
model's input noise, the .noise terms of the sampled charge and of the hold, times the gain.
The straight line fitted to the held samples is taken out, and the rest is analysed with a Hann
window. The next table gives the rms of that rest, the rms that the noise terms predict, and
the largest line of the spectrum above its median, all at the output. The same draw alone, less
its line, puts its largest line 11.4 dB over the median.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rms less the line (uV)
     - Noise terms (uV rms)
     - Largest line over median (dB)
   * - tt
     - 413.2
     - 412.1
     - 11.4
   * - ss_cold
     - 347.3
     - 346.3
     - 11.4
   * - ff_hot
     - 471.6
     - 470.3
     - 11.4

.. image:: model_spectrum.png

2. Runs
=======

Each corner was fitted by one run of the model bench, listed in the next table with its commit,
date, CPU time and the model's worst difference from the transistor channel over its input
sweep (output-referred), or the reason the run failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Status
     - Commit
     - Date
     - CPU time (min)
     - Agreement (mV) or failure
   * - tt
     - ok
     - 178c840
     - 2026-12-20
     - 3.86
     - 0.0288
   * - ss_cold
     - ok
     - 178c840
     - 2026-12-20
     - 4.03
     - 0.0443
   * - ff_hot
     - ok
     - 178c840
     - 2026-12-20
     - 3.77
     - 0.0420
