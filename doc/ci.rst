CI
==

.ci/run installs the package with its test extra, creates $HOME/.xschem,
builds the fourteen lookup tables with ``make lut``, sizes the preamp with
``make size``, which also sizes the trim DAC, draws the preamp's layout from the
committed netlist and checks its structure with ``make layout`` and ``make
structure`` (the layout step), runs ``signoff run signoff/preamp.toml`` whole,
then ``signoff run signoff/trimdac.toml`` whole (the trimdac step), runs pytest
and prints signoff/pending and the wall time of each step. The sign-off step checks DRC,
LVS and the LEF abstract, extracts both cells, runs every bench on the
extracted netlists at tt, ss_hot and ff_cold and the mismatch benches at 40
samples at tt, and then runs each planted fault, which is most of its time.

Step times
----------

The times below come from three runs of .ci/run on 2026-12-23, each on a fresh
clone with an empty HOME on a machine with 8 cores. The first ran on all 8
cores at commit beb51d8, before the trim DAC had a step. The second ran at
commit 78a111a, which changes only comments of the psrr and cmrr benches, and
the third at commit f11e04e, with the trim DAC sized, drawn and signed off on
its layout. The second and third ran under ``taskset -c 0,1``, so that every
process shared two cores. All three ended in SIGNOFF PASS for each block run
and with pytest green. Other simulations ran on the machine during the first
two runs, during the second mostly pinned to the other six cores, so those
columns may read a little long.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, beb51d8
     - 2 cores, 78a111a
     - 2 cores, f11e04e
   * - install
     - 4 s
     - 4 s
     - 5 s
   * - lut
     - 15 s
     - 43 s
     - 47 s
   * - size
     - 9 s
     - 9 s
     - 64 s
   * - layout
     - 1 s
     - 2 s
     - 3 s
   * - signoff preamp
     - 843 s
     - 1357 s
     - 1404 s
   * - trimdac
     - no step
     - no step
     - 992 s
   * - pytest
     - 73 s
     - 74 s
     - 130 s
   * - whole run
     - 945 s
     - 1489 s
     - 2645 s

On all cores the preamp's sign-off step spent 190 s on the spec rows and 653 s
on the faults, and on two cores 677 s and 680 s. signoff runs the faults side
by side with one core each, so the chopper_phases_swapped fault, which repeats
the offset bench's 40 transients one after another at about 17 s each, sets
the length of the preamp's fault stage. The offset bench was cut from 54 us at
a 2 ns step to 28 us at a 10 ns step for this reason, and it still runs all 40
samples (see the preamp document, Mismatch benches).

The trim DAC's step spent 338 s on its 120 linearity runs and 654 s on its two
faults on two cores, where tap_pair_swapped repeats the 120 runs. On all cores,
``signoff run signoff/trimdac.toml`` in the working tree at commit db97408,
which holds the same configuration, took 286 s, 103 s of them on the spec rows
and 182 s on the faults. The size step grew by the trim DAC's sizing and check
run, and the pytest step by its tests. The two-core run took 44 minutes, under
the 50 at which transients would have to be shortened, so none was.

The pytest step is mostly the second-source checks of doc/lut.rst, each of
which loads the model library in a fresh ngspice run, and the sizing tests,
several of which run the sizing into a scratch folder. The size step is the
sizing of both blocks and their check runs at tt. The prediction test reads
the netlist that it writes, and tests/test_size.py compares that netlist with
the committed one.
