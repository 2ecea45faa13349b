* laidra_dfgp: the PMOS dynamic-floating-gate keeper network (MR2, MC2, Mdp1), twin of laidra_dfgn.
* Ports: VDD VSS PDF PHEAD. PHEAD is the head of every PG last stage in laidra_predrv; it reaches VDD
* only through Mdp1, whose gate PDF reaches VSS through the long-channel nfet resistor MR2 and is
* tied to VDD by the pfet MOS capacitor MC2. Powered: PDF = VSS, Mdp1 on. ND zap (VSS floats down):
* MC2 holds PDF near VDD for the hold time, so PHEAD and every PG net float and are coupled down.
.subckt laidra_dfgp VDD VSS PDF PHEAD
* MR2: series segments of nfet 1.0/20, gate VDD, body VSS. The nfet is about 4 times stronger per
* square than the pfet, so four segments (L 80 um in all) against MR1's two. W 1.0 um: at ss and
* 0 C the kit's nfet at W 0.42 um and L 20 um stops the run (BSIM4 "Pclm negative", bin 41).
* Run: a 3 V rail (VSS stepped to -3 V from rest in 5 ns) holds Mdp1's source-gate voltage under
* the corner's pfet finger threshold for 93 ns (tt), 92 ns (ss, 0 C), 97 ns (ff, 70 C), 73 ns (ff,
* 0 C, against the lower 70 C threshold), against the 40 ns budget (DR-3).
XMR2a PDF VDD mr2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2b mr2_1 VDD mr2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2c mr2_2 VDD mr2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2d mr2_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MC2: pfet MOS capacitor, gate PDF, source/drain/body VDD: 8 x 8 um, as MC1.
XMC2 VDD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mdp1: the keeper, VDD to PHEAD. It carries the rise current of every PG net (12 pfet fingers with
* their coupling capacitors, about 3 pF); 60 um keeps the PHEAD bounce under 150 mV.
XMdp1 PHEAD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=118.58 ps=118.58
* Estimated wire load (estimate): the MR2 chain and the MC2 strap, about 100 um of metal 1.
cw_mr2 mr2_2 VSS 2f
.ends laidra_dfgp
