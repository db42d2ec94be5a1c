v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 90 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 150 0 0 {name=p3 lab=clk}
C {iopin.sym} -200 180 0 0 {name=p4 lab=vboost}
C {iopin.sym} -200 210 0 0 {name=p5 lab=ib}
T {reference and dividers} 0 -20 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 70 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {diode for 5 uA} 160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mr L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 100 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 70 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {5 uA into r_ref} 460 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=Rref W=0.35 L=186.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {185 kohm, 0.925 V} 760 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Cref W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 130 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1 pF against kickback} 1060 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=Rd1 W=0.35 L=201.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 0 {name=l19 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1400 130 0 0 {name=l20 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 1380 100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {200 kohm, half of vboost} 1360 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=Rd2 W=0.35 L=201.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 70 0 0 {name=l22 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 1700 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {200 kohm} 1660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=Cfbk1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=l25 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2000 130 0 0 {name=l26 sig_type=std_logic lab=fbk}
T {0.5 pF, compensated divider} 1960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=Cfbk2 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l27 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 2300 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {0.5 pF} 2260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=Rv1 W=0.35 L=213.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 290 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 350 0 0 {name=l30 sig_type=std_logic lab=fbv}
C {lab_pin.sym} 180 320 0 0 {name=l31 sig_type=std_logic lab=vss}
T {trips at vdd 1.905 V} 160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 320 0 0 {name=Rv2 W=0.35 L=201.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 290 0 0 {name=l32 sig_type=std_logic lab=fbv}
C {lab_pin.sym} 500 350 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {200 kohm} 460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=Cfbv1 W=15.15 L=15.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l36 sig_type=std_logic lab=fbv}
T {0.47 pF, compensated divider} 760 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 320 0 0 {name=Cfbv2 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l37 sig_type=std_logic lab=fbv}
C {lab_pin.sym} 1100 350 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0.5 pF} 1060 365 0 0 0.2 0.2 {}
T {comparator Ka} 0 420 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=Kat L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l39 sig_type=std_logic lab=Ka_s}
C {lab_pin.sym} 180 540 0 0 {name=l40 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 570 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l42 sig_type=std_logic lab=vss}
T {strongarm tail} 160 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 540 0 0 {name=Ka1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 510 0 1 {name=l43 sig_type=std_logic lab=Ka_x1}
C {lab_pin.sym} 480 540 0 0 {name=l44 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 570 0 1 {name=l45 sig_type=std_logic lab=Ka_s}
C {lab_pin.sym} 520 540 0 1 {name=l46 sig_type=std_logic lab=vss}
T {input pair} 460 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=Ka2 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l47 sig_type=std_logic lab=Ka_x2}
C {lab_pin.sym} 780 540 0 0 {name=l48 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 820 570 0 1 {name=l49 sig_type=std_logic lab=Ka_s}
C {lab_pin.sym} 820 540 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=Ka3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 510 0 1 {name=l51 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 1080 540 0 0 {name=l52 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 1120 570 0 1 {name=l53 sig_type=std_logic lab=Ka_x1}
C {lab_pin.sym} 1120 540 0 1 {name=l54 sig_type=std_logic lab=vss}
T {latch} 1060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=Ka4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l55 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 1380 540 0 0 {name=l56 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 1420 570 0 1 {name=l57 sig_type=std_logic lab=Ka_x2}
C {lab_pin.sym} 1420 540 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 540 0 0 {name=Ka5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l59 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 1680 540 0 0 {name=l60 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 1720 510 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 540 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=Ka6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l63 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 1980 540 0 0 {name=l64 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 2020 510 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 540 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 540 0 0 {name=Kap0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l67 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 2280 540 0 0 {name=l68 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2320 510 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 540 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {precharge} 2260 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=Kap1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l71 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 180 760 0 0 {name=l72 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 760 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 760 0 0 {name=Kap2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l75 sig_type=std_logic lab=Ka_x1}
C {lab_pin.sym} 480 760 0 0 {name=l76 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 760 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 760 0 0 {name=Kap3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l79 sig_type=std_logic lab=Ka_x2}
C {lab_pin.sym} 780 760 0 0 {name=l80 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 730 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 760 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 760 0 0 {name=Kaspa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 790 0 1 {name=l83 sig_type=std_logic lab=low}
C {lab_pin.sym} 1080 760 0 0 {name=l84 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 1120 730 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 760 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {sr latch} 1060 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 760 0 0 {name=Kaspb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l87 sig_type=std_logic lab=low}
C {lab_pin.sym} 1380 760 0 0 {name=l88 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1420 730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 760 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=Kasna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l91 sig_type=std_logic lab=low}
C {lab_pin.sym} 1680 760 0 0 {name=l92 sig_type=std_logic lab=Ka_o1}
C {lab_pin.sym} 1720 790 0 1 {name=l93 sig_type=std_logic lab=Kas_x}
C {lab_pin.sym} 1720 760 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=Kasnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l95 sig_type=std_logic lab=Kas_x}
C {lab_pin.sym} 1980 760 0 0 {name=l96 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 2020 790 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 760 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 760 0 0 {name=Karpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 790 0 1 {name=l99 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 2280 760 0 0 {name=l100 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 2320 730 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 760 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=Karpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l103 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 180 980 0 0 {name=l104 sig_type=std_logic lab=low}
C {lab_pin.sym} 220 950 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 980 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 980 0 0 {name=Karna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 950 0 1 {name=l107 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 480 980 0 0 {name=l108 sig_type=std_logic lab=Ka_o2}
C {lab_pin.sym} 520 1010 0 1 {name=l109 sig_type=std_logic lab=Kar_x}
C {lab_pin.sym} 520 980 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=Karnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l111 sig_type=std_logic lab=Kar_x}
C {lab_pin.sym} 780 980 0 0 {name=l112 sig_type=std_logic lab=low}
C {lab_pin.sym} 820 1010 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 980 0 1 {name=l114 sig_type=std_logic lab=vss}
T {low is high when vboost is below 1.85 V at the rising clk edge} 0 1140 0 0 0.3 0.3 {}
T {the dividers carry capacitors in the ratio of their resistors, so the comparators see vboost without delay} 0 1360 0 0 0.3 0.3 {}
T {comparator Kb} 0 1520 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=Kbt L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l115 sig_type=std_logic lab=Kb_s}
C {lab_pin.sym} 180 1640 0 0 {name=l116 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1670 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1640 0 1 {name=l118 sig_type=std_logic lab=vss}
T {strongarm tail} 160 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1640 0 0 {name=Kb1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1610 0 1 {name=l119 sig_type=std_logic lab=Kb_x1}
C {lab_pin.sym} 480 1640 0 0 {name=l120 sig_type=std_logic lab=fbv}
C {lab_pin.sym} 520 1670 0 1 {name=l121 sig_type=std_logic lab=Kb_s}
C {lab_pin.sym} 520 1640 0 1 {name=l122 sig_type=std_logic lab=vss}
T {input pair} 460 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1640 0 0 {name=Kb2 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1610 0 1 {name=l123 sig_type=std_logic lab=Kb_x2}
C {lab_pin.sym} 780 1640 0 0 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 1670 0 1 {name=l125 sig_type=std_logic lab=Kb_s}
C {lab_pin.sym} 820 1640 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1640 0 0 {name=Kb3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1610 0 1 {name=l127 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 1080 1640 0 0 {name=l128 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 1120 1670 0 1 {name=l129 sig_type=std_logic lab=Kb_x1}
C {lab_pin.sym} 1120 1640 0 1 {name=l130 sig_type=std_logic lab=vss}
T {latch} 1060 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1640 0 0 {name=Kb4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1610 0 1 {name=l131 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 1380 1640 0 0 {name=l132 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 1420 1670 0 1 {name=l133 sig_type=std_logic lab=Kb_x2}
C {lab_pin.sym} 1420 1640 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1640 0 0 {name=Kb5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l135 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 1680 1640 0 0 {name=l136 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 1720 1610 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1640 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1640 0 0 {name=Kb6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l139 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 1980 1640 0 0 {name=l140 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 2020 1610 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1640 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=Kbp0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 1 {name=l143 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 2280 1640 0 0 {name=l144 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2320 1610 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1640 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {precharge} 2260 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=Kbp1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l147 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 180 1860 0 0 {name=l148 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1830 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1860 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1860 0 0 {name=Kbp2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l151 sig_type=std_logic lab=Kb_x1}
C {lab_pin.sym} 480 1860 0 0 {name=l152 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 1830 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1860 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1860 0 0 {name=Kbp3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 1 {name=l155 sig_type=std_logic lab=Kb_x2}
C {lab_pin.sym} 780 1860 0 0 {name=l156 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 1830 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1860 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1860 0 0 {name=Kbspa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1890 0 1 {name=l159 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 1080 1860 0 0 {name=l160 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 1120 1830 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1860 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {sr latch} 1060 1905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1860 0 0 {name=Kbspb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l163 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 1380 1860 0 0 {name=l164 sig_type=std_logic lab=vhigh_b}
C {lab_pin.sym} 1420 1830 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1860 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1860 0 0 {name=Kbsna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1830 0 1 {name=l167 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 1680 1860 0 0 {name=l168 sig_type=std_logic lab=Kb_o1}
C {lab_pin.sym} 1720 1890 0 1 {name=l169 sig_type=std_logic lab=Kbs_x}
C {lab_pin.sym} 1720 1860 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1860 0 0 {name=Kbsnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l171 sig_type=std_logic lab=Kbs_x}
C {lab_pin.sym} 1980 1860 0 0 {name=l172 sig_type=std_logic lab=vhigh_b}
C {lab_pin.sym} 2020 1890 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1860 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1860 0 0 {name=Kbrpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1890 0 1 {name=l175 sig_type=std_logic lab=vhigh_b}
C {lab_pin.sym} 2280 1860 0 0 {name=l176 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 2320 1830 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1860 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=Kbrpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2110 0 1 {name=l179 sig_type=std_logic lab=vhigh_b}
C {lab_pin.sym} 180 2080 0 0 {name=l180 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 220 2050 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2080 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2080 0 0 {name=Kbrna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2050 0 1 {name=l183 sig_type=std_logic lab=vhigh_b}
C {lab_pin.sym} 480 2080 0 0 {name=l184 sig_type=std_logic lab=Kb_o2}
C {lab_pin.sym} 520 2110 0 1 {name=l185 sig_type=std_logic lab=Kbr_x}
C {lab_pin.sym} 520 2080 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=Kbrnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l187 sig_type=std_logic lab=Kbr_x}
C {lab_pin.sym} 780 2080 0 0 {name=l188 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 820 2110 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2080 0 1 {name=l190 sig_type=std_logic lab=vss}
T {vhigh stops the plate above vdd = 1.905 V, where the flying capacitor only shares charge from vdd and no node rises above vdd} 0 2240 0 0 0.3 0.3 {}
T {phase logic} 0 2400 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2520 0 0 {name=Ick1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2550 0 1 {name=l191 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 180 2520 0 0 {name=l192 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 2490 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2520 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {clock buffer} 160 2565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2520 0 0 {name=Ick1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2490 0 1 {name=l195 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 480 2520 0 0 {name=l196 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 2550 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2520 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2520 0 0 {name=Ick2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2550 0 1 {name=l199 sig_type=std_logic lab=ck}
C {lab_pin.sym} 780 2520 0 0 {name=l200 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 820 2490 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2520 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2520 0 0 {name=Ick2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2490 0 1 {name=l203 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1080 2520 0 0 {name=l204 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 1120 2550 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2520 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2520 0 0 {name=Nphpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2550 0 1 {name=l207 sig_type=std_logic lab=Nph_x}
C {lab_pin.sym} 1380 2520 0 0 {name=l208 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 2490 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2520 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {transfer while clk low} 1360 2565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2520 0 0 {name=Nphpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2550 0 1 {name=l211 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1680 2520 0 0 {name=l212 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1720 2490 0 1 {name=l213 sig_type=std_logic lab=Nph_x}
C {lab_pin.sym} 1720 2520 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2520 0 0 {name=Nphna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2490 0 1 {name=l215 sig_type=std_logic lab=phi}
C {lab_pin.sym} 1980 2520 0 0 {name=l216 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 2550 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2520 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2520 0 0 {name=Nphnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2490 0 1 {name=l219 sig_type=std_logic lab=phi}
C {lab_pin.sym} 2280 2520 0 0 {name=l220 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 2320 2550 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2520 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2740 0 0 {name=Iphp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l223 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 180 2740 0 0 {name=l224 sig_type=std_logic lab=phi}
C {lab_pin.sym} 220 2710 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2740 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2740 0 0 {name=Iphn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2710 0 1 {name=l227 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 480 2740 0 0 {name=l228 sig_type=std_logic lab=phi}
C {lab_pin.sym} 520 2770 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2740 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2740 0 0 {name=Npupa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l231 sig_type=std_logic lab=Npu_x}
C {lab_pin.sym} 780 2740 0 0 {name=l232 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 820 2710 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2740 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {pump below 1.905 V} 760 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2740 0 0 {name=Npupb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 1 {name=l235 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1080 2740 0 0 {name=l236 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 1120 2710 0 1 {name=l237 sig_type=std_logic lab=Npu_x}
C {lab_pin.sym} 1120 2740 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2740 0 0 {name=Npuna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2710 0 1 {name=l239 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1380 2740 0 0 {name=l240 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 1420 2770 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2740 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2740 0 0 {name=Npunb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2710 0 1 {name=l243 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1680 2740 0 0 {name=l244 sig_type=std_logic lab=vhigh}
C {lab_pin.sym} 1720 2770 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2740 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2740 0 0 {name=Ipu1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l247 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 1980 2740 0 0 {name=l248 sig_type=std_logic lab=pump}
C {lab_pin.sym} 2020 2710 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2740 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {delay, plate moves last} 1960 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2740 0 0 {name=Ipu1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2710 0 1 {name=l251 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 2280 2740 0 0 {name=l252 sig_type=std_logic lab=pump}
C {lab_pin.sym} 2320 2770 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2740 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2960 0 0 {name=Ipu2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2990 0 1 {name=l255 sig_type=std_logic lab=pump_d}
C {lab_pin.sym} 180 2960 0 0 {name=l256 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 220 2930 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2960 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2960 0 0 {name=Ipu2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2930 0 1 {name=l259 sig_type=std_logic lab=pump_d}
C {lab_pin.sym} 480 2960 0 0 {name=l260 sig_type=std_logic lab=pump_b}
C {lab_pin.sym} 520 2990 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2960 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2960 0 0 {name=Ipu3p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2990 0 1 {name=l263 sig_type=std_logic lab=pump_db}
C {lab_pin.sym} 780 2960 0 0 {name=l264 sig_type=std_logic lab=pump_d}
C {lab_pin.sym} 820 2930 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2960 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2960 0 0 {name=Ipu3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2930 0 1 {name=l267 sig_type=std_logic lab=pump_db}
C {lab_pin.sym} 1080 2960 0 0 {name=l268 sig_type=std_logic lab=pump_d}
C {lab_pin.sym} 1120 2990 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2960 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2960 0 0 {name=Idrvp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2990 0 1 {name=l271 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1380 2960 0 0 {name=l272 sig_type=std_logic lab=pump_db}
C {lab_pin.sym} 1420 2930 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2960 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {1 ns edge limits overshoot} 1360 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2960 0 0 {name=Idrvn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2930 0 1 {name=l275 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1680 2960 0 0 {name=l276 sig_type=std_logic lab=pump_db}
C {lab_pin.sym} 1720 2990 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2960 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2960 0 0 {name=Nchpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2990 0 1 {name=l279 sig_type=std_logic lab=Nch_x}
C {lab_pin.sym} 1980 2960 0 0 {name=l280 sig_type=std_logic lab=phi}
C {lab_pin.sym} 2020 2930 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2960 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {charge after plate is low} 1960 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2960 0 0 {name=Nchpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2990 0 1 {name=l283 sig_type=std_logic lab=chg}
C {lab_pin.sym} 2280 2960 0 0 {name=l284 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2320 2930 0 1 {name=l285 sig_type=std_logic lab=Nch_x}
C {lab_pin.sym} 2320 2960 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3180 0 0 {name=Nchna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3150 0 1 {name=l287 sig_type=std_logic lab=chg}
C {lab_pin.sym} 180 3180 0 0 {name=l288 sig_type=std_logic lab=phi}
C {lab_pin.sym} 220 3210 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3180 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3180 0 0 {name=Nchnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3150 0 1 {name=l291 sig_type=std_logic lab=chg}
C {lab_pin.sym} 480 3180 0 0 {name=l292 sig_type=std_logic lab=bot}
C {lab_pin.sym} 520 3210 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3180 0 1 {name=l294 sig_type=std_logic lab=vss}
T {switch gate drivers} 0 3280 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=Dtrp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l295 sig_type=std_logic lab=gtr}
C {lab_pin.sym} 180 3400 0 0 {name=l296 sig_type=std_logic lab=phi}
C {lab_pin.sym} 220 3370 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3400 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {transfer gate, low = on} 160 3445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3400 0 0 {name=Dtrn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3370 0 1 {name=l299 sig_type=std_logic lab=gtr}
C {lab_pin.sym} 480 3400 0 0 {name=l300 sig_type=std_logic lab=phi}
C {lab_pin.sym} 520 3430 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3400 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3400 0 0 {name=Dchp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3430 0 1 {name=l303 sig_type=std_logic lab=gch}
C {lab_pin.sym} 780 3400 0 0 {name=l304 sig_type=std_logic lab=chg}
C {lab_pin.sym} 820 3370 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3400 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {charge gate, low = on} 760 3445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3400 0 0 {name=Dchn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 3370 0 1 {name=l307 sig_type=std_logic lab=gch}
C {lab_pin.sym} 1080 3400 0 0 {name=l308 sig_type=std_logic lab=chg}
C {lab_pin.sym} 1120 3430 0 1 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3400 0 1 {name=l310 sig_type=std_logic lab=vss}
T {both switch gates swing between vss and vdd so that the pump starts from vboost = 0. vboost stays within a pmos threshold of vdd, which keeps an off switch off} 0 3560 0 0 0.3 0.3 {}
T {pump} 0 3720 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3840 0 0 {name=Mch L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 1 {name=l311 sig_type=std_logic lab=fly}
C {lab_pin.sym} 180 3840 0 0 {name=l312 sig_type=std_logic lab=gch}
C {lab_pin.sym} 220 3810 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3840 0 1 {name=l314 sig_type=std_logic lab=vboost}
T {charges fly to vdd} 160 3885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3840 0 0 {name=Mtr L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3870 0 1 {name=l315 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 480 3840 0 0 {name=l316 sig_type=std_logic lab=gtr}
C {lab_pin.sym} 520 3810 0 1 {name=l317 sig_type=std_logic lab=fly}
C {lab_pin.sym} 520 3840 0 1 {name=l318 sig_type=std_logic lab=vboost}
T {50 ohm, fast transfer} 460 3885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3840 0 0 {name=Cf W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3810 0 0 {name=l319 sig_type=std_logic lab=fly}
C {lab_pin.sym} 800 3870 0 0 {name=l320 sig_type=std_logic lab=bot}
T {0.4 pF, 50 uA at ss} 760 3885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3840 0 0 {name=Cout W=70 L=70 MF=10 spiceprefix=X}
C {lab_pin.sym} 1100 3810 0 0 {name=l321 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1100 3870 0 0 {name=l322 sig_type=std_logic lab=vss}
T {100 pF, 6 mV per pump} 1060 3885 0 0 0.2 0.2 {}
C {capa.sym} 1400 3840 0 0 {name=Cw_fly m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 3810 0 0 {name=l323 sig_type=std_logic lab=fly}
C {lab_pin.sym} 1400 3870 0 0 {name=l324 sig_type=std_logic lab=vss}
T {wire estimate} 1360 3885 0 0 0.2 0.2 {}
T {both pump switches have their wells on vboost. The slow plate edge keeps fly within a few tens of mV of vboost while charge moves} 0 4000 0 0 0.3 0.3 {}
