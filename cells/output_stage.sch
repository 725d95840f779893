v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=X}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=IABP}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=IREFP}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=IREFN}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=ENB}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=PULLDOWN}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MHDR L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=VDDO}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {header, 0.2 mV drop, stops lvt leakage when off} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MP L=1 W=36 nf=18 mult=1 ad=5.22 as=5.8 pd=41.22 ps=45.8 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=IABP}
C {devices/lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=VDDO}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {18 units of mrp1, 450 nA quiescent} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN L=1 W=18 nf=18 mult=1 ad=2.61 as=2.9 pd=23.22 ps=25.8 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {18 units of mrn1, sinks 1 uA at 0.15 V} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=MFP L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=IABP}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {floating control, copy of mrp2} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MFN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=IABP}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {floating control, copy of mrn2} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MRP1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l21 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {translinear reference for mp} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MRP2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l25 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 920 270 0 1 {name=l27 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {translinear reference for mfp} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MRN1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l30 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {translinear reference for mn} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MRN2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l33 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} 80 500 0 0 {name=l34 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} 120 530 0 1 {name=l35 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {translinear reference for mfn} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 500 530 0 1 {name=l38 sig_type=std_logic lab=CZ}
T {miller cap 1.4 pF, gbw about 200 kHz} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RZ W=0.35 L=373 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 1 {name=l39 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 900 530 0 1 {name=l40 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 500 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {nulling 350 kohm, zero near 330 khz for the preset loop} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MSTP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l42 sig_type=std_logic lab=IABP}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l44 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {ties mp's gate to p1 until the output is enabled, so mp waits at its quiescent current} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MPDX L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 700 0 0 {name=l47 sig_type=std_logic lab=PULLDOWN}
C {devices/lab_pin.sym} 120 730 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 700 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {power-down, output nfet off; released with the bias} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MPDO L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l50 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 700 0 0 {name=l51 sig_type=std_logic lab=PULLDOWN}
C {devices/lab_pin.sym} 520 730 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 700 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {holds out low until the bias is enabled} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MSTN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l54 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 700 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 730 0 1 {name=l56 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 700 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {ties mn's gate to n1 until the output is enabled; the floating pair then carries the bias's own current, so neither switch is fought} 960 650 0 0 0.2 0.2 {}
