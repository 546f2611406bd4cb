Bank steps with the route inductance
====================================

Written by ``make bank-steps`` (``arlet/banks.py``) from a core_bank run on the
schematic at tt::

    signoff sim signoff/balance_core.toml core_bank --corner tt --schematic --out build/bank_steps

Each bit's route estimate from ``make layout`` is added in series with that
bit's branch, which is exact for branches in parallel at the bank node. The
largest step between adjacent codes is given in units of the bank's mean step.
The route estimates were, for bits 0 to 3 of each bank, 7.4, 5.0, 15.9, 3.8 pH; 7.4, 5.0, 15.9, 3.8 pH.

.. list-table::
   :header-rows: 1

   * - Bank
     - Routes
     - Mean step (fF)
     - Largest step (LSB)
     - From code
   * - C1
     - none
     - 24.78
     - 1.016
     - 13
   * - C1
     - estimated
     - 25.72
     - 1.207
     - 11
   * - C2
     - none
     - 24.78
     - 1.016
     - 13
   * - C2
     - estimated
     - 25.72
     - 1.207
     - 3
