* laidra_decode: drive-code decode
* EN1 = DS0|DS1|DS2, EN2 = DS1|DS2, EN3 = DS0&DS1 | DS2, EN4 = DS2; static pins, so small devices;
* pfets at L 0.2 um for leakage (2 pA/um at tt against 320 pA/um at 0.15 um)

.subckt laidra_decode DS0 DS1 DS2 EN1 EN2 EN3 EN4 VDD VSS
* EN1 = not NOR3(DS0, DS1, DS2); series pfets 1.26 um for a balanced trip point
X1n0 n1b DS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X1n1 n1b DS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X1n2 n1b DS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X1p0 n1b DS0 1_m1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.7308 as=0.3654 pd=3.68 ps=3.1
X1p1 1_m1 DS1 1_m2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
X1p2 1_m2 DS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.7308 pd=3.1 ps=3.68
X1in EN1 n1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X1ip EN1 n1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
* EN2 = not NOR2(DS1, DS2)
X2n0 n2b DS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X2n1 n2b DS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X2p0 n2b DS1 2_m1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.2436 pd=2.84 ps=2.26
X2p1 2_m1 DS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.4872 pd=2.26 ps=2.84
X2in EN2 n2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X2ip EN2 n2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
* EN3 = NAND2(NAND2(DS0, DS1), not DS2); EN4 = not not DS2 (ds2b is shared)
X3an0 n3a DS0 3a_m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.1218 pd=2 ps=1.42
X3an1 3a_m1 DS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2
X3ap0 n3a DS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
X3ap1 n3a DS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
X4in ds2b DS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X4ip ds2b DS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
X3n0 EN3 n3a 3_m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.1218 pd=2 ps=1.42
X3n1 3_m1 ds2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.2436 pd=1.42 ps=2
X3p0 EN3 n3a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
X3p1 EN3 ds2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
X4n EN4 ds2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
X4p EN4 ds2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
* estimated wire loads (estimates): about 15 um of metal 1 a net
cw_n1b n1b VSS 0.6f
cw_n2b n2b VSS 0.6f
cw_n3a n3a VSS 0.6f
cw_ds2b ds2b VSS 0.6f
.ends laidra_decode
