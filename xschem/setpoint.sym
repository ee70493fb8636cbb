v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbg dir=inout}
L 4 -120 40 -100 40 {}
T {vbg} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=nb dir=inout}
L 4 -120 60 -100 60 {}
T {nb} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sel0 dir=inout}
L 4 -120 80 -100 80 {}
T {sel0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sel1 dir=inout}
L 4 -120 100 -100 100 {}
T {sel1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sel2 dir=inout}
L 4 -120 120 -100 120 {}
T {sel2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=sel3 dir=inout}
L 4 -120 140 -100 140 {}
T {sel3} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=sel4 dir=inout}
L 4 -120 160 -100 160 {}
T {sel4} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=sel5 dir=inout}
L 4 -120 180 -100 180 {}
T {sel5} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=sel6 dir=inout}
L 4 -120 200 -100 200 {}
T {sel6} -95 194 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=sel7 dir=inout}
L 4 100 0 120 0 {}
T {sel7} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sel8 dir=inout}
L 4 100 20 120 20 {}
T {sel8} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=sel9 dir=inout}
L 4 100 40 120 40 {}
T {sel9} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=sel10 dir=inout}
L 4 100 60 120 60 {}
T {sel10} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=sel11 dir=inout}
L 4 100 80 120 80 {}
T {sel11} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=sel12 dir=inout}
L 4 100 100 120 100 {}
T {sel12} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=sel13 dir=inout}
L 4 100 120 120 120 {}
T {sel13} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=sel14 dir=inout}
L 4 100 140 120 140 {}
T {sel14} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=sel15 dir=inout}
L 4 100 160 120 160 {}
T {sel15} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=spp dir=inout}
L 4 100 180 120 180 {}
T {spp} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=spn dir=inout}
L 4 100 200 120 200 {}
T {spn} 95 194 0 1 0.2 0.2 {}
T {@symname} -100 225 0 0 0.3 0.3 {}
T {@name} -100 -45 0 0 0.3 0.3 {}
