CI
==

.ci/run installs the package with its test extra, creates $HOME/.xschem,
builds the fourteen lookup tables with ``make lut``, runs
``signoff run signoff/preamp.toml`` whole, runs pytest and prints
signoff/pending and the wall time of each step. The times below come from one
run of .ci/run on a fresh clone with an empty HOME, on a machine with 8 cores.
The preamp netlist and layout are not built yet, so the sign-off step only
reads the configuration and reports the missing netlist and layout.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time, 8 cores
   * - install
     - 7 s
   * - lut
     - 35 s
   * - signoff preamp
     - 1 s
   * - pytest
     - 79 s

The pytest step is mostly the second-source checks of doc/lut.rst, each of
which loads the model library in a fresh ngspice run.
