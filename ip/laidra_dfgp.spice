* laidra_dfgp: the PMOS dynamic-floating-gate keeper network (MR2, MC2, Mdp1), twin of laidra_dfgn.
* Ports: VDD VSS PDF PHEAD. PHEAD is the head of every PG last stage in laidra_predrv; it reaches VDD
* only through Mdp1, whose gate PDF reaches VSS through the long-channel nfet resistor MR2 and is
* tied to VDD by the pfet MOS capacitor MC2. Powered: PDF = VSS, Mdp1 on. ND zap (VSS floats down):
* MC2 holds PDF near VDD for the hold time, so PHEAD and every PG net float and are coupled down.
.subckt laidra_dfgp VDD VSS PDF PHEAD
* MR2: four series nfet 1.0/20 segments, gate VDD: the nfet is about 4 times stronger per square
* than MR1's pfet (W 0.42 aborts at ss, 0 C); holds PDF for the hold (design note 34)
XMR2a PDF VDD mr2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.45 as=0.45 pd=2.9 ps=2.9
XMR2b mr2_1 VDD mr2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.45 as=0.45 pd=2.9 ps=2.9
XMR2c mr2_2 VDD mr2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.45 as=0.45 pd=2.9 ps=2.9
XMR2d mr2_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.45 as=0.45 pd=2.9 ps=2.9
* MC2: pfet MOS capacitor PDF to VDD, 8 x 8 um, as MC1 (junction areas here as drawn in laidra_pcore)
XMC2 VDD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4 as=4 pd=17 ps=17
* Mdp1: the keeper, VDD to PHEAD; carries every PG net's rise current on a 24 mA edge; drawn as six
* 33.3 um fingers (three drain strips, four source strips of 0.6 um)
XMdp1 PHEAD PDF VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=60 as=80 pd=203.61 ps=271.48  $ PHEAD bounce < 150 mV (note 15)
.ends laidra_dfgp
