# TANSEL

TANSEL sizes, draws and signs off the first stage of a chopper-stabilised readout for a capacitive accelerometer (preamp) and the 6-bit resistor-string DAC that sets its two offset-trim voltages (trimdac), on the SKY130 3.3 V devices nfet_g5v0d10v5, pfet_g5v0d10v5 and res_xhigh_po. The preamp is a dual-chopper open-loop amplifier with a PMOS input pair, degenerated NMOS loads and a resistive gain setting of 20 dB. Each step of the flow is a command of the `tansel` CLI.

## Set-up

The machine needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, xschem, and the sign-off command `signoff`, which the project needs and does not ship.

Run the main job (install, lookup tables, sign-off of every block, tests) on a fresh machine:

    bash .ci/run

Pass the tests alone:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Lookup tables

`tansel lut build --device nfet_g5v0d10v5 --device pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs` (also `make lut`) sweeps both devices in ngspice and writes fourteen gm/ID tables to build/lut/DEVICE/CORNER.npz. `tansel lut lookup` prints one device's operating point from them. doc/lut.rst describes the grid, the lookup library and its errors.

## Sign-off

`tansel signoff preamp` runs `signoff run signoff/preamp.toml` and shows its table. Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which names every row, cell, bench, view and fault of the specification that is not met or not built yet.

## Preamp

design/preamp/preamp.spice is the preamp, sized by hand, and benches/preamp/ holds the ac, noise, supply, clock, cmfb, cmfb_unloaded and bridge benches that signoff runs at tt, ss_hot and ff_cold. `signoff sim signoff/preamp.toml BENCH --schematic` runs one bench on the schematic. `make studies` runs the clock-generator and sensor studies, and `python3 studies/corner_sweep.py BENCH FIGURES` runs a bench at 45 process, temperature and supply combinations. doc/preamp.rst gives the design, its figures and the runs that made them.

## State

The lookup tables and the preamp netlist with its benches exist, and every specification row built so far is met on the schematic at three corners. The layout is not built yet, so the drc, lvs, pex, lef and spec checks of signoff fail on the missing layout and stand open on their pending rows.
