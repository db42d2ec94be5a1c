v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 160 0 0 {name=p5 lab=outp}
C {opin.sym} -200 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -200 280 0 0 {name=p8 lab=cm1}
C {ipin.sym} -200 320 0 0 {name=p9 lab=cm2}
C {iopin.sym} -200 360 0 0 {name=p10 lab=ib}
T {input pair and tail} -40 -95 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=64 L=0.25 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l104 sig_type=std_logic lab=vss}
T {short for gm and noise, 16 um2 for offset} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=64 L=0.25 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l105 sig_type=std_logic lab=dn}
C {lab_pin.sym} 240 0 0 0 {name=l106 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 30 0 0 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l108 sig_type=std_logic lab=vss}
T {matched to M1} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M46 W=40 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l109 sig_type=std_logic lab=fp}
C {lab_pin.sym} 500 0 0 0 {name=l110 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 540 30 0 0 {name=l111 sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 0 0 0 {name=l112 sig_type=std_logic lab=vss}
T {hides input drain conductance} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M47 W=40 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l113 sig_type=std_logic lab=fn}
C {lab_pin.sym} 760 0 0 0 {name=l114 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 800 30 0 0 {name=l115 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 0 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 W=32 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l117 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 30 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l120 sig_type=std_logic lab=vss}
T {160 uA, 8 units of M11} 1080 45 0 0 0.2 0.2 {}
T {folded cascode} -40 125 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M4 W=600 L=3 nf=60 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l121 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 220 0 0 {name=l122 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 190 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {120 uA, 6 times M10} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=M5 W=600 L=3 nf=60 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l125 sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 220 0 0 {name=l126 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 190 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {matched to M4} 300 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=M6 W=128 L=1.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 220 0 0 {name=l130 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 190 0 0 {name=l131 sig_type=std_logic lab=fp}
C {lab_pin.sym} 540 220 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {wide for headroom at 1.62 V} 560 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=M7 W=128 L=1.5 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 760 220 0 0 {name=l134 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 190 0 0 {name=l135 sig_type=std_logic lab=fn}
C {lab_pin.sym} 800 220 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=M8 W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 220 0 0 {name=l138 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 250 0 0 {name=l139 sig_type=std_logic lab=np}
C {lab_pin.sym} 1060 220 0 0 {name=l140 sig_type=std_logic lab=vss}
T {cascode} 1080 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 220 0 0 {name=M9 W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 220 0 0 {name=l142 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 250 0 0 {name=l143 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1320 220 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 220 0 0 {name=M12 W=12 L=2 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l145 sig_type=std_logic lab=np}
C {lab_pin.sym} 1540 220 0 0 {name=l146 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 250 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l148 sig_type=std_logic lab=vss}
T {common-mode control} 1600 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 220 0 0 {name=M13 W=12 L=2 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l149 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1800 220 0 0 {name=l150 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1840 250 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 220 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M50 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l153 sig_type=std_logic lab=np}
C {lab_pin.sym} -20 440 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 470 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l156 sig_type=std_logic lab=vss}
T {fixed part} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=M51 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l157 sig_type=std_logic lab=nn}
C {lab_pin.sym} 240 440 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 470 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l160 sig_type=std_logic lab=vss}
T {bias from ib} -40 565 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M10 W=100 L=3 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l161 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 660 0 0 {name=l162 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {20 uA sunk by bias} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 660 0 0 {name=M14 W=100 L=3 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 660 0 0 {name=l166 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 630 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l169 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 660 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 690 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit of tail and sinks} 560 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 660 0 0 {name=M15 W=50.0 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l173 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 760 660 0 0 {name=l174 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 630 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 660 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=M16 W=0.45 L=1.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l177 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 660 0 0 {name=l178 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 690 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l180 sig_type=std_logic lab=vss}
T {weak diode sets cascode gate} 1080 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 660 0 0 {name=M17 W=2.0 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l181 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 660 0 0 {name=l182 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 690 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 660 0 0 {name=R1 W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 630 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 690 0 0 {name=l186 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1540 660 0 0 {name=l187 sig_type=std_logic lab=vss}
T {fixed 0.14 V of the gap above M4} 1600 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 660 0 0 {name=M18 W=5 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l188 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1800 660 0 0 {name=l189 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1840 630 0 0 {name=l190 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1840 660 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {6x density of M6, gap tracks vdsat} 1860 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M19 W=50.0 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l192 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -20 880 0 0 {name=l193 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 850 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 880 0 0 {name=M48 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l196 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 240 880 0 0 {name=l197 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 910 0 0 {name=l198 sig_type=std_logic lab=vbc1}
C {lab_pin.sym} 280 880 0 0 {name=l199 sig_type=std_logic lab=vss}
T {two diodes, about 1.6 V} 300 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=M49 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l200 sig_type=std_logic lab=vbc1}
C {lab_pin.sym} 500 880 0 0 {name=l201 sig_type=std_logic lab=vbc1}
C {lab_pin.sym} 540 910 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l203 sig_type=std_logic lab=vss}
T {switched-capacitor common-mode feedback} -40 1005 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l204 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l205 sig_type=std_logic lab=cmc}
T {sense, 100 fF} 40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=C2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l206 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 1130 0 0 {name=l207 sig_type=std_logic lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=C3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l208 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 1130 0 0 {name=l209 sig_type=std_logic lab=sq}
T {refresh, 100 fF} 560 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1100 0 0 {name=C4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=l210 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 1130 0 0 {name=l211 sig_type=std_logic lab=sr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l212 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 1100 0 0 {name=l213 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1060 1130 0 0 {name=l214 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 1100 0 0 {name=l215 sig_type=std_logic lab=vss}
T {small, charge injection} 1080 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1100 0 0 {name=M21 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l216 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 1100 0 0 {name=l217 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1320 1070 0 0 {name=l218 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 1100 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1100 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l220 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1540 1100 0 0 {name=l221 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1580 1130 0 0 {name=l222 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 1100 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1100 0 0 {name=M23 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 0 {name=l224 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 1100 0 0 {name=l225 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1840 1070 0 0 {name=l226 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1840 1100 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l228 sig_type=std_logic lab=sq}
C {lab_pin.sym} -20 1320 0 0 {name=l229 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 1350 0 0 {name=l230 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1320 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1320 0 0 {name=M25 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1350 0 0 {name=l232 sig_type=std_logic lab=sq}
C {lab_pin.sym} 240 1320 0 0 {name=l233 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 280 1290 0 0 {name=l234 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 1320 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1320 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l236 sig_type=std_logic lab=sr}
C {lab_pin.sym} 500 1320 0 0 {name=l237 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 540 1350 0 0 {name=l238 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 1320 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1320 0 0 {name=M27 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1350 0 0 {name=l240 sig_type=std_logic lab=sr}
C {lab_pin.sym} 760 1320 0 0 {name=l241 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 800 1290 0 0 {name=l242 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 1320 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1320 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l244 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 1320 0 0 {name=l245 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1060 1350 0 0 {name=l246 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 1320 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1320 0 0 {name=M29 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l248 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 1320 0 0 {name=l249 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1320 1290 0 0 {name=l250 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 1320 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1320 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=l252 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1540 1320 0 0 {name=l253 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1580 1350 0 0 {name=l254 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 1320 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1320 0 0 {name=M31 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 0 {name=l256 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 1320 0 0 {name=l257 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1840 1290 0 0 {name=l258 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 1320 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l260 sig_type=std_logic lab=sq}
C {lab_pin.sym} -20 1540 0 0 {name=l261 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 20 1570 0 0 {name=l262 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 1540 0 0 {name=l263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1540 0 0 {name=M33 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l264 sig_type=std_logic lab=sq}
C {lab_pin.sym} 240 1540 0 0 {name=l265 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 280 1510 0 0 {name=l266 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 280 1540 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1540 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l268 sig_type=std_logic lab=sr}
C {lab_pin.sym} 500 1540 0 0 {name=l269 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 540 1570 0 0 {name=l270 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 1540 0 0 {name=l271 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1540 0 0 {name=M35 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l272 sig_type=std_logic lab=sr}
C {lab_pin.sym} 760 1540 0 0 {name=l273 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 800 1510 0 0 {name=l274 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 800 1540 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l276 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1020 1540 0 0 {name=l277 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1060 1570 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l279 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l280 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1280 1540 0 0 {name=l281 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1320 1510 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1540 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=l284 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1540 1540 0 0 {name=l285 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1580 1570 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1540 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1540 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l288 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1800 1540 0 0 {name=l289 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1840 1510 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1540 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {wire estimates} -40 1665 0 0 0.3 0.3 {}
C {capa.sym} 0 1760 0 0 {name=C10 value=10f m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l292 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1790 0 0 {name=l293 sig_type=std_logic lab=vss}
T {wire estimate} 40 1805 0 0 0.2 0.2 {}
C {capa.sym} 260 1760 0 0 {name=C11 value=10f m=1}
C {lab_pin.sym} 260 1730 0 0 {name=l294 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 1790 0 0 {name=l295 sig_type=std_logic lab=vss}
T {wire estimate} 300 1805 0 0 0.2 0.2 {}
C {capa.sym} 520 1760 0 0 {name=C12 value=20f m=1}
C {lab_pin.sym} 520 1730 0 0 {name=l296 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 1790 0 0 {name=l297 sig_type=std_logic lab=vss}
T {wire estimate} 560 1805 0 0 0.2 0.2 {}
C {capa.sym} 780 1760 0 0 {name=C13 value=20f m=1}
C {lab_pin.sym} 780 1730 0 0 {name=l298 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 1790 0 0 {name=l299 sig_type=std_logic lab=vss}
T {wire estimate} 820 1805 0 0 0.2 0.2 {}
T {output load} 1000 1665 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=C5 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l300 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1790 0 0 {name=l301 sig_type=std_logic lab=outn}
T {100 fF across the outputs sets the noise bandwidth} 1080 1805 0 0 0.2 0.2 {}
