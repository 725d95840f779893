v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=IN}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=FG}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=IN}
T {c1 unit, 20 of them} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l3 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 500 130 0 1 {name=l4 sig_type=std_logic lab=IN}
T {c1 unit} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C1_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l5 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 900 130 0 1 {name=l6 sig_type=std_logic lab=IN}
T {c1 unit} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C1_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l7 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l8 sig_type=std_logic lab=IN}
T {c1 unit} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C1_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l9 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l10 sig_type=std_logic lab=IN}
T {c1 unit} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C1_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l11 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l12 sig_type=std_logic lab=IN}
T {c1 unit} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C1_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 1 {name=l13 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 100 330 0 1 {name=l14 sig_type=std_logic lab=IN}
T {c1 unit} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C1_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l15 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 500 330 0 1 {name=l16 sig_type=std_logic lab=IN}
T {c1 unit} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l17 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 900 330 0 1 {name=l18 sig_type=std_logic lab=IN}
T {c1 unit} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l19 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l20 sig_type=std_logic lab=IN}
T {c1 unit} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C1_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l21 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l22 sig_type=std_logic lab=IN}
T {c1 unit} 1760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C1_11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l23 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l24 sig_type=std_logic lab=IN}
T {c1 unit} 2160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C1_12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 1 {name=l25 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 100 530 0 1 {name=l26 sig_type=std_logic lab=IN}
T {c1 unit} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=C1_13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l27 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 500 530 0 1 {name=l28 sig_type=std_logic lab=IN}
T {c1 unit} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C1_14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l29 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 900 530 0 1 {name=l30 sig_type=std_logic lab=IN}
T {c1 unit} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C1_15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l31 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l32 sig_type=std_logic lab=IN}
T {c1 unit} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=C1_16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l33 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l34 sig_type=std_logic lab=IN}
T {c1 unit} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=C1_17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l35 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l36 sig_type=std_logic lab=IN}
T {c1 unit} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=C1_18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 1 {name=l37 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 100 730 0 1 {name=l38 sig_type=std_logic lab=IN}
T {c1 unit} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=C1_19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 1 {name=l39 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 500 730 0 1 {name=l40 sig_type=std_logic lab=IN}
T {c1 unit} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C2_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l41 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 900 730 0 1 {name=l42 sig_type=std_logic lab=OUT}
T {c2 unit, gain 20/2} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=C2_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l43 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l44 sig_type=std_logic lab=OUT}
T {c2 unit} 1360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CD_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {ring dummy, 30 around the 2 x 11 core, plates shorted} 1760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=CD_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 730 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {ring dummy} 2160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=CD_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 930 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {ring dummy} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CD_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 930 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {ring dummy} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CD_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 930 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {ring dummy} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CD_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {ring dummy} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=CD_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {ring dummy} 1760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CD_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {ring dummy} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=CD_8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {ring dummy} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1100 0 0 {name=CD_9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {ring dummy} 560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=CD_10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {ring dummy} 960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=CD_11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {ring dummy} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1100 0 0 {name=CD_12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {ring dummy} 1760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CD_13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {ring dummy} 2160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CD_14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {ring dummy} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1300 0 0 {name=CD_15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {ring dummy} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=CD_16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {ring dummy} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1300 0 0 {name=CD_17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {ring dummy} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1300 0 0 {name=CD_18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {ring dummy} 1760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=CD_19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {ring dummy} 2160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1500 0 0 {name=CD_20 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1470 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 1530 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {ring dummy} 160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1500 0 0 {name=CD_21 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1530 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {ring dummy} 560 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=CD_22 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {ring dummy} 960 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1500 0 0 {name=CD_23 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {ring dummy} 1360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1500 0 0 {name=CD_24 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {ring dummy} 1760 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=CD_25 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {ring dummy} 2160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1700 0 0 {name=CD_26 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1670 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 1730 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {ring dummy} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1700 0 0 {name=CD_27 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1730 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {ring dummy} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1700 0 0 {name=CD_28 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {ring dummy} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1700 0 0 {name=CD_29 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {ring dummy} 1360 1650 0 0 0.2 0.2 {}
