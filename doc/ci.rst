CI
==

.ci/run installs the package with its test extra, creates $HOME/.xschem,
runs ``signoff run signoff/preamp.toml`` whole, runs pytest and prints
signoff/pending and the wall time of each step. The times below come from one
run of .ci/run on a fresh clone with an empty HOME, on a machine with 8 cores.
Nothing is built from source yet, so the sign-off step only reads the
configuration and reports the missing netlist and layout.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time, 8 cores
   * - install
     - 5 s
   * - signoff preamp
     - under 1 s
   * - pytest
     - 1 s
