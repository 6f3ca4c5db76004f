Preamp
======

Design
------

The preamp is an input chopper, a fully differential amplifier with a PMOS
input pair and degenerated NMOS loads, and an output chopper, driven by the
non-overlapping phases of an on-block clock generator. Of these, only the clock
generator is drawn so far, as a netlist. The amplifier, the choppers, the bias,
the CMFB and the layout are not built yet and stand on the pending list.

Clock generator
---------------

design/preamp/clockgen.spice holds the subcircuit ``clockgen``. Two
cross-coupled NAND gates each feed the other through a chain of four slow
inverters (L = 2 um), and an inverter pair after each chain gives the phase and
its complement. Every device is a thick-oxide nfet_g5v0d10v5 or pfet_g5v0d10v5.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - 500 kHz square wave, 0 to vdd
   * - ph1, ph1b
     - output
     - first phase, high while clk is low, and its complement
   * - ph2, ph2b
     - output
     - second phase, high while clk is high, and its complement
   * - vdd, vss
     - supply
     - as the preamp

The gap between the phases was simulated on the clock generator alone with
200 fF on each output, outside signoff, with studies/clockgen_gap.sp run as
``ngspice -b studies/clockgen_gap.sp`` from the project's root. The ss and ff
figures come from copies of that deck with the library section, supply,
clock amplitude, temperature and threshold of each corner changed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap, ph1 falling to ph2 rising
     - Gap, ph2 falling to ph1 rising
   * - tt, 3.3 V, 27 C
     - 2.81 ns
     - 2.81 ns
   * - ss, 3.0 V, 125 C
     - 4.47 ns
     - 4.47 ns
   * - ff, 3.6 V, -40 C
     - 1.85 ns
     - 1.84 ns

The nonoverlap row asks for 1 to 50 ns. It is not met yet in signoff terms,
because the clock bench, the whole preamp netlist and its extracted layout do
not exist yet.
