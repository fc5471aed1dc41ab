=======================
Model record: linearity
=======================

Every figure comes from the Python model, with the parameters that the model bench fitted at
each corner from block runs on the extracted core (capacitance only) and the other cells'
schematics. The runs are listed in section 2. This record is written by ``model/records.py``
(``make model-records``).

1. Linearity
============

The model was read at 1,000 inputs from 0 to 150 mV, 400 ns after the hold edge, with ks at 0 V
and sw at minus the input, as in the gain bench. The next table gives the straight line fitted
to the held output and the largest deviation from it, output-referred.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Offset (mV)
     - Largest deviation (uV)
     - At input (mV)
   * - tt
     - 6.01294
     - 0.0554
     - -0.027
     - 150.00
   * - ss_cold
     - 6.01121
     - 0.0373
     - -0.288
     - 150.00
   * - ff_hot
     - 6.01508
     - 0.0823
     - -0.001
     - 150.00

.. image:: model_linearity.png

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
