* extracted-style sampler with known couplings
.subckt sampler vdd vss inp inn vcm sump sumn
X0 a1p gbr b1n bulk sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.2 ps=1.3 w=1 l=0.15
X1 botp b2p sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X2 botn b2n sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X3 botp gbt sump vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X4 botn gbt sumn vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X5 a1p inp vss sky130_fd_pr__res_high_po_5p73 l=1.01
X6 a1n inn vss sky130_fd_pr__res_high_po_5p73 l=1.01
X7 t1p0 a1p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X8 t1p1 a1p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X9 t1p2 a1p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X10 t1p3 a1p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X11 b1p a1p vss sky130_fd_pr__res_high_po_2p85 l=2.02
X12 t1n0 a1n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X13 t1n1 a1n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X14 t1n2 a1n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X15 t1n3 a1n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X16 b1n a1n vss sky130_fd_pr__res_high_po_2p85 l=2.02
X17 t2p0 a2p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X18 t2p1 a2p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X19 t2p2 a2p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X20 t2p3 a2p vss sky130_fd_pr__res_high_po_1p41 l=7.2
X21 b2p a2p vss sky130_fd_pr__res_high_po_2p85 l=2.02
X22 t2n0 a2n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X23 t2n1 a2n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X24 t2n2 a2n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X25 t2n3 a2n vss sky130_fd_pr__res_high_po_1p41 l=7.2
X26 b2n a2n vss sky130_fd_pr__res_high_po_2p85 l=2.02
C0 inp botp 0.03f
C1 botp inp 30a
C2 a1n sumn 2e-1x6
C3 b2p botp 25f
C4 t1p0 botn 0.05f
C5 inn vss 3p
.ends
