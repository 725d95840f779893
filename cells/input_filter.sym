v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 50 80 50 {}
L 4 -80 -10 -80 50 {}
L 4 80 -10 80 50 {}
B 5 -122.5 7.5 -117.5 12.5 {name=IN dir=inout}
L 7 -120 10 -80 10 {}
T {IN} -75 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=INF dir=inout}
L 7 80 10 120 10 {}
T {INF} 75 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
L 7 80 30 120 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 60 0 0 0.2 0.2 {}
