v {xschem version=3.4.7 file_version=1.2 made by: tansel size preamp --spec specs/preamp.toml
}
G {}
K {type=subcircuit
format="@name @pinlist clockgen"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ph1 dir=out}
L 4 80 0 60 0 {}
T {ph1} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=ph1b dir=out}
L 4 80 20 60 20 {}
T {ph1b} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ph2 dir=out}
L 4 80 40 60 40 {}
T {ph2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=ph2b dir=out}
L 4 80 60 60 60 {}
T {ph2b} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=drive1 dir=out}
L 4 80 80 60 80 {}
T {drive1} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=drive1b dir=out}
L 4 80 100 60 100 {}
T {drive1b} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=drive2 dir=out}
L 4 80 120 60 120 {}
T {drive2} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=drive2b dir=out}
L 4 80 140 60 140 {}
T {drive2b} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=reset dir=out}
L 4 80 160 60 160 {}
T {reset} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=resetb dir=out}
L 4 80 180 60 180 {}
T {resetb} 55 174 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
T {@symname} 0 205 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -45 0 0 0.3 0.3 {hcenter=true}
