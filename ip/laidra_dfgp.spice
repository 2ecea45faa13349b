* laidra_dfgp: the PMOS dynamic-floating-gate keeper network (MR2, MC2, Mdp1), twin of laidra_dfgn.
* Ports: VDD VSS PDF PHEAD. PHEAD is the head of every PG last stage in laidra_predrv; it reaches VDD
* only through Mdp1, whose gate PDF reaches VSS through the long-channel nfet resistor MR2 and is
* tied to VDD by the pfet MOS capacitor MC2. Powered: PDF = VSS, Mdp1 on. ND zap (VSS floats down):
* MC2 holds PDF near VDD for the hold time, so PHEAD and every PG net float and are coupled down.
.subckt laidra_dfgp VDD VSS PDF PHEAD
* MR2: series segments of nfet 1.0/20, gate VDD, body VSS. The nfet is about 4 times stronger per
* square than the pfet, so four segments (L 80 um in all) against MR1's two. W 1.0 um: at ss and
* 0 C the kit's nfet at W 0.42 um and L 20 um stops the run (BSIM4 "Pclm negative", bin 41).
* Run (Mdp1 200 um): a 3 V rail (VSS stepped from 0 to -3 V in 5 ns from rest, VDD at 0, PHEAD
* loaded by 1 pF) holds Mdp1's source-gate voltage under the corner's pfet finger threshold (a
* 86/0.18 finger at 100 nA * W/L) for 108 ns (tt), 106 ns (ss, 0 C), 135 ns (ss, 70 C), 90 ns (ff,
* 0 C), 115 ns (ff, 70 C), against the 40 ns budget (DR-3). Mdp1's own gate adds to MC2 on PDF: at
* 60 um the same run gave 91, 89, 114, 75 and 96 ns.
XMR2a PDF VDD mr2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2b mr2_1 VDD mr2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2c mr2_2 VDD mr2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2d mr2_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MC2: pfet MOS capacitor, gate PDF, source/drain/body VDD: 8 x 8 um, as MC1.
XMC2 VDD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mdp1: the keeper, VDD to PHEAD. It carries the rise current of every PG net that turns off (up to
* 12 pfet fingers, 86/0.18, with their coupling capacitors). PHEAD bounce (VDD - PHEAD) on the func
* pattern at code 24 mA: 60 um gave 240 mV (tt) and 318 mV (ff, 70 C); 150 um 123 and 160 mV;
* 200 um 97 and 125 mV, under the 150 mV target; 250 um 80 and 103 mV. 200 um: its drain junction
* on PHEAD loads the PG nets in the ND zap (nd_ton 41.5 ns at 60 um, 40.3 ns at 200 um, tt, with
* 9 x 9 um coupling capacitors and 500 um bleeders), and its gate on PDF lengthens the release
* (ready_p 1.37 us at 60 um, 1.53 us at 200 um, tt ramp).
XMdp1 PHEAD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
* Estimated wire load (estimate): the MR2 chain and the MC2 strap, about 100 um of metal 1.
cw_mr2 mr2_2 VSS 2f
.ends laidra_dfgp
