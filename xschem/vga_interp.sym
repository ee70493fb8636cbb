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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcp dir=inout}
L 4 -120 40 -100 40 {}
T {vcp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vcn dir=inout}
L 4 -120 60 -100 60 {}
T {vcn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=nb dir=inout}
L 4 -120 80 -100 80 {}
T {nb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=np dir=inout}
L 4 -120 100 -100 100 {}
T {np} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=i0 dir=inout}
L 4 100 0 120 0 {}
T {i0} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=i1 dir=inout}
L 4 100 20 120 20 {}
T {i1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=i2 dir=inout}
L 4 100 40 120 40 {}
T {i2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=i3 dir=inout}
L 4 100 60 120 60 {}
T {i3} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=i4 dir=inout}
L 4 100 80 120 80 {}
T {i4} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=i5 dir=inout}
L 4 100 100 120 100 {}
T {i5} 95 94 0 1 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -45 0 0 0.3 0.3 {}
