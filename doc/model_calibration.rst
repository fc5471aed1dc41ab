===================================
Model record: two-point calibration
===================================

Every figure comes from the Python model, with the parameters that the model bench fitted at
each corner from block runs on the extracted core (capacitance only) and the other cells'
schematics. The runs are listed in section 2. This record is written by ``model/records.py``
(``make model-records``).

1. Calibration
==============

Gain and offset are taken from the model's held output at 15 mV and 135 mV, 400 ns after the
hold edge. The offset is given at the output and referred to the input. The residual is the
largest error of the calibrated reading, (held output - offset)/gain against the input, over
1,000 inputs from 0 to 150 mV. The next table lists them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Offset (mV, output)
     - Offset (mV, input)
     - Residual (uV, input)
   * - tt
     - 6.01294
     - 0.0554
     - 0.00922
     - 0.004
   * - ss_cold
     - 6.01121
     - 0.0372
     - 0.00619
     - 0.034
   * - ff_hot
     - 6.01508
     - 0.0823
     - 0.01368
     - 0.000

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
