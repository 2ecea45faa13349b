* laidra_ready: one ready signal for both sides
* RDY rises once both keepers can carry a 24 mA edge: NDF past its trip, PDF past its trip, and a
* replica of the NMOS keeper network three times slower than NDF past the same trip. NRDY is its
* complement (the NMOS bleeders' switch gate). In both zaps the replica is held low like NDF, so
* RDY = 0 and NRDY follows the floating supply.
.subckt laidra_ready VDD VSS NDF PDF RDY NRDY
* replica of MR1 and MC1: six 0.5/20 pfet segments (MR1 has two) into a twin of MC1, so RN lags
* NDF by about three times; the trip-high inverter on RN then fires with VDD - NDF at 44-80 mV
* (powerup, five corners), where Mdn1 has its full overdrive (P4-2: the trip on NDF alone comes at
* about VDD - |Vtp|, 0.04 V of overdrive at ss_cold)
XRr1 rn1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XRr2 rn2 VSS rn1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XRr3 rn3 VSS rn2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XRr4 rn4 VSS rn3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XRr5 rn5 VSS rn4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XRr6 RN VSS rn5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XMCr VSS RN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4 as=4 pd=17 ps=17  $ twin of MC1
* trip-high inverters (pfet 1.0/0.2 against nfet 0.42/1.0) on NDF and on the replica, then
* plain inverters: high once the node is well above Mdn1's threshold
Xnd1n ndfb NDF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.2436 as=0.2436 pd=2 ps=2
Xnd1p ndfb NDF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.58 as=0.58 pd=3.16 ps=3.16
Xnd2n ndfok ndfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
Xnd2p ndfok ndfb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
Xrn1n rnb RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.2436 as=0.2436 pd=2 ps=2
Xrn1p rnb RN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.58 as=0.58 pd=3.16 ps=3.16
Xrn2n rnok rnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2
Xrn2p rnok rnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
* trip-low inverter on PDF (nfet 1.0/0.15 against pfet 0.42/1.0): high once PDF is well low
Xpd1n pdfok PDF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16
Xpd1p pdfok PDF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.2436 as=0.2436 pd=2 ps=2
* NRDY = NAND3(ndfok, rnok, pdfok); RDY = its inverse, driving two gates of the pre-driver and two
* of the PMOS bleeder-switch logic
Xg1n NRDY ndfok g_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.7308 as=0.3654 pd=3.68 ps=2.84
Xg2n g_m1 rnok g_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
Xg3n g_m2 pdfok VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.7308 pd=2.84 ps=3.68
Xg1p NRDY ndfok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
Xg2p NRDY rnok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
Xg3p NRDY pdfok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
Xrdn RDY NRDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
Xrdp RDY NRDY VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.9744 as=0.9744 pd=4.52 ps=4.52
* estimated wire loads (estimates): the replica chain and MC1's twin, about 30 um of metal 1
cw_rn RN VSS 1.2f
.ends laidra_ready
