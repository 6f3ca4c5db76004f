v {xschem version=3.4.7 file_version=1.2 made by: tansel size trimdac --bits 6 --range 0.3
}
G {}
K {type=subcircuit
format="@name @pinlist trimdac"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 280 {}
L 4 60 280 -60 280 {}
L 4 -60 280 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=codep[5] dir=in}
L 4 -80 40 -60 40 {}
T {codep[5]} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=codep[4] dir=in}
L 4 -80 60 -60 60 {}
T {codep[4]} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=codep[3] dir=in}
L 4 -80 80 -60 80 {}
T {codep[3]} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=codep[2] dir=in}
L 4 -80 100 -60 100 {}
T {codep[2]} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=codep[1] dir=in}
L 4 -80 120 -60 120 {}
T {codep[1]} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=codep[0] dir=in}
L 4 -80 140 -60 140 {}
T {codep[0]} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=coden[5] dir=in}
L 4 -80 160 -60 160 {}
T {coden[5]} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=coden[4] dir=in}
L 4 -80 180 -60 180 {}
T {coden[4]} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=coden[3] dir=in}
L 4 -80 200 -60 200 {}
T {coden[3]} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=coden[2] dir=in}
L 4 -80 220 -60 220 {}
T {coden[2]} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=coden[1] dir=in}
L 4 -80 240 -60 240 {}
T {coden[1]} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=coden[0] dir=in}
L 4 -80 260 -60 260 {}
T {coden[0]} -55 254 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vtunep dir=out}
L 4 80 0 60 0 {}
T {vtunep} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vtunen dir=out}
L 4 80 20 60 20 {}
T {vtunen} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 285 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -45 0 0 0.3 0.3 {hcenter=true}
