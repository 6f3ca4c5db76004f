# TANSEL

TANSEL sizes, draws and signs off the first stage of a chopper-stabilised readout for a capacitive accelerometer (preamp) and the 6-bit resistor-string DAC that sets its two offset-trim voltages (trimdac), on the SKY130 3.3 V devices nfet_g5v0d10v5, pfet_g5v0d10v5 and res_xhigh_po. The preamp is a dual-chopper open-loop amplifier with a PMOS input pair, degenerated NMOS loads and a resistive gain setting of 20 dB. Each step of the flow is a command of the `tansel` CLI.

## Set-up

The machine needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, xschem, and the sign-off command `signoff`, which the project needs and does not ship.

Run the main job on a fresh machine. It installs the package, builds the lookup tables, sizes the preamp and draws its layout from source, runs `signoff run signoff/preamp.toml` whole (DRC, LVS, extraction and every bench on the extracted netlist) and runs the tests:

    bash .ci/run

Pass the tests alone:

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

## Lookup tables

`tansel lut build --device nfet_g5v0d10v5 --device pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs` (also `make lut`) sweeps both devices in ngspice and writes fourteen gm/ID tables to build/lut/DEVICE/CORNER.npz. `tansel lut lookup` prints one device's operating point from them. doc/lut.rst describes the grid, the lookup library and its errors.

## Sign-off

`tansel signoff preamp` runs `signoff run signoff/preamp.toml` and shows its table. Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which names every row, cell, bench, view and fault of the specification that is not met or not built yet.

## Preamp

`tansel size preamp --spec specs/preamp.toml` (also `make size`) sizes the preamp from the design targets in specs/preamp.toml, the limits in signoff/preamp.limits.toml and the lookup tables. It writes the netlist, an xschem schematic, a sizing report and its predictions to build/design/preamp/, then runs ngspice at tt and prints each prediction beside the simulated figure. It also writes the block's xschem symbol, preamp.sym, beside the schematic. `make update` copies the netlist, schematic and symbols to design/preamp/, which the layout and signoff read. `tansel predict preamp` (also `make predict`) is the prediction test, which fails when a device or the block strays from its prediction. `tansel layout preamp` (also `make layout`) draws design/preamp/preamp.spice with Magic's device generators and klayout.db and writes build/gds/preamp.gds, build/gds/preamp_core.gds and their LEF abstracts in build/views/preamp/; `make floorplan` renders doc/figures/preamp_floorplan.png from it. `tansel structure preamp` (also `make structure`) checks the layout's deep n-well, its p+ ring, the input pair's common centroid and its dummies, and that each reset switch is present in an n-well apart from the input pair's. benches/preamp/ holds the ac, noise, supply, clock, cmfb, cmfb_unloaded, bridge and startup benches that signoff runs at tt, ss_hot and ff_cold, and the offset, psrr and cmrr benches that it runs at 40 mismatch samples at tt. `python3 studies/mismatch_summary.py build/signoff/preamp/spec/BENCH` prints the mean, spread and extremes of a mismatch bench's figures. `signoff sim signoff/preamp.toml BENCH --schematic` runs one bench on the schematic, and without `--schematic` on the extracted layout. `make studies` runs the clock-generator and sensor studies, and `python3 studies/corner_sweep.py BENCH FIGURES` runs a bench at 45 process, temperature and supply combinations. `python3 studies/gain_spread.py --parts` runs the offset bench with one device group's mismatch at a time, and studies/mismatch_scaling.py, studies/default_search_scan.py and studies/chopper_fault_drive.py repeat the other runs that doc/preamp.rst quotes. doc/preamp.rst gives the design, its figures and the runs that made them.

## Trim DAC

`tansel size trimdac --bits 6 --range 0.3` (also part of `make size`) sizes the resistor-string DAC from its code width, the span of its string at tt, the design targets in specs/trimdac.toml and the limits in signoff/trimdac.limits.toml. It chooses the unit resistor from the kit's res_xhigh_po mismatch terms, the end resistors from the span and the tree's switches from the settling of a full-scale code step, and writes the netlist, an xschem schematic and symbol, a sizing report and its predictions to build/design/trimdac/. It then runs ngspice at tt and prints the unit resistance, LSB, span, spread of DNL over six mismatch samples and settling time beside their predictions. `make update` copies the netlist, schematic and symbol to design/trimdac/. `tansel predict trimdac` is its prediction test, which fails when a figure strays more than 15% from its prediction. benches/trimdac/linearity.sp sweeps all 64 codes of both outputs in one dc analysis, and `signoff run signoff/trimdac.toml` checks the DAC's layout and runs the bench at 40 mismatch samples at tt, ss_hot and ff_cold on the extracted netlist. `tansel layout trimdac` (also part of `make layout`) draws design/trimdac/trimdac.spice with the preamp's flow and writes build/gds/trimdac.gds and build/views/trimdac/trimdac.lef, and `tansel structure trimdac` checks the dummy at each end of the string and the units' order. studies/trimdac_settling.sp, run by `make studies`, times a full-scale code step into 1 pF. doc/trimdac.rst gives the design, its figures and the runs that made them.

## State

The lookup tables, the sizing tool with its prediction test, the preamp netlist it writes, its layout and its benches exist. The layout is clean in DRC, matches its schematic in LVS, every specification row is met after extraction at tt, ss_hot and ff_cold and over 40 mismatch samples, and every planted fault is caught, so `signoff run signoff/preamp.toml` ends in SIGNOFF PASS. The trim DAC is sized and drawn, clean in DRC and LVS, meets its DNL and INL rows after extraction at every corner over 40 mismatch samples and catches its two planted faults, so `signoff run signoff/trimdac.toml` ends in SIGNOFF PASS. What stays open is listed in signoff/pending: the views and verify commands, the benches and views not built yet, and the listed misses.
