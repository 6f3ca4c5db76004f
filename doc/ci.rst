CI
==

.ci/run installs the package with its test extra, creates $HOME/.xschem,
builds the fourteen lookup tables with ``make lut``, runs
``signoff run signoff/preamp.toml`` whole, runs pytest and prints
signoff/pending and the wall time of each step. The times below come from one
run of .ci/run on a fresh clone with an empty HOME, on a machine with 8 cores.
The preamp has a netlist and benches but no layout yet. signoff runs no bench
while the layout is missing, so the sign-off step only reads the configuration
and reports the missing layout. The benches are run by hand with
``signoff sim`` (doc/preamp.rst) and are not part of CI yet.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time, 8 cores
   * - install
     - 6 s
   * - lut
     - 23 s
   * - signoff preamp
     - 1 s
   * - pytest
     - 66 s

The pytest step is mostly the second-source checks of doc/lut.rst, each of
which loads the model library in a fresh ngspice run.
