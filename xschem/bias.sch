v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib_ota}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ib_bb}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ib_bo}
T {cascoded nmos mirror, 5 uA a unit} -40 -95 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l103 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=l104 sig_type=std_logic lab=vss}
T {cascode, input, 10 uA} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 0 0 0 {name=l106 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l108 sig_type=std_logic lab=vss}
T {unit, long for matching} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l110 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 0 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l113 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 0 0 0 {name=l114 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 30 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l117 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1020 0 0 0 {name=l118 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l119 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 1060 0 0 0 {name=l120 sig_type=std_logic lab=vss}
T {cascode, ota, 20 uA} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l121 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 1280 0 0 0 {name=l122 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 30 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l125 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1540 0 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l127 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 1580 0 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l129 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 1800 0 0 0 {name=l130 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1840 30 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l133 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} -20 220 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l135 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 20 220 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=M10 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l137 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 240 220 0 0 {name=l138 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 250 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l141 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 500 220 0 0 {name=l142 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 250 0 0 {name=l143 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 540 220 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=M12 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l145 sig_type=std_logic lab=n_ib_ota}
C {lab_pin.sym} 760 220 0 0 {name=l146 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 250 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=M13 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l149 sig_type=std_logic lab=ib_bb}
C {lab_pin.sym} 1020 220 0 0 {name=l150 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 250 0 0 {name=l151 sig_type=std_logic lab=n_ib_bb}
C {lab_pin.sym} 1060 220 0 0 {name=l152 sig_type=std_logic lab=vss}
T {cascode, bridge_bias, 10 uA} 1080 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 220 0 0 {name=M14 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l153 sig_type=std_logic lab=n_ib_bb}
C {lab_pin.sym} 1280 220 0 0 {name=l154 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 250 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 220 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l157 sig_type=std_logic lab=ib_bb}
C {lab_pin.sym} 1540 220 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 250 0 0 {name=l159 sig_type=std_logic lab=n_ib_bb}
C {lab_pin.sym} 1580 220 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 220 0 0 {name=M16 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l161 sig_type=std_logic lab=n_ib_bb}
C {lab_pin.sym} 1800 220 0 0 {name=l162 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1840 250 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 220 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l165 sig_type=std_logic lab=ib_bo}
C {lab_pin.sym} -20 440 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 470 0 0 {name=l167 sig_type=std_logic lab=n_ib_bo}
C {lab_pin.sym} 20 440 0 0 {name=l168 sig_type=std_logic lab=vss}
T {cascode, boost, 5 uA} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=M18 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l169 sig_type=std_logic lab=n_ib_bo}
C {lab_pin.sym} 240 440 0 0 {name=l170 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 470 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l172 sig_type=std_logic lab=vss}
