v {xschem version=3.4.7 file_version=1.2 made by: tansel size preamp --spec specs/preamp.toml
}
G {}
K {type=subcircuit
format="@name @pinlist preamp"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcm dir=inout}
L 4 -80 80 -60 80 {}
T {vcm} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=drvp dir=out}
L 4 80 0 60 0 {}
T {drvp} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=drvn dir=out}
L 4 80 20 60 20 {}
T {drvn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=outp dir=out}
L 4 80 40 60 40 {}
T {outp} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=outn dir=out}
L 4 80 60 60 60 {}
T {outn} 55 54 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=clk dir=in}
L 4 -80 100 -60 100 {}
T {clk} -55 94 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -45 0 0 0.3 0.3 {hcenter=true}
