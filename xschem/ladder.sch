v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 80 0 0 {name=p3 lab=thh}
C {opin.sym} -400 120 0 0 {name=p4 lab=thl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=R2 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 0 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} 250 30 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=thh}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 0 0 0 {name=R4 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -30 0 0 {name=l10 sig_type=std_logic lab=thh}
C {lab_pin.sym} 550 30 0 0 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 530 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R5 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 700 30 0 0 {name=l14 sig_type=std_logic lab=thl}
C {lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 0 0 0 {name=R6 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 -30 0 0 {name=l16 sig_type=std_logic lab=thl}
C {lab_pin.sym} 850 30 0 0 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 830 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R7 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=n5}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 0 0 0 {name=R8 W=1.41 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 -30 0 0 {name=l22 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1150 30 0 0 {name=l23 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1130 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {eight equal units, 3:2:3} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1 model=cap_mim_m3_1 W=22.0 L=22.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l25 sig_type=std_logic lab=thh}
C {lab_pin.sym} 100 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=22.0 L=22.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l27 sig_type=std_logic lab=thl}
C {lab_pin.sym} 300 230 0 0 {name=l28 sig_type=std_logic lab=vss}
T {near the ota output load, so kick-back on taps and inputs cancels} 100 270 0 0 0.2 0.2 {}
