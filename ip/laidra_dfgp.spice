* laidra_dfgp: the PMOS dynamic-floating-gate keeper network (MR2, MC2, Mdp1), twin of laidra_dfgn.
* Ports: VDD VSS PDF PHEAD. PHEAD is the head of every PG last stage in laidra_predrv; it reaches VDD
* only through Mdp1, whose gate PDF reaches VSS through the long-channel nfet resistor MR2 and is
* tied to VDD by the pfet MOS capacitor MC2. Powered: PDF = VSS, Mdp1 on. ND zap (VSS floats down):
* MC2 holds PDF near VDD for the hold time, so PHEAD and every PG net float and are coupled down.
.subckt laidra_dfgp VDD VSS PDF PHEAD
* MR2: four series nfet 1.0/20 segments, gate VDD: the nfet is about 4 times stronger per square
* than MR1's pfet (W 0.42 aborts at ss, 0 C); holds PDF for the hold (design note 34)
XMR2a PDF VDD mr2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2b mr2_1 VDD mr2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2c mr2_2 VDD mr2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2d mr2_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MC2: pfet MOS capacitor PDF to VDD, 8 x 8 um, as MC1
XMC2 VDD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mdp1: the keeper, VDD to PHEAD; carries every PG net's rise current on a 24 mA edge
XMdp1 PHEAD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58  $ PHEAD bounce < 150 mV (note 15)
* Estimated wire load (estimate): the MR2 chain and the MC2 strap, about 100 um of metal 1.
cw_mr2 mr2_2 VSS 2f
.ends laidra_dfgp
