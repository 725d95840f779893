v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=IN}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=INF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
T {two RC sections: the second keeps C1 off the large shunt, so 200 kHz is cut further at the same in-band loss} -200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RIN1 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {first section, about 0.12 Mohm; the two add to the single 300 um snake, so the in-band noise stays near 7 uVrms} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RIN2 W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 1 {name=l4 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 100 330 0 1 {name=l5 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 80 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {second section, about 0.16 Mohm: the larger share keeps the upper edge at ss_cold at 10.5 kHz} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CSM0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 500 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {first shunt, 14 units, about 11 pF: most of the in-band loss sits here, away from C1} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CSM1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 900 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {first shunt unit} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CSM2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {first shunt unit} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CSM3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l13 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {first shunt unit} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CSM4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l15 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {first shunt unit} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 100 0 0 {name=CSM5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l17 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2500 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {first shunt unit} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=CSM6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l19 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {first shunt unit} 2960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CSM7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l21 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 500 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {first shunt unit} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CSM8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l23 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 900 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {first shunt unit} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CSM9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l25 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {first shunt unit} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CSM10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l27 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {first shunt unit} 1760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CSM11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l29 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {first shunt unit} 2160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 300 0 0 {name=CSM12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l31 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {first shunt unit} 2560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=CSM13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 270 0 1 {name=l33 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {first shunt unit} 2960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=CSI0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l35 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 500 530 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {second shunt, 6 units, about 5 pF, beside C1; the pole of this section with C1 cuts 200 kHz} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CSI1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l37 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 900 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {second shunt unit} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=CSI2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l39 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second shunt unit} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=CSI3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l41 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {second shunt unit} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=CSI4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l43 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {second shunt unit} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=CSI5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l45 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {second shunt unit} 2560 450 0 0 0.2 0.2 {}
