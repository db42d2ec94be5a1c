* the capacitors of the sampler and of mdac set A, as the configuration's netlist writes them
.subckt sampler vdd vss vboost vgh inp inn vcm sump sumn bs bt br trim0 trim1 trim2 trim3
XCs1_p botp b2p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1 m=1
XCs2_p botp b2p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1 m=1
XCs1_n botn b2n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 mf=1 m=1
XCbulk bulk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
.ends
.subckt mdac vdd vss vboost sump sumn outp outn vcm vrefp vrefn
XC2 a_sp a_fp sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1
XC1 a_sp a_cp sky130_fd_pr__cap_mim_m3_1 W=11.5 L=12.06 MF=1 m=1
XC6 b_sp b_fp sky130_fd_pr__cap_mim_m3_1 W=12.06 L=12.06 MF=1 m=1
.ends
