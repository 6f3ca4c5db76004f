Lookup tables
=============

The sizing of both blocks reads gm/ID tables of the two 3.3 V devices,
nfet_g5v0d10v5 and pfet_g5v0d10v5, which TANSEL sweeps itself in ngspice from
the kit's combined model library. The tables are built, not committed. CI
builds all fourteen before the sign-off step.

Building the tables
-------------------

The client's command builds every table::

    tansel lut build --device nfet_g5v0d10v5 --device pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs

``make lut`` runs the same command. Each device and corner is one ngspice
process that loads libs.tech/combined/sky130.lib.spice from ``$PDK_ROOT`` once
and runs the whole sweep from one control block. All thirteen lengths sit in
that one deck as parallel devices on shared gate, drain and bulk sources, each
with its own zero-volt sense source, so the model bins are chosen once at
parse time. The processes run side by side, one ngspice thread each, up to
``--jobs`` at once (the core count by default). One line is printed for each
finished table with its time.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--device``
     - none, required
     - a device to sweep, given once per device
   * - ``--corners``
     - tt,ss,ff,sf,fs
     - process corners, mapped onto tables as below
   * - ``--jobs``
     - core count
     - ngspice processes side by side
   * - ``--out``
     - build/lut
     - folder that receives DEVICE/CORNER.npz
   * - ``--lengths``
     - the full grid
     - L grid in um, for reduced tables
   * - ``--vgs-step``
     - 0.025
     - VGS step in V, for reduced tables

Each corner name gives one or two tables.

.. list-table::
   :header-rows: 1

   * - Corner name
     - Tables
     - Process and temperature
   * - tt
     - tt
     - tt at 27 C
   * - ss
     - ss_hot, ss_cold
     - ss at 125 C and at -40 C
   * - ff
     - ff_cold, ff_hot
     - ff at -40 C and at 125 C
   * - sf
     - sf
     - sf at 27 C
   * - fs
     - fs
     - fs at 27 C

Grid and contents
-----------------

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.5 0.6 0.8 1 1.5 2 3 4 6 8 12 16 20 um
   * - VGS
     - 0 to 3.3 V in 25 mV steps
   * - VDS
     - 0 0.05 0.1 0.3 0.6 1.0 1.65 2.5 3.3 V
   * - VSB
     - 0 0.5 1.0 1.5 2.0 V

The devices are swept at W = 10 um with one finger, and every quantity that
scales with width is stored per um. The pfet is swept with the same
magnitudes, and its table holds magnitudes too, so that both devices are read
alike. The axes are terminal voltages. Each point holds the quantities below.

.. list-table::
   :header-rows: 1

   * - Array
     - Unit
     - Meaning
   * - id
     - A/um
     - drain current
   * - gm, gds, gmb
     - S/um
     - transconductance, output conductance, body transconductance
   * - vth, vdsat
     - V
     - threshold and saturation voltage as the model reports them
   * - cgg
     - F/um
     - total gate capacitance, intrinsic plus the three overlap terms
   * - cgs, cgd
     - F/um
     - gate-source and gate-drain capacitance, intrinsic plus overlap
   * - cdd
     - F/um
     - drain capacitance, intrinsic plus overlap plus the junction term at the kit's default drain area
   * - noise
     - A²/Hz/um
     - drain current noise density at 1 kHz, 100 kHz and 10 MHz

ngspice reports BSIM4's intrinsic capacitances without the overlap terms and
gives cgs and cgd as derivatives of the gate charge, which are negative. The
table adds cgso, cgdo and cgbo and flips those signs. A test holds the gate
capacitance so formed against the gate current of an .ac run (below).

Noise is swept at VSB = 0, VDS = 1.65 V and every fourth VGS point, by an
.noise run per point and length with a current-controlled voltage source on
the device's sense source as the output. Besides the arrays, each file holds
its axes, the device and corner names, the process and temperature, the model
library's path, the ngspice version and the command that wrote it. A table is
written under a temporary name and renamed when complete, so a failed build
leaves no table behind. The work folder of a failed run stays under
build/lut/work with its deck and ngspice log.

