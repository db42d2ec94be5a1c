v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=thp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ck}
C {opin.sym} -400 280 0 0 {name=p8 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {long channel delays the strobe, so the mdac opens X_sv before the kick-back} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=cki}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives tail and precharge} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=cki}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M5 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 600 0 0 {name=l18 sig_type=std_logic lab=cki}
C {lab_pin.sym} 520 630 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail, fast evaluation} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=M6 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l21 sig_type=std_logic lab=dl}
C {lab_pin.sym} 380 450 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 480 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 450 0 0 {name=l24 sig_type=std_logic lab=vss}
T {gate area for offset} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=M7 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l25 sig_type=std_logic lab=dr}
C {lab_pin.sym} 580 450 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 480 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 450 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 450 0 0 {name=M8 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l29 sig_type=std_logic lab=dl}
C {lab_pin.sym} 780 450 0 0 {name=l30 sig_type=std_logic lab=thn}
C {lab_pin.sym} 820 480 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 450 0 0 {name=l32 sig_type=std_logic lab=vss}
T {threshold pair matches input pair} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 450 0 0 {name=M9 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l33 sig_type=std_logic lab=dr}
C {lab_pin.sym} 980 450 0 0 {name=l34 sig_type=std_logic lab=thp}
C {lab_pin.sym} 1020 480 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=outl}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=outr}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=dl}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {long for latch offset} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=outr}
C {lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M12 W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l45 sig_type=std_logic lab=outl}
C {lab_pin.sym} 380 150 0 0 {name=l46 sig_type=std_logic lab=outr}
C {lab_pin.sym} 420 120 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 150 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M13 W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 0 {name=l49 sig_type=std_logic lab=outr}
C {lab_pin.sym} 580 150 0 0 {name=l50 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 120 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 150 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 180 0 0 {name=l53 sig_type=std_logic lab=outl}
C {lab_pin.sym} 780 150 0 0 {name=l54 sig_type=std_logic lab=cki}
C {lab_pin.sym} 820 120 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 150 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {precharge} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l57 sig_type=std_logic lab=outr}
C {lab_pin.sym} 980 150 0 0 {name=l58 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1020 120 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l61 sig_type=std_logic lab=dl}
C {lab_pin.sym} 780 300 0 0 {name=l62 sig_type=std_logic lab=cki}
C {lab_pin.sym} 820 270 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l65 sig_type=std_logic lab=dr}
C {lab_pin.sym} 980 300 0 0 {name=l66 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1020 270 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l69 sig_type=std_logic lab=setl}
C {lab_pin.sym} 1280 0 0 0 {name=l70 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1320 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {isolate latch state from outl, outr} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l73 sig_type=std_logic lab=setl}
C {lab_pin.sym} 1280 150 0 0 {name=l74 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1320 180 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 150 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l77 sig_type=std_logic lab=resetl}
C {lab_pin.sym} 1480 0 0 0 {name=l78 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1520 -30 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l81 sig_type=std_logic lab=resetl}
C {lab_pin.sym} 1480 150 0 0 {name=l82 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1520 180 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l85 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1680 0 0 0 {name=l86 sig_type=std_logic lab=setl}
C {lab_pin.sym} 1720 -30 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {holds q through precharge} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l89 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1680 100 0 0 {name=l90 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1720 70 0 0 {name=l91 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1720 100 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l93 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1680 200 0 0 {name=l94 sig_type=std_logic lab=setl}
C {lab_pin.sym} 1720 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l97 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1680 300 0 0 {name=l98 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1720 330 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l101 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1880 0 0 0 {name=l102 sig_type=std_logic lab=resetl}
C {lab_pin.sym} 1920 -30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 0 {name=l105 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1880 100 0 0 {name=l106 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1920 70 0 0 {name=l107 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1920 100 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l109 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1880 200 0 0 {name=l110 sig_type=std_logic lab=resetl}
C {lab_pin.sym} 1920 230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l113 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1880 300 0 0 {name=l114 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 1920 330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l117 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 0 0 0 {name=l118 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2120 -30 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {output driver} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 150 0 0 {name=l122 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2120 180 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 150 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l125 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2280 0 0 0 {name=l126 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2320 -30 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {dummy balances the latch} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l129 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2280 150 0 0 {name=l130 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2320 180 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 150 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 2100 400 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 2100 370 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 430 0 0 {name=l134 sig_type=std_logic lab=vss}
T {q wire estimate} 2160 390 0 0 0.2 0.2 {}
C {capa.sym} 2300 400 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 2300 370 0 0 {name=l135 sig_type=std_logic lab=outl}
C {lab_pin.sym} 2300 430 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 2400 400 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 2400 370 0 0 {name=l137 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2400 430 0 0 {name=l138 sig_type=std_logic lab=vss}
T {latch wire estimates} 2300 470 0 0 0.2 0.2 {}
