Bank steps with the ground returns and route inductance
=======================================================

Written by ``make bank-steps`` (``arlet/banks.py``) from a core_bank run on the
schematic at tt::

    signoff sim signoff/balance_core.toml core_bank --corner tt --schematic --out build/bank_steps

core_bank simulates every code of each bank with the bank's ground return in
series with that bank alone, once at the top level's estimates and once at zero.
Each bit's route estimate from ``make layout`` is then added in series with that
bit's branch, as the change it makes to that bit's admittance at the code. That
leaves out only the route's interaction with the shared return. The largest step
between adjacent codes is given in units of the bank's mean step, and must stay
under two.

The return estimates were 12.1 pH for C1, 12.1 pH for C2 and
15.2 pH for the termination, which core_bank carries in series with the
termination alone, and the route estimates, for bits 0 to 3 of each bank, 7.4, 5.0, 15.9, 3.8 pH; 7.4, 5.0, 15.9, 3.8 pH.

.. list-table::
   :header-rows: 1

   * - Bank
     - Return
     - Routes
     - Mean step (fF)
     - Largest step (LSB)
     - From code
   * - C1
     - zero
     - none
     - 24.78
     - 1.016
     - 13
   * - C1
     - estimated
     - none
     - 30.02
     - 1.136
     - 13
   * - C1
     - estimated
     - estimated
     - 31.15
     - 1.258
     - 11
   * - C2
     - zero
     - none
     - 24.78
     - 1.016
     - 13
   * - C2
     - estimated
     - none
     - 30.02
     - 1.136
     - 13
   * - C2
     - estimated
     - estimated
     - 31.15
     - 1.258
     - 11
