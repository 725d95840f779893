v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -840 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} 80 -810 0 0 {name=p4 lab=IMON}
C {devices/opin.sym} 80 -780 0 0 {name=p5 lab=SUPPLY_GOOD}
T {threshold} 240 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M1A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=diode_mid}
T {diode, two long units raise its drop} 240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -900 0 0 {name=M1B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -900 0 0 {name=l5 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l7 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {lower unit of the diode} 490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -900 0 0 {name=M2
W=1
L=15
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l9 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l12 sig_type=std_logic lab=compare}
T {hvt, long: trips near 1.45 V at tt} 740 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -900 0 0 {name=M3A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -900 0 0 {name=l13 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1070 -900 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l15 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l16 sig_type=std_logic lab=sink_mid}
T {sink, one imon against the comparator} 990 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -900 0 0 {name=M3B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l17 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l19 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {lower unit of the sink} 1240 -855 0 0 0.16 0.16 {}
T {hysteresis} 240 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M4A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l23 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l24 sig_type=std_logic lab=hyst_mid}
T {three units, about 0.6 of the sink} 240 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -600 0 0 {name=M4B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l25 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l27 sig_type=std_logic lab=hyst_mid}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l28 sig_type=std_logic lab=hyst_low}
T {middle unit} 490 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M4C
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l29 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l31 sig_type=std_logic lab=hyst_low}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {lower unit} 740 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -600 0 0 {name=M5
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l33 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l35 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l36 sig_type=std_logic lab=hyst}
T {adds the extra sink while low, long to add to the stack} 990 -555 0 0 0.16 0.16 {}
T {inverter} 240 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M6
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l37 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l40 sig_type=std_logic lab=low}
T {minimum, drives two gates} 240 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=M7
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l41 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l43 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum} 490 -255 0 0 0.16 0.16 {}
T {pull-up} 240 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M8A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 0 0 0 {name=l45 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l47 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 30 0 1 {name=l48 sig_type=std_logic lab=pull_mid}
T {three units, two thirds of imon} 240 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=M8B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 0 0 0 {name=l49 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l51 sig_type=std_logic lab=pull_mid}
C {devices/lab_pin.sym} 570 30 0 1 {name=l52 sig_type=std_logic lab=pull_low}
T {middle unit} 490 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8C
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l55 sig_type=std_logic lab=pull_low}
C {devices/lab_pin.sym} 820 30 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {lower unit} 740 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=M9
W=0.84
L=8
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l57 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l60 sig_type=std_logic lab=pgate}
T {diode, twice m10} 990 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M10
W=0.42
L=8
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l61 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l64 sig_type=std_logic lab=SUPPLY_GOOD}
T {half the diode current pulls the output up} 1240 45 0 0 0.16 0.16 {}
T {output} 240 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M11
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 300 0 0 {name=l65 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 320 300 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 270 0 1 {name=l67 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum, far above the pull-up} 240 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 300 0 0 {name=M12
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 530 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 270 0 1 {name=l71 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 570 330 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {lvt leaker, outweighs the pull-up when the bias has stopped} 490 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 300 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 300 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 270 0 1 {name=l75 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {holds the output low in power-down} 740 345 0 0 0.16 0.16 {}
