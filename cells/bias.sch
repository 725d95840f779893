v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -840 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 80 -810 0 0 {name=p4 lab=ENB}
C {devices/opin.sym} 80 -780 0 0 {name=p5 lab=ITAIL}
C {devices/opin.sym} 80 -750 0 0 {name=p6 lab=IABP}
C {devices/opin.sym} 80 -720 0 0 {name=p7 lab=IABN}
C {devices/opin.sym} 80 -690 0 0 {name=p8 lab=IREFP}
C {devices/opin.sym} 80 -660 0 0 {name=p9 lab=IREFN}
C {devices/opin.sym} 80 -630 0 0 {name=p10 lab=IREP}
C {devices/opin.sym} 80 -600 0 0 {name=p11 lab=IMON}
T {core} 240 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M3
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l1 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=vp}
T {pmos unit, 64 um2 so iabp tracks iabn} 240 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -900 0 0 {name=M4
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -900 0 0 {name=l5 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 570 -900 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l8 sig_type=std_logic lab=vn}
T {pmos unit, 64 um2, sets iabn against iabp} 490 -855 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -590 0 0 {name=M1L
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -590 0 0 {name=l9 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l11 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {nmos reference unit, stacked, 128 um2 for iabn matching} 240 -545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M1U
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l13 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l15 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l16 sig_type=std_logic lab=s1}
T {upper half of the stack} 240 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -590 0 0 {name=M2AL
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -590 0 0 {name=l17 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 -590 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -620 0 1 {name=l19 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 570 -560 0 1 {name=l20 sig_type=std_logic lab=vr}
T {one of 4 units, sets ut ln 4 across r} 490 -545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -700 0 0 {name=M2AU
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -700 0 0 {name=l21 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 -700 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -730 0 1 {name=l23 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 570 -670 0 1 {name=l24 sig_type=std_logic lab=s2a}
T {upper half of the stack} 490 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -590 0 0 {name=M2BL
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -590 0 0 {name=l25 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l27 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l28 sig_type=std_logic lab=vr}
T {one of 4 units, sets ut ln 4 across r} 740 -545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=M2BU
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l29 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l31 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l32 sig_type=std_logic lab=s2b}
T {upper half of the stack} 740 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -590 0 0 {name=M2CL
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -590 0 0 {name=l33 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1070 -590 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -620 0 1 {name=l35 sig_type=std_logic lab=s2c}
C {devices/lab_pin.sym} 1070 -560 0 1 {name=l36 sig_type=std_logic lab=vr}
T {one of 4 units, sets ut ln 4 across r} 990 -545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -700 0 0 {name=M2CU
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=l37 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1070 -700 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -730 0 1 {name=l39 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1070 -670 0 1 {name=l40 sig_type=std_logic lab=s2c}
T {upper half of the stack} 990 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -590 0 0 {name=M2DL
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -590 0 0 {name=l41 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l43 sig_type=std_logic lab=s2d}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l44 sig_type=std_logic lab=vr}
T {one of 4 units, sets ut ln 4 across r} 1240 -545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=M2DU
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l45 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l47 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l48 sig_type=std_logic lab=s2d}
T {upper half of the stack} 1240 -655 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R1
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l49 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l50 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 240 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 550 -400 0 0 {name=R2
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 -430 0 1 {name=l52 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 550 -370 0 1 {name=l53 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 530 -400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 490 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=R3
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l55 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l56 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 740 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -400 0 0 {name=R4
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -430 0 1 {name=l58 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1050 -370 0 1 {name=l59 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 990 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=R5
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l61 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l62 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 1240 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -400 0 0 {name=R6
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -430 0 1 {name=l64 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1550 -370 0 1 {name=l65 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 1490 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=R7
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l67 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l68 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 1740 -355 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2050 -400 0 0 {name=R8
W=0.35
L=252.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2050 -430 0 1 {name=l70 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 2050 -370 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2030 -400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {one of 8 segments, 2.0 megohm in all} 1990 -355 0 0 0.16 0.16 {}
T {power-down clamps} 240 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M5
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
C {devices/lab_pin.sym} 280 -150 0 0 {name=l73 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l76 sig_type=std_logic lab=vp}
T {pulls pmos gates high, long for leakage} 240 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=M6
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
C {devices/lab_pin.sym} 530 -150 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l79 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {pulls nmos gates low, long for leakage} 490 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M7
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
C {devices/lab_pin.sym} 780 -150 0 0 {name=l81 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l84 sig_type=std_logic lab=vq}
T {pulls divider gate high, long for leakage} 740 -105 0 0 0.16 0.16 {}
T {start-up} 1140 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M8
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
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l88 sig_type=std_logic lab=sa}
T {cuts the injection path in power-down} 1140 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -150 0 0 {name=M9
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1430 -150 0 0 {name=l89 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1470 -150 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1470 -180 0 1 {name=l91 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1470 -120 0 1 {name=l92 sig_type=std_logic lab=vn}
T {injector, long so vn is not overdriven at high supply} 1390 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=M10
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l93 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l96 sig_type=std_logic lab=x}
T {weak copy of core current charges x} 1640 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -150 0 0 {name=M11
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
C {devices/lab_pin.sym} 1930 -150 0 0 {name=l97 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1970 -150 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1970 -180 0 1 {name=l99 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1970 -120 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {resets x low in power-down} 1890 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=M12
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l101 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {gate capacitor holds x low on a supply ramp} 2140 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -150 0 0 {name=M21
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
C {devices/lab_pin.sym} 2430 -150 0 0 {name=l149 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2470 -150 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2470 -180 0 1 {name=l151 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2470 -120 0 1 {name=l152 sig_type=std_logic lab=pm}
T {pulls the pmos gates down directly, since the resistor's current alone charges them slowly} 2390 -105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -150 0 0 {name=M22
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
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l153 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l155 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {opens the pull-down in power-down, where x is low} 2640 -105 0 0 0.16 0.16 {}
T {outputs} 240 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M13
W=32
L=16
nf=8
mult=1
ad=4.64 as=5.8
pd=34.32 ps=42.9
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 200 0 0 {name=l105 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 320 200 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 170 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l108 sig_type=std_logic lab=ITAIL}
T {eight fingers of the pmos unit} 240 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=M14
W=8
L=16
nf=2
mult=1
ad=1.16 as=2.32
pd=8.58 ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 200 0 0 {name=l109 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 570 200 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 170 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 230 0 1 {name=l112 sig_type=std_logic lab=IABP}
T {two fingers of the pmos unit, iabp} 490 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M15
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 200 0 0 {name=l113 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 200 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 170 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 230 0 1 {name=l116 sig_type=std_logic lab=IREFN}
T {one pmos unit} 740 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=M16L
W=8
L=16
nf=2
mult=1
ad=1.16 as=2.32
pd=8.58 ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 560 0 0 {name=l117 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 560 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 530 0 1 {name=l119 sig_type=std_logic lab=s16}
C {devices/lab_pin.sym} 320 590 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {two fingers of the nmos unit, iabn} 240 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M16U
W=8
L=16
nf=2
mult=1
ad=1.16 as=2.32
pd=8.58 ps=17.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 450 0 0 {name=l121 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 450 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 420 0 1 {name=l123 sig_type=std_logic lab=IABN}
C {devices/lab_pin.sym} 320 480 0 1 {name=l124 sig_type=std_logic lab=s16}
T {upper half of the stack} 240 495 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 560 0 0 {name=M17L
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 560 0 0 {name=l125 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 560 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 530 0 1 {name=l127 sig_type=std_logic lab=s17}
C {devices/lab_pin.sym} 570 590 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {one nmos unit} 490 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 450 0 0 {name=M17U
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 530 450 0 0 {name=l129 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 450 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 420 0 1 {name=l131 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 570 480 0 1 {name=l132 sig_type=std_logic lab=s17}
T {upper half of the stack} 490 495 0 0 0.16 0.16 {}
T {divide by five} 1140 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=M18L
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l133 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l135 sig_type=std_logic lab=s18}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {one nmos unit feeds the divider} 1140 605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M18U
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l137 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l139 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l140 sig_type=std_logic lab=s18}
T {upper half of the stack} 1140 495 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 200 0 0 {name=M19
W=20
L=16
nf=5
mult=1
ad=2.32 as=3.48
pd=17.16 ps=25.74
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l141 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1470 170 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l144 sig_type=std_logic lab=vq}
T {five fingers of the pmos unit} 1390 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M20
W=4
L=16
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l145 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l148 sig_type=std_logic lab=IREP}
T {one pmos unit against five in m19} 1640 245 0 0 0.16 0.16 {}
T {monitor feed} 1890 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 200 0 0 {name=M23
W=1
L=16
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1930 200 0 0 {name=lM23g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1970 200 0 1 {name=lM23b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1970 170 0 1 {name=lM23s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1970 230 0 1 {name=lM23d sig_type=std_logic lab=imon_mid}
T {narrow unit, about a fifth of the replica current} 1890 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M24
W=1
L=16
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lM24g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2220 200 0 1 {name=lM24b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 170 0 1 {name=lM24s sig_type=std_logic lab=imon_mid}
C {devices/lab_pin.sym} 2220 230 0 1 {name=lM24d sig_type=std_logic lab=imon_low}
T {series unit} 2140 245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 200 0 0 {name=M25
W=1
L=16
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2430 200 0 0 {name=lM25g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2470 200 0 1 {name=lM25b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2470 170 0 1 {name=lM25s sig_type=std_logic lab=imon_low}
C {devices/lab_pin.sym} 2470 230 0 1 {name=lM25d sig_type=std_logic lab=IMON}
T {series unit, about 1.8 nA out at tt} 2390 245 0 0 0.16 0.16 {}
