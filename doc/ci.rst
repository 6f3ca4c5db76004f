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

The times below come from four runs of .ci/run, each on a fresh clone with an
empty HOME on a machine with 8 cores, and all ended in SIGNOFF PASS for each
block and with pytest green. The run at commit 2a4e57b, after the outputs'
common mode moved to 0.4·vdd, had all 8 cores with nothing else running. The
run at commit af29ba9 ran under ``taskset -c 0,1``, so that every process
shared two cores, while sweeps of the startup bench ran on the other six. The run at commit c7d0af0, which changes only the
preamp document, had all 8 cores with nothing else running. The run at commit
0123818, after the bias was resized for the chopped gain's spread, had all 8
cores, with a few schematic runs of the budget benches beside its spec rows.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, 2a4e57b
     - 8 cores, 0123818
     - 8 cores, c7d0af0
     - 2 cores, af29ba9
   * - install
     - 5 s
     - 6 s
     - 6 s
     - 7 s
   * - lut
     - 12 s
     - 24 s
     - 18 s
     - 60 s
   * - size
     - 35 s
     - 71 s
     - 65 s
     - 71 s
   * - layout
     - 4 s
     - 5 s
     - 4 s
     - 4 s
   * - signoff preamp
     - 1077 s
     - 2400 s
     - 1649 s
     - 2970 s
   * - trimdac
     - 249 s
     - 396 s
     - 329 s
     - 1492 s
   * - pytest
     - 166 s
     - 325 s
     - 254 s
     - 307 s
   * - whole run
     - 1548 s
     - 3227 s
     - 2325 s
     - 4911 s

At commit 2a4e57b the run took 26 minutes. The preamp's sign-off step spent
356 s on the spec rows and 722 s on the faults, and pytest ran 447 tests with
4 strict xfails. At commit 0123818 the run took 54 minutes, 6 under the hour,
with other runs beside it. The preamp's
sign-off step spent 968 s on the spec rows and 1430 s on the faults. The
resized bias draws more fingers, so the extracted netlist is larger and each
transient longer, and the faults stage runs eight entries, one more than
before, since chopper_phases_swapped is held by the sensitivity row as well.
At commit c7d0af0 the run took 39 minutes. The preamp's sign-off step spent
638 s on the spec rows and 1010 s on the faults. The faults stage is about as
long as on two cores, because the chopper_phases_swapped fault repeats the
offset bench's 40 transients two at a time and sets its length. The trim DAC's
step spent 114 s on its linearity runs and 215 s on its faults.

On two cores, at commit af29ba9, the run took 82 minutes, over the 60 that CI allows. It was not repeated after the resize, which makes it longer still. The
preamp's sign-off step is the longest. It spent 1842 s on the spec rows and
1127 s on the faults, which signoff runs side by side. The spec rows' runs
add up to 3511 s of run time, most of it in the offset bench's 40 transients
(1082 s) and the startup, bridge and clock transients at three corners (801,
588 and 504 s). The faults stage is as long as the chopper_phases_swapped
fault, which repeats the 40 offset transients (1099 s), beside
reset_switch_removed, which repeats the startup bench (749 s). The trim DAC's
step spent 596 s on its 120 linearity runs and 896 s on its two faults.

Every transient of the preamp simulates the clock band's 218 transistors,
which made each about three times as long as before the sense bias (17 s for
an offset sample then, 35 to 60 s for the 28 us bench with the sense bias and
other runs beside it). The offset bench was therefore cut from 28 to 14 us and
the clock bench from 6 to 4.5 us, with all 40 samples kept (see the preamp
document, Mismatch benches). Without fewer samples, the two-core run would
shorten most where the clock bench takes its 0.1 ns step over the whole run,
and where the startup bench runs its 170 us, which the start_us row's
definition fixes. A counter of fewer transistors would shorten every
transient. None of these was tried.

The pytest step is mostly the second-source checks of doc/lut.rst, each of
which loads the model library in a fresh ngspice run, the sizing tests,
several of which run the sizing into a scratch folder, and the startup bench at
ss, -40 C and 3.0 V on the schematic. The size step is the sizing of both
blocks and their check runs at tt. The prediction test reads the netlist that
it writes, and tests/test_size.py compares that netlist with the committed one.
