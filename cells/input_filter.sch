v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=IN}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=INF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RIN W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {about 0.28 Mohm, noise 7 uVrms in band} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CSH0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l4 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 500 130 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {shunt, 8 pF in all, about twice c1} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CSH1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l6 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 900 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {shunt unit} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CSH2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l8 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {shunt unit} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CSH3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l10 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {shunt unit} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CSH4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l12 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {shunt unit} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CSH5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l14 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 500 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {shunt unit} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CSH6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l16 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 900 330 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {shunt unit} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CSH7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l18 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {shunt unit} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CSH8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l20 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {shunt unit} 1760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CSH9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l22 sig_type=std_logic lab=INF}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {shunt unit} 2160 250 0 0 0.2 0.2 {}
