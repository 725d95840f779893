v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VSS}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=FG}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=IREP}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=BOOST}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=BOOST_FULL}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MT L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=S}
T {regular vt, lvt leaks 6 pA at ff_hot} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MI L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=S}
T {matched to mt, well on s} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRT L=2 W=0.5 nf=1 mult=200 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=OUT}
T {200 pair units, I_a is 1/200, fewer slow the gates} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MRI L=2 W=0.5 nf=1 mult=200 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=VREF}
T {200 pair units, I_a is 1/200, fewer slow the gates} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MD L=8 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8 units take 5 nA} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MST0 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=GTC}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {base unit, code 00} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MST1 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l25 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {one unit, code x1} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MWT1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l29 sig_type=std_logic lab=GTC}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l31 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {trim switch, long for low leakage} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MST2 L=8 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l33 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l34 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 530 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {three units, code 1x} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MWT2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l37 sig_type=std_logic lab=GTC}
C {devices/lab_pin.sym} 480 500 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 520 530 0 1 {name=l39 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 520 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {trim switch} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MST3 L=8 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l41 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l42 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {three more, code 11 gives 8} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MWT3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l45 sig_type=std_logic lab=GT4}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l46 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l47 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {series pair decodes 11} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MWT4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l49 sig_type=std_logic lab=GTC}
C {devices/lab_pin.sym} 80 700 0 0 {name=l50 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 120 730 0 1 {name=l51 sig_type=std_logic lab=GT4}
C {devices/lab_pin.sym} 120 700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {series pair decodes 11} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MSI0 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l53 sig_type=std_logic lab=GIC}
C {devices/lab_pin.sym} 480 700 0 0 {name=l54 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 520 730 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 700 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {base unit, code 00} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MSI1 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l57 sig_type=std_logic lab=GI1}
C {devices/lab_pin.sym} 880 700 0 0 {name=l58 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 730 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 700 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {one unit, code x1} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MWI1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l61 sig_type=std_logic lab=GIC}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l62 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l63 sig_type=std_logic lab=GI1}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {trim switch, long for low leakage} 1360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MSI2 L=8 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l65 sig_type=std_logic lab=GI2}
C {devices/lab_pin.sym} 80 900 0 0 {name=l66 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 930 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 900 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {three units, code 1x} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MWI2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l69 sig_type=std_logic lab=GIC}
C {devices/lab_pin.sym} 480 900 0 0 {name=l70 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 520 930 0 1 {name=l71 sig_type=std_logic lab=GI2}
C {devices/lab_pin.sym} 520 900 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {trim switch} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MSI3 L=8 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l73 sig_type=std_logic lab=GI3}
C {devices/lab_pin.sym} 880 900 0 0 {name=l74 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {three more, code 11 gives 8} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MWI3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l77 sig_type=std_logic lab=GI4}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l78 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l79 sig_type=std_logic lab=GI3}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {series pair decodes 11} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MWI4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l81 sig_type=std_logic lab=GIC}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l82 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l83 sig_type=std_logic lab=GI4}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {series pair decodes 11} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MSTB L=8 W=5.5 nf=1 mult=8 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l200 sig_type=std_logic lab=GTB}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l201 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {44 unit widths, the whole boost} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MWTB L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l204 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l205 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l206 sig_type=std_logic lab=GTB}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {boost switch, past the cascode for headroom} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MSIB L=8 W=5.5 nf=1 mult=8 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l208 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l209 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {44 unit widths, the whole boost} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MWIB L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l212 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l213 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l214 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {boost switch, past the cascode for headroom} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MCT L=1 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l216 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l217 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l218 sig_type=std_logic lab=GTC}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {cascode, sinks at 0.1 to 0.15 V whatever OUT does} 160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MCI L=1 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l220 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l221 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l222 sig_type=std_logic lab=GIC}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {cascode, matched to mct} 560 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=MSTF L=8 W=5.5 nf=1 mult=12 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l224 sig_type=std_logic lab=GTF}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l225 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {66 more for the first cycles, so the boost ends in a step} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1700 0 0 {name=MWTF L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l228 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l229 sig_type=std_logic lab=BOOST_FULL}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l230 sig_type=std_logic lab=GTF}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {full boost switch} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MSIF L=8 W=5.5 nf=1 mult=12 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l232 sig_type=std_logic lab=GIF}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l233 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {66 more for the first cycles} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MWIF L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l236 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l237 sig_type=std_logic lab=BOOST_FULL}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l238 sig_type=std_logic lab=GIF}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {full boost switch} 1360 1650 0 0 0.2 0.2 {}
