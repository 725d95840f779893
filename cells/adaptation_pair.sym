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
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VSS dir=inout}
L 7 -120 10 -80 10 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=FG dir=inout}
L 7 -120 30 -80 30 {}
T {FG} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=OUT dir=inout}
L 7 -120 50 -80 50 {}
T {OUT} -75 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VREF dir=in}
L 7 -120 70 -80 70 {}
T {VREF} -75 64 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=IREP dir=in}
L 7 80 10 120 10 {}
T {IREP} 75 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=TRIM0 dir=in}
L 7 80 30 120 30 {}
T {TRIM0} 75 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=TRIM1 dir=in}
L 7 80 50 120 50 {}
T {TRIM1} 75 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=BOOST dir=in}
L 7 80 70 120 70 {}
T {BOOST} 75 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=BOOST_FULL dir=in}
L 7 80 90 120 90 {}
T {BOOST_FULL} 75 84 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 120 0 0 0.2 0.2 {}
