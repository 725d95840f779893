v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VSS}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=TAIL}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=INM}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=M1 L=8 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {lvt for headroom at ss_cold, 512 um2 for offset and flicker} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M2 L=8 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {matched to m1} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M3U L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {two 40 um2 halves in strong inversion, low gm/id for offset} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M3L L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lower half of the diode stack} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M4U L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l17 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 120 270 0 1 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to m3u} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M4L L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l23 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matched to m3l} 560 250 0 0 0.2 0.2 {}
