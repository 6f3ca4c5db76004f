CI
==

.ci/run installs the package with its test extra, creates $HOME/.xschem,
builds the fourteen lookup tables with ``make lut``, sizes the preamp with
``make size``, draws its layout from the committed netlist and checks its
structure with ``make layout`` and ``make structure`` (the layout step), runs
``signoff run signoff/preamp.toml`` whole, runs pytest and prints signoff/pending and the wall time of each step.
The sign-off step checks DRC, LVS and the LEF abstract, extracts both cells and
runs every bench on the extracted netlists at tt, ss_hot and ff_cold, which is
most of its time. The times below come from one run of .ci/run on a fresh
clone with an empty HOME, on a machine with 8 cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time, 8 cores
   * - install
     - 7 s
   * - lut
     - 26 s
   * - size
     - 18 s
   * - layout
     - 2 s
   * - signoff preamp
     - 243 s
   * - pytest
     - 101 s

The pytest step is mostly the second-source checks of doc/lut.rst, each of
which loads the model library in a fresh ngspice run, and the sizing tests,
several of which run the sizing into a scratch folder. The size step is the
sizing itself, about 15 s, and its check run at tt. The prediction test reads
the netlist that it writes, and tests/test_size.py compares that netlist with
the committed one.
