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
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=diode_mid}
T {diode, two units, short enough for a fast start on imon} 240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -900 0 0 {name=M1B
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
C {devices/lab_pin.sym} 530 -900 0 0 {name=l5 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l7 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {lower unit of the diode} 490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M2A
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l9 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l11 sig_type=std_logic lab=comparator_1}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l12 sig_type=std_logic lab=comparator_mid}
T {standard vt, long stack: trips near 1.46 V at tt, drifts less than hvt} 740 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -900 0 0 {name=M2B
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -900 0 0 {name=l13 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1070 -900 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l15 sig_type=std_logic lab=comparator_2}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l16 sig_type=std_logic lab=comparator_1}
T {series unit} 990 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=M2C
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l17 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l20 sig_type=std_logic lab=comparator_2}
T {upper unit} 1240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -900 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 -900 0 0 {name=l21 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1570 -900 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 -930 0 1 {name=l23 sig_type=std_logic lab=comparator_mid}
C {devices/lab_pin.sym} 1570 -870 0 1 {name=l24 sig_type=std_logic lab=compare}
T {short drain unit keeps m2 off the comparator node} 1490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M4A
W=0.84
L=1
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l25 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l27 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l28 sig_type=std_logic lab=sink_mid}
T {short drain unit, small capacitance on compare} 240 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -700 0 0 {name=M4B
W=0.84
L=8
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -700 0 0 {name=l29 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -700 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -730 0 1 {name=l31 sig_type=std_logic lab=sink_mid}
C {devices/lab_pin.sym} 570 -670 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {sink, three and a half imon against the comparator} 490 -655 0 0 0.16 0.16 {}
T {gain stage} 240 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=M5
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l33 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l36 sig_type=std_logic lab=low}
T {wide, turns on a few hundred mV below VDD} 240 -235 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -280 0 0 {name=M6A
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
C {devices/lab_pin.sym} 530 -280 0 0 {name=l37 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 -280 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -310 0 1 {name=l39 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 570 -250 0 1 {name=l40 sig_type=std_logic lab=stage_1}
T {two units, one imon, clears low quickly} 490 -235 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M6B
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
C {devices/lab_pin.sym} 780 -280 0 0 {name=l41 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l43 sig_type=std_logic lab=stage_1}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {lower unit} 740 -235 0 0 0.16 0.16 {}
T {hysteresis} 240 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=M7A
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
C {devices/lab_pin.sym} 280 140 0 0 {name=l45 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 140 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 110 0 1 {name=l47 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 320 170 0 1 {name=l48 sig_type=std_logic lab=hyst_1}
T {four units, half of imon} 240 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 140 0 0 {name=M7B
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
C {devices/lab_pin.sym} 530 140 0 0 {name=l49 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 140 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 110 0 1 {name=l51 sig_type=std_logic lab=hyst_1}
C {devices/lab_pin.sym} 570 170 0 1 {name=l52 sig_type=std_logic lab=hyst_2}
T {series unit} 490 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M7C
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
C {devices/lab_pin.sym} 780 140 0 0 {name=l53 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 820 140 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 110 0 1 {name=l55 sig_type=std_logic lab=hyst_2}
C {devices/lab_pin.sym} 820 170 0 1 {name=l56 sig_type=std_logic lab=hyst_3}
T {series unit} 740 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 140 0 0 {name=M7D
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
C {devices/lab_pin.sym} 1030 140 0 0 {name=l57 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 1070 140 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 110 0 1 {name=l59 sig_type=std_logic lab=hyst_3}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {lower unit} 990 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=M8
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
C {devices/lab_pin.sym} 1280 140 0 0 {name=l61 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l63 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l64 sig_type=std_logic lab=hyst}
T {adds the extra sink while low} 1240 185 0 0 0.16 0.16 {}
T {pull-up} 240 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=M9A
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
C {devices/lab_pin.sym} 280 560 0 0 {name=l65 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 320 560 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 530 0 1 {name=l67 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 590 0 1 {name=l68 sig_type=std_logic lab=pull_1}
T {two units, one imon} 240 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 560 0 0 {name=M9B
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
C {devices/lab_pin.sym} 530 560 0 0 {name=l69 sig_type=std_logic lab=IMON}
C {devices/lab_pin.sym} 570 560 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 530 0 1 {name=l71 sig_type=std_logic lab=pull_1}
C {devices/lab_pin.sym} 570 590 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {lower unit} 490 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=M10
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 560 0 0 {name=l73 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 820 560 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 530 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 590 0 1 {name=l76 sig_type=std_logic lab=pgate}
T {short diode, small load on pgate} 740 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 560 0 0 {name=M11
W=0.84
L=2
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 560 0 0 {name=l77 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1070 560 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 530 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 590 0 1 {name=l80 sig_type=std_logic lab=SUPPLY_GOOD}
T {twice m10, two imon charge the output at start} 990 605 0 0 0.16 0.16 {}
T {output} 240 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=M12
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
C {devices/lab_pin.sym} 280 980 0 0 {name=l81 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 320 980 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 950 0 1 {name=l83 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum, far above the pull-up} 240 1025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 980 0 0 {name=M13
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
C {devices/lab_pin.sym} 530 980 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 980 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 950 0 1 {name=l87 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 570 1010 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {lvt leaker, outweighs the pull-up when the bias has stopped} 490 1025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=M14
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
C {devices/lab_pin.sym} 780 980 0 0 {name=l89 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 980 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 950 0 1 {name=l91 sig_type=std_logic lab=SUPPLY_GOOD}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {holds the output low in power-down} 740 1025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 980 0 0 {name=M15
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
C {devices/lab_pin.sym} 1030 980 0 0 {name=l93 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1070 980 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 950 0 1 {name=l95 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1070 1010 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {clears the gain stage in power-down, which saves its discharge at start} 990 1025 0 0 0.16 0.16 {}