Reading the tables
------------------

``tansel.lut.table.Library`` opens build/lut, and ``Library.table(device,
corner)`` returns one table. A table answers at exact grid lengths only and
interpolates linearly in VDS and VSB between grid points. Currents and
conductances are interpolated in their logarithm, the rest linearly.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``at_gm_id(length, gm_id, vds, vsb)``
     - the operating point per um at that gm/ID, on the crossing nearest strong inversion
   * - ``at_vgs(length, vgs, vds, vsb)``
     - the operating point per um at that VGS
   * - ``switch_gds(length, vgs, vsb)``
     - gds per um at VDS = 0, for a switch
   * - ``noise(length, frequency, gm_id=..., vgs=...)``
     - drain noise density per um at VDS = 1.65 V, VSB = 0
   * - ``scale(point, width, fingers)``
     - the operating point of a whole device

``tansel lut lookup`` prints one scaled operating point from the command line.

Each request that the tables cannot answer is refused with its own error.

.. list-table::
   :header-rows: 1

   * - Error
     - Raised when
   * - OffGridLength
     - L is not a grid point, since interpolating BSIM bins across L is where most sizing errors come from
   * - NoTable
     - no table exists for the device and corner
   * - GmIdOutOfRange
     - gm/ID is above the table's peak or below its value at VGS = 3.3 V
   * - SwitchByGmId
     - a gm/ID lookup asks for VDS below 0.05 V, where a device is a switch and is read by gds
   * - NarrowFinger
     - a finger is narrower than 4 um, where VGS moves 40 to 85 mV from the table (design review R11)
   * - NoNoise
     - a noise lookup meets a table without noise arrays
   * - OffGridFrequency
     - a noise lookup asks for a frequency the table does not hold
   * - BiasOutOfRange
     - VGS, VDS or VSB lies outside the axes
   * - GarbledTable
     - a file is unreadable, lacks an array, holds a non-finite value, or holds another device or corner than its name says

Checks against a second source
------------------------------

tests/test_lut_second_source.py compares the tables with ngspice runs that do
not pass through the sweep. Each case runs on the reduced tables, the full tt
tables that CI builds, or both.

.. list-table::
   :header-rows: 1

   * - Check
     - Second source
     - Tolerance
   * - gm/ID of each device at one point
     - ID from two .op runs 10 mV apart in VGS
     - 3%
   * - ID, gm and gds at VSB = 1.0 V (design review R1)
     - .op of the same device
     - 1%
   * - cgg of each device at one point
     - imaginary part of the gate current in an .ac run at 1 MHz
     - 2%
   * - nfet drain noise at 100 kHz
     - 4kT·1.5·gm from the table's gm plus the table's 1 kHz flicker term scaled by f to the power -0.89, the kit's ef
     - 25%

The noise check is made on the nfet only. The kit's pfet_g5v0d10v5 has a
drain thermal noise well below 4kT·gm, so no textbook γ serves as its second
source. The run ``python3 studies/lut_noise_factor.py`` on the tables that
``make lut`` built read the drain noise at 10 MHz over 4kT·gm at VDS = 1.65 V
as 1.19 to 1.48 for the nfet at L = 8 um and 0.45 to 0.64 for the pfet at L = 1
and 8 um, at tt and ss_hot and gm/ID of 6, 10 and 13. The pfet cards carry
tnoia = 1.5 and tnoib = 3.5, BSIM4's defaults, where every nfet card carries
7.5e6 and 7.2e6. The input pair's thermal noise is lower than a γ of 2/3
would predict, and the noise budget reads it from the tables.

The same run prints the highest gm/ID that the devices reach at L = 1 um. It
is 18.7 for the nfet and 22.4 for the pfet at tt, about 14.1 and 16.9 at 125 C
and about 24.0 and 28.8 at -40 C, so a gm/ID of 18 for the input pair at tt
cannot be held at ss_hot.

Reduced tables
--------------

tests/cases/lut holds tt tables of both devices at L = 1 and 8 um with VGS in
100 mV steps, written by ``make lut-cases``. The unit tests read them, so that
most tests run without building the full tables.
