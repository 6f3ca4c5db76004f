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

## State

The lookup tables (doc/lut.rst) and the clock generator netlist of the preamp (doc/preamp.rst) exist. The amplifier, choppers, benches and layout are not built yet. The sign-off configuration names the layout, schematic, LEF and symbol paths where they will be written, so its drc, lvs, pex, lef, rebuilt and spec checks fail on the missing files and stand open on their pending rows.
