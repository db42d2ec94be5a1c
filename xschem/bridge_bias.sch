v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 90 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 150 0 0 {name=p3 lab=vboost}
C {iopin.sym} -200 180 0 0 {name=p4 lab=vgh}
C {iopin.sym} -200 210 0 0 {name=p5 lab=inp}
C {iopin.sym} -200 240 0 0 {name=p6 lab=inn}
C {iopin.sym} -200 270 0 0 {name=p7 lab=ib}
T {input common mode} 0 -20 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=Rs_p W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l9 sig_type=std_logic lab=cms}
C {lab_pin.sym} 180 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {100 kohm sense} 160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=Rs_n W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 130 0 0 {name=l12 sig_type=std_logic lab=cms}
C {lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {100 kohm sense} 460 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=Ccms W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l14 sig_type=std_logic lab=cms}
C {lab_pin.sym} 800 130 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1 pF filter} 760 145 0 0 0.2 0.2 {}
T {bias} 0 200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=Mref L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 320 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 290 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 320 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {diode for 10 uA} 160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=Ma L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l20 sig_type=std_logic lab=na}
C {lab_pin.sym} 480 320 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 290 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 320 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {10 uA into replica r} 460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 320 0 0 {name=Mb L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 320 0 0 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 290 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 320 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {10 uA into replica gate} 760 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 320 0 0 {name=Mnr L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 350 0 1 {name=l28 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1080 320 0 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1120 290 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 320 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {5 uA to tails} 1060 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mnd L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l32 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1380 320 0 0 {name=l33 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1420 350 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l35 sig_type=std_logic lab=vss}
T {tail reference} 1360 365 0 0 0.2 0.2 {}
T {replica r and replica gate} 0 420 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 200 540 0 0 {name=Rrep0 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 510 0 0 {name=l36 sig_type=std_logic lab=na}
C {lab_pin.sym} 200 570 0 0 {name=l37 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 180 540 0 0 {name=l38 sig_type=std_logic lab=vss}
T {400 ohm unit} 160 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 540 0 0 {name=Rrep1 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 510 0 0 {name=l39 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 500 570 0 0 {name=l40 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 480 540 0 0 {name=l41 sig_type=std_logic lab=vss}
T {400 ohm unit} 460 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 540 0 0 {name=Rrep2 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 510 0 0 {name=l42 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 800 570 0 0 {name=l43 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 780 540 0 0 {name=l44 sig_type=std_logic lab=vss}
T {400 ohm unit} 760 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 540 0 0 {name=Rrep3 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 510 0 0 {name=l45 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1100 570 0 0 {name=l46 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1080 540 0 0 {name=l47 sig_type=std_logic lab=vss}
T {400 ohm unit} 1060 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 540 0 0 {name=Rrep4 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 510 0 0 {name=l48 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1400 570 0 0 {name=l49 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1380 540 0 0 {name=l50 sig_type=std_logic lab=vss}
T {400 ohm unit} 1360 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 540 0 0 {name=Rrep5 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 510 0 0 {name=l51 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1700 570 0 0 {name=l52 sig_type=std_logic lab=nr6}
C {lab_pin.sym} 1680 540 0 0 {name=l53 sig_type=std_logic lab=vss}
T {400 ohm unit} 1660 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 540 0 0 {name=Rrep6 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 510 0 0 {name=l54 sig_type=std_logic lab=nr6}
C {lab_pin.sym} 2000 570 0 0 {name=l55 sig_type=std_logic lab=nr7}
C {lab_pin.sym} 1980 540 0 0 {name=l56 sig_type=std_logic lab=vss}
T {400 ohm unit} 1960 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 540 0 0 {name=Rrep7 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 510 0 0 {name=l57 sig_type=std_logic lab=nr7}
C {lab_pin.sym} 2300 570 0 0 {name=l58 sig_type=std_logic lab=nr8}
C {lab_pin.sym} 2280 540 0 0 {name=l59 sig_type=std_logic lab=vss}
T {400 ohm unit} 2260 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 760 0 0 {name=Rrep8 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 730 0 0 {name=l60 sig_type=std_logic lab=nr8}
C {lab_pin.sym} 200 790 0 0 {name=l61 sig_type=std_logic lab=nr9}
C {lab_pin.sym} 180 760 0 0 {name=l62 sig_type=std_logic lab=vss}
T {400 ohm unit} 160 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 760 0 0 {name=Rrep9 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 730 0 0 {name=l63 sig_type=std_logic lab=nr9}
C {lab_pin.sym} 500 790 0 0 {name=l64 sig_type=std_logic lab=nr10}
C {lab_pin.sym} 480 760 0 0 {name=l65 sig_type=std_logic lab=vss}
T {400 ohm unit} 460 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 760 0 0 {name=Rrep10 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 730 0 0 {name=l66 sig_type=std_logic lab=nr10}
C {lab_pin.sym} 800 790 0 0 {name=l67 sig_type=std_logic lab=nr11}
C {lab_pin.sym} 780 760 0 0 {name=l68 sig_type=std_logic lab=vss}
T {400 ohm unit} 760 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 760 0 0 {name=Rrep11 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 730 0 0 {name=l69 sig_type=std_logic lab=nr11}
C {lab_pin.sym} 1100 790 0 0 {name=l70 sig_type=std_logic lab=nr12}
C {lab_pin.sym} 1080 760 0 0 {name=l71 sig_type=std_logic lab=vss}
T {400 ohm unit} 1060 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 760 0 0 {name=Rrep12 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 730 0 0 {name=l72 sig_type=std_logic lab=nr12}
C {lab_pin.sym} 1400 790 0 0 {name=l73 sig_type=std_logic lab=nr13}
C {lab_pin.sym} 1380 760 0 0 {name=l74 sig_type=std_logic lab=vss}
T {400 ohm unit} 1360 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 760 0 0 {name=Rrep13 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 730 0 0 {name=l75 sig_type=std_logic lab=nr13}
C {lab_pin.sym} 1700 790 0 0 {name=l76 sig_type=std_logic lab=nr14}
C {lab_pin.sym} 1680 760 0 0 {name=l77 sig_type=std_logic lab=vss}
T {400 ohm unit} 1660 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 760 0 0 {name=Rrep14 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 730 0 0 {name=l78 sig_type=std_logic lab=nr14}
C {lab_pin.sym} 2000 790 0 0 {name=l79 sig_type=std_logic lab=nr15}
C {lab_pin.sym} 1980 760 0 0 {name=l80 sig_type=std_logic lab=vss}
T {400 ohm unit} 1960 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 760 0 0 {name=Rrep15 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 730 0 0 {name=l81 sig_type=std_logic lab=nr15}
C {lab_pin.sym} 2300 790 0 0 {name=l82 sig_type=std_logic lab=nr16}
C {lab_pin.sym} 2280 760 0 0 {name=l83 sig_type=std_logic lab=vss}
T {400 ohm unit} 2260 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=Rrep16 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 950 0 0 {name=l84 sig_type=std_logic lab=nr16}
C {lab_pin.sym} 200 1010 0 0 {name=l85 sig_type=std_logic lab=nr17}
C {lab_pin.sym} 180 980 0 0 {name=l86 sig_type=std_logic lab=vss}
T {400 ohm unit} 160 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 980 0 0 {name=Rrep17 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 950 0 0 {name=l87 sig_type=std_logic lab=nr17}
C {lab_pin.sym} 500 1010 0 0 {name=l88 sig_type=std_logic lab=nr18}
C {lab_pin.sym} 480 980 0 0 {name=l89 sig_type=std_logic lab=vss}
T {400 ohm unit} 460 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 980 0 0 {name=Rrep18 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 950 0 0 {name=l90 sig_type=std_logic lab=nr18}
C {lab_pin.sym} 800 1010 0 0 {name=l91 sig_type=std_logic lab=nr19}
C {lab_pin.sym} 780 980 0 0 {name=l92 sig_type=std_logic lab=vss}
T {400 ohm unit} 760 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 980 0 0 {name=Rrep19 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 950 0 0 {name=l93 sig_type=std_logic lab=nr19}
C {lab_pin.sym} 1100 1010 0 0 {name=l94 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1080 980 0 0 {name=l95 sig_type=std_logic lab=vss}
T {400 ohm unit} 1060 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 980 0 0 {name=Rrep20 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 950 0 0 {name=l96 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1400 1010 0 0 {name=l97 sig_type=std_logic lab=nr21}
C {lab_pin.sym} 1380 980 0 0 {name=l98 sig_type=std_logic lab=vss}
T {400 ohm unit} 1360 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 980 0 0 {name=Rrep21 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 950 0 0 {name=l99 sig_type=std_logic lab=nr21}
C {lab_pin.sym} 1700 1010 0 0 {name=l100 sig_type=std_logic lab=nr22}
C {lab_pin.sym} 1680 980 0 0 {name=l101 sig_type=std_logic lab=vss}
T {400 ohm unit} 1660 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 980 0 0 {name=Rrep22 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 950 0 0 {name=l102 sig_type=std_logic lab=nr22}
C {lab_pin.sym} 2000 1010 0 0 {name=l103 sig_type=std_logic lab=nr23}
C {lab_pin.sym} 1980 980 0 0 {name=l104 sig_type=std_logic lab=vss}
T {400 ohm unit} 1960 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 980 0 0 {name=Rrep23 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 950 0 0 {name=l105 sig_type=std_logic lab=nr23}
C {lab_pin.sym} 2300 1010 0 0 {name=l106 sig_type=std_logic lab=nr24}
C {lab_pin.sym} 2280 980 0 0 {name=l107 sig_type=std_logic lab=vss}
T {400 ohm unit} 2260 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=Rrep24 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l108 sig_type=std_logic lab=nr24}
C {lab_pin.sym} 200 1230 0 0 {name=l109 sig_type=std_logic lab=nr25}
C {lab_pin.sym} 180 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {400 ohm unit} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1200 0 0 {name=Rrep25 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1170 0 0 {name=l111 sig_type=std_logic lab=nr25}
C {lab_pin.sym} 500 1230 0 0 {name=l112 sig_type=std_logic lab=nr26}
C {lab_pin.sym} 480 1200 0 0 {name=l113 sig_type=std_logic lab=vss}
T {400 ohm unit} 460 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=Rrep26 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l114 sig_type=std_logic lab=nr26}
C {lab_pin.sym} 800 1230 0 0 {name=l115 sig_type=std_logic lab=nr27}
C {lab_pin.sym} 780 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {400 ohm unit} 760 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1200 0 0 {name=Rrep27 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l117 sig_type=std_logic lab=nr27}
C {lab_pin.sym} 1100 1230 0 0 {name=l118 sig_type=std_logic lab=nr28}
C {lab_pin.sym} 1080 1200 0 0 {name=l119 sig_type=std_logic lab=vss}
T {400 ohm unit} 1060 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=Rrep28 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l120 sig_type=std_logic lab=nr28}
C {lab_pin.sym} 1400 1230 0 0 {name=l121 sig_type=std_logic lab=nr29}
C {lab_pin.sym} 1380 1200 0 0 {name=l122 sig_type=std_logic lab=vss}
T {400 ohm unit} 1360 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=Rrep29 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l123 sig_type=std_logic lab=nr29}
C {lab_pin.sym} 1700 1230 0 0 {name=l124 sig_type=std_logic lab=nr30}
C {lab_pin.sym} 1680 1200 0 0 {name=l125 sig_type=std_logic lab=vss}
T {400 ohm unit} 1660 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=Rrep30 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l126 sig_type=std_logic lab=nr30}
C {lab_pin.sym} 2000 1230 0 0 {name=l127 sig_type=std_logic lab=nr31}
C {lab_pin.sym} 1980 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {400 ohm unit} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=Rrep31 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1170 0 0 {name=l129 sig_type=std_logic lab=nr31}
C {lab_pin.sym} 2300 1230 0 0 {name=l130 sig_type=std_logic lab=nr32}
C {lab_pin.sym} 2280 1200 0 0 {name=l131 sig_type=std_logic lab=vss}
T {400 ohm unit} 2260 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1420 0 0 {name=Rrep32 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1390 0 0 {name=l132 sig_type=std_logic lab=nr32}
C {lab_pin.sym} 200 1450 0 0 {name=l133 sig_type=std_logic lab=nr33}
C {lab_pin.sym} 180 1420 0 0 {name=l134 sig_type=std_logic lab=vss}
T {400 ohm unit} 160 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1420 0 0 {name=Rrep33 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1390 0 0 {name=l135 sig_type=std_logic lab=nr33}
C {lab_pin.sym} 500 1450 0 0 {name=l136 sig_type=std_logic lab=nr34}
C {lab_pin.sym} 480 1420 0 0 {name=l137 sig_type=std_logic lab=vss}
T {400 ohm unit} 460 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1420 0 0 {name=Rrep34 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1390 0 0 {name=l138 sig_type=std_logic lab=nr34}
C {lab_pin.sym} 800 1450 0 0 {name=l139 sig_type=std_logic lab=nr35}
C {lab_pin.sym} 780 1420 0 0 {name=l140 sig_type=std_logic lab=vss}
T {400 ohm unit} 760 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1420 0 0 {name=Rrep35 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1390 0 0 {name=l141 sig_type=std_logic lab=nr35}
C {lab_pin.sym} 1100 1450 0 0 {name=l142 sig_type=std_logic lab=nr36}
C {lab_pin.sym} 1080 1420 0 0 {name=l143 sig_type=std_logic lab=vss}
T {400 ohm unit} 1060 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1420 0 0 {name=Rrep36 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1390 0 0 {name=l144 sig_type=std_logic lab=nr36}
C {lab_pin.sym} 1400 1450 0 0 {name=l145 sig_type=std_logic lab=nr37}
C {lab_pin.sym} 1380 1420 0 0 {name=l146 sig_type=std_logic lab=vss}
T {400 ohm unit} 1360 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1420 0 0 {name=Rrep37 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1390 0 0 {name=l147 sig_type=std_logic lab=nr37}
C {lab_pin.sym} 1700 1450 0 0 {name=l148 sig_type=std_logic lab=nr38}
C {lab_pin.sym} 1680 1420 0 0 {name=l149 sig_type=std_logic lab=vss}
T {400 ohm unit} 1660 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1420 0 0 {name=Rrep38 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1390 0 0 {name=l150 sig_type=std_logic lab=nr38}
C {lab_pin.sym} 2000 1450 0 0 {name=l151 sig_type=std_logic lab=nr39}
C {lab_pin.sym} 1980 1420 0 0 {name=l152 sig_type=std_logic lab=vss}
T {400 ohm unit} 1960 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1420 0 0 {name=Rrep39 W=2.85 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1390 0 0 {name=l153 sig_type=std_logic lab=nr39}
C {lab_pin.sym} 2300 1450 0 0 {name=l154 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2280 1420 0 0 {name=l155 sig_type=std_logic lab=vss}
T {400 ohm unit} 2260 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1640 0 0 {name=Mrep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1610 0 1 {name=l156 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 1640 0 0 {name=l157 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 220 1670 0 1 {name=l158 sig_type=std_logic lab=nc}
C {lab_pin.sym} 220 1640 0 1 {name=l159 sig_type=std_logic lab=cms}
T {one finger, 1/54 of a gate} 160 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1640 0 0 {name=Mrepp L=7.94 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l160 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 1640 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1610 0 1 {name=l162 sig_type=std_logic lab=nc}
C {lab_pin.sym} 520 1640 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {bridge pmos / 54} 460 1685 0 0 0.2 0.2 {}
T {40 units of 400 ohm against one 1 um finger (a bridge gate has 54), so the regulated gate is 296 ohm. 160 mV drops across each at 10 uA, centred on the input common mode by the buffer at nmid} 0 1800 0 0 0.3 0.3 {}
T {common-mode buffer} 0 1960 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=Mc1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l164 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 180 2080 0 0 {name=l165 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 220 2110 0 1 {name=l166 sig_type=std_logic lab=ct}
C {lab_pin.sym} 220 2080 0 1 {name=l167 sig_type=std_logic lab=vss}
T {input pair} 160 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2080 0 0 {name=Mc2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2050 0 1 {name=l168 sig_type=std_logic lab=co}
C {lab_pin.sym} 480 2080 0 0 {name=l169 sig_type=std_logic lab=cms}
C {lab_pin.sym} 520 2110 0 1 {name=l170 sig_type=std_logic lab=ct}
C {lab_pin.sym} 520 2080 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2080 0 0 {name=Mc3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2110 0 1 {name=l172 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 780 2080 0 0 {name=l173 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 820 2050 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {mirror load} 760 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2080 0 0 {name=Mc4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 2110 0 1 {name=l176 sig_type=std_logic lab=co}
C {lab_pin.sym} 1080 2080 0 0 {name=l177 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 1120 2050 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2080 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=Mct L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l180 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1380 2080 0 0 {name=l181 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1420 2110 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2080 0 1 {name=l183 sig_type=std_logic lab=vss}
T {5 uA tail} 1360 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2080 0 0 {name=Mcs L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2050 0 1 {name=l184 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1680 2080 0 0 {name=l185 sig_type=std_logic lab=co}
C {lab_pin.sym} 1720 2110 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2080 0 1 {name=l187 sig_type=std_logic lab=vss}
T {sinks both 10 uA branches} 1660 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2080 0 0 {name=Ccc W=22.0863 L=22.0863 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2050 0 0 {name=l188 sig_type=std_logic lab=co}
C {lab_pin.sym} 2000 2110 0 0 {name=l189 sig_type=std_logic lab=nc}
T {1 pF miller} 1960 2125 0 0 0.2 0.2 {}
T {error amplifier on vboost} 0 2180 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=Me1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l190 sig_type=std_logic lab=e1c}
C {lab_pin.sym} 180 2300 0 0 {name=l191 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 2330 0 1 {name=l192 sig_type=std_logic lab=et}
C {lab_pin.sym} 220 2300 0 1 {name=l193 sig_type=std_logic lab=vss}
T {input pair} 160 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2300 0 0 {name=Me2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l194 sig_type=std_logic lab=e2c}
C {lab_pin.sym} 480 2300 0 0 {name=l195 sig_type=std_logic lab=na}
C {lab_pin.sym} 520 2330 0 1 {name=l196 sig_type=std_logic lab=et}
C {lab_pin.sym} 520 2300 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=Me1c L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l198 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 780 2300 0 0 {name=l199 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 820 2330 0 1 {name=l200 sig_type=std_logic lab=e1c}
C {lab_pin.sym} 820 2300 0 1 {name=l201 sig_type=std_logic lab=vss}
T {cascode, equal drains} 760 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2300 0 0 {name=Me2c L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l202 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1080 2300 0 0 {name=l203 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 1120 2330 0 1 {name=l204 sig_type=std_logic lab=e2c}
C {lab_pin.sym} 1120 2300 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2300 0 0 {name=Me3 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2330 0 1 {name=l206 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 1380 2300 0 0 {name=l207 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 1420 2270 0 1 {name=l208 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1420 2300 0 1 {name=l209 sig_type=std_logic lab=vboost}
T {long load, low offset} 1360 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2300 0 0 {name=Me4 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 2330 0 1 {name=l210 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1680 2300 0 0 {name=l211 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 1720 2270 0 1 {name=l212 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1720 2300 0 1 {name=l213 sig_type=std_logic lab=vboost}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2300 0 0 {name=Met L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l214 sig_type=std_logic lab=et}
C {lab_pin.sym} 1980 2300 0 0 {name=l215 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2020 2330 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2300 0 1 {name=l217 sig_type=std_logic lab=vss}
T {tail} 1960 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2300 0 0 {name=Mkick L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2270 0 1 {name=l218 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2280 2300 0 0 {name=l219 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 2330 0 1 {name=l220 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 2320 2300 0 1 {name=l221 sig_type=std_logic lab=vss}
T {start-up pull-up} 2260 2345 0 0 0.2 0.2 {}
T {Mkick lifts vgh to about nb - vt while the replica gate is off at start-up. In regulation nb sits 0.5 V below vgh and Mkick is off} 0 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2740 0 0 {name=Cdec W=70 L=70 MF=6 spiceprefix=X}
C {lab_pin.sym} 200 2710 0 0 {name=l222 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 200 2770 0 0 {name=l223 sig_type=std_logic lab=vss}
T {60 pF, dominant pole} 160 2785 0 0 0.2 0.2 {}
C {capa.sym} 500 2740 0 0 {name=Cw_vgh m=1 value=60f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 2710 0 0 {name=l224 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 500 2770 0 0 {name=l225 sig_type=std_logic lab=vss}
T {wire estimate} 460 2785 0 0 0.2 0.2 {}
T {slew assist} 0 2900 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3020 0 0 {name=Ms1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2990 0 1 {name=l226 sig_type=std_logic lab=sd}
C {lab_pin.sym} 180 3020 0 0 {name=l227 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 3050 0 1 {name=l228 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 3020 0 1 {name=l229 sig_type=std_logic lab=vss}
T {senses nb} 160 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3020 0 0 {name=Ms2 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2990 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3020 0 0 {name=l231 sig_type=std_logic lab=na}
C {lab_pin.sym} 520 3050 0 1 {name=l232 sig_type=std_logic lab=st}
C {lab_pin.sym} 520 3020 0 1 {name=l233 sig_type=std_logic lab=vss}
T {4 x ms1, trips near +50 mV} 460 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3020 0 0 {name=Mst L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2990 0 1 {name=l234 sig_type=std_logic lab=st}
C {lab_pin.sym} 780 3020 0 0 {name=l235 sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 3050 0 1 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3020 0 1 {name=l237 sig_type=std_logic lab=vss}
T {5 uA tail} 760 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3020 0 0 {name=Msd L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2990 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 3020 0 0 {name=l239 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1120 3050 0 1 {name=l240 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1120 3020 0 1 {name=l241 sig_type=std_logic lab=vdd}
T {diode} 1060 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3020 0 0 {name=Msm L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2990 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 3020 0 0 {name=l243 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1420 3050 0 1 {name=l244 sig_type=std_logic lab=slew}
C {lab_pin.sym} 1420 3020 0 1 {name=l245 sig_type=std_logic lab=vdd}
T {2 x ms1 current} 1360 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3020 0 0 {name=Mks L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2990 0 1 {name=l246 sig_type=std_logic lab=slew}
C {lab_pin.sym} 1680 3020 0 0 {name=l247 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1720 3050 0 1 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3020 0 1 {name=l249 sig_type=std_logic lab=vss}
T {5 uA threshold} 1660 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3020 0 0 {name=Mip L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2990 0 1 {name=l250 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1980 3020 0 0 {name=l251 sig_type=std_logic lab=slew}
C {lab_pin.sym} 2020 3050 0 1 {name=l252 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2020 3020 0 1 {name=l253 sig_type=std_logic lab=vboost}
T {shifts to vboost} 1960 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3020 0 0 {name=Min L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2990 0 1 {name=l254 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2280 3020 0 0 {name=l255 sig_type=std_logic lab=slew}
C {lab_pin.sym} 2320 3050 0 1 {name=l256 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2320 3020 0 1 {name=l257 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3020 0 0 {name=Mpu L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2990 0 1 {name=l258 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2580 3020 0 0 {name=l259 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2620 3050 0 1 {name=l260 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 2620 3020 0 1 {name=l261 sig_type=std_logic lab=vboost}
T {lifts cdec 0.6 V/us at ss_cold} 2560 3065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 3020 0 0 {name=Mon L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 2990 0 1 {name=l262 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2880 3020 0 0 {name=l263 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2920 3050 0 1 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 3020 0 1 {name=l265 sig_type=std_logic lab=vss}
T {no lift without bias} 2860 3065 0 0 0.2 0.2 {}
T {while vgh is far below its level the replica gate is off and nb sits near vdd. The comparator then turns Mpu on, which lifts vgh from vboost far faster than the amplifier can with its 5 uA tail, and releases it when nb comes within about 50 mV of na. Mpu is held off from vboost, not vdd, because vboost is above vdd at ss} 0 3140 0 0 0.3 0.3 {}
