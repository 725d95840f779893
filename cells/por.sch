v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -870 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 80 -840 0 0 {name=p3 lab=POR}
T {reference} 240 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -900 0 0 {name=M1
W=75
L=4
nf=10
mult=1
ad=10.875 as=13.05
pd=77.9 ps=93.48
nrd=0.038667 nrs=0.038667
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {leakage at zero gate drive sets every current} 240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -900 0 0 {name=M2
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
C {devices/lab_pin.sym} 530 -900 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l8 sig_type=std_logic lab=sink}
T {diode cascode keeps the sink off pbias} 490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M3
W=1
L=2
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l12 sig_type=std_logic lab=pbias}
T {pmos diode of all the mirrors} 740 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -900 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -930 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1050 -870 0 1 {name=l14 sig_type=std_logic lab=pbias}
T {keeps pbias a diode below a moving supply} 990 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -900 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -930 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -870 0 1 {name=l16 sig_type=std_logic lab=sink}
T {supplies the sink drain charge on a ramp} 1240 -855 0 0 0.16 0.16 {}
T {clamp} 240 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M4
W=1
L=2
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l20 sig_type=std_logic lab=clamp}
T {one mirror unit into the clamp} 240 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -600 0 0 {name=M5
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l24 sig_type=std_logic lab=boost}
T {two more units while asserted set the hysteresis} 490 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M6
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
C {devices/lab_pin.sym} 780 -600 0 0 {name=l25 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l27 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l28 sig_type=std_logic lab=clamp}
T {drops the extra units once released} 740 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -600 0 0 {name=M7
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
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l30 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l31 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l32 sig_type=std_logic lab=mid}
T {pmos diode in its own well, no body effect} 990 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=M8
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l33 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {nmos diode, gate of the nmos mirrors} 1240 -555 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -600 0 0 {name=C3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -630 0 1 {name=l37 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1550 -570 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {holds the clamp while the supply falls} 1490 -555 0 0 0.16 0.16 {}
T {comparator} 240 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M9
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
C {devices/lab_pin.sym} 280 -300 0 0 {name=l39 sig_type=std_logic lab=undervolt}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l42 sig_type=std_logic lab=gate}
T {blocks the comparator at power-up} 240 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -300 0 0 {name=M10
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
C {devices/lab_pin.sym} 530 -300 0 0 {name=l43 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l46 sig_type=std_logic lab=compare}
T {on once VDD is a pmos threshold above the clamp} 490 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M11
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l47 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l49 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {about ten clamp currents pull compare down} 740 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -300 0 0 {name=M12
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
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l51 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l53 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l54 sig_type=std_logic lab=keep}
T {keeper switch while asserted} 990 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M13
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l55 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l57 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {keeper current, same as m11} 1240 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -300 0 0 {name=M14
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
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l59 sig_type=std_logic lab=undervolt}
C {devices/lab_pin.sym} 1570 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l61 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {holds compare low at power-up} 1490 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l63 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l64 sig_type=std_logic lab=compare}
T {release drags compare along, ahead of the kick back from hold} 1740 -255 0 0 0.16 0.16 {}
T {power-up detector} 240 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 280 0 0 0 {name=l65 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 320 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l68 sig_type=std_logic lab=stack}
T {cuts the stack once released} 240 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=M16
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
C {devices/lab_pin.sym} 530 0 0 0 {name=l69 sig_type=std_logic lab=stack_mid}
C {devices/lab_pin.sym} 570 0 0 1 {name=l70 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l71 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 570 30 0 1 {name=l72 sig_type=std_logic lab=stack_mid}
T {pmos diode in its own well} 490 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l73 sig_type=std_logic lab=stack_mid}
C {devices/lab_pin.sym} 820 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l75 sig_type=std_logic lab=stack_mid}
C {devices/lab_pin.sym} 820 30 0 1 {name=l76 sig_type=std_logic lab=stack_out}
T {nmos diode, long for about 1.1 V in all} 740 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 0 0 0 {name=M18
W=52.5
L=4
nf=7
mult=1
ad=8.7 as=8.7
pd=62.32 ps=62.32
nrd=0.038667 nrs=0.038667
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l79 sig_type=std_logic lab=stack_out}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {leakage sink of the stack} 990 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M19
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
C {devices/lab_pin.sym} 1280 0 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l84 sig_type=std_logic lab=feed}
T {mirror raises undervolt} 1240 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=M20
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
C {devices/lab_pin.sym} 1530 0 0 0 {name=l85 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l87 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l88 sig_type=std_logic lab=undervolt}
T {no feed once released} 1490 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M21
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l89 sig_type=std_logic lab=stack_out}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l91 sig_type=std_logic lab=undervolt}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {lowers undervolt once the stack conducts} 1740 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=M22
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
C {devices/lab_pin.sym} 2030 0 0 0 {name=l93 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 2070 0 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2070 -30 0 1 {name=l95 sig_type=std_logic lab=undervolt}
C {devices/lab_pin.sym} 2070 30 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {holds undervolt low once released} 1990 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l98 sig_type=std_logic lab=undervolt}
T {undervolt follows a fast ramp} 2240 45 0 0 0.16 0.16 {}
T {outputs} 240 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M23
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
C {devices/lab_pin.sym} 280 300 0 0 {name=l99 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 320 300 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 270 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l102 sig_type=std_logic lab=hold}
T {raises hold early on a fast ramp} 240 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 300 0 0 {name=M24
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
C {devices/lab_pin.sym} 530 300 0 0 {name=l103 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 570 300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 270 0 1 {name=l105 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 570 330 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {long enough to leak little} 490 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M25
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l107 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 300 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 270 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l110 sig_type=std_logic lab=release}
T {inverter} 740 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=M26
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
C {devices/lab_pin.sym} 1030 300 0 0 {name=l111 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l113 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {inverter} 990 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=M27
W=0.84
L=4
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l115 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l118 sig_type=std_logic lab=POR}
T {lvt, conducts early on a fast ramp, long for leakage} 1240 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=M28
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
C {devices/lab_pin.sym} 1530 300 0 0 {name=l119 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1570 300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 270 0 1 {name=l121 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1570 330 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {drives the sequencer input} 1490 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l124 sig_type=std_logic lab=hold}
T {hold follows a fast ramp before the inverters can} 1740 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 300 0 0 {name=M29
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2030 300 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2070 300 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2070 270 0 1 {name=l127 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2070 330 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {drains compare while the supply is off, so a quick power cycle asserts again} 1990 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 300 0 0 {name=M30
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l131 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {the same for release} 2240 345 0 0 0.16 0.16 {}
