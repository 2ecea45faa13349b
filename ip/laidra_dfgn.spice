* laidra_dfgn: the NMOS dynamic-floating-gate keeper network (MR1, MC1, Mdn1).
* Ports: VDD VSS NDF NFOOT. NFOOT is the foot of every NG last stage in laidra_predrv; it reaches VSS
* only through Mdn1, whose gate NDF reaches VDD through the long-channel pfet resistor MR1 and is
* tied to VSS by the nfet MOS capacitor MC1. Powered: NDF = VDD, Mdn1 on, a disabled group's gate is
* held at VSS. PS zap (VDD floats up): MC1 holds NDF under Mdn1's threshold for the hold time, so
* NFOOT and every NG net float and are coupled up by the fingers' drain overlap.
.subckt laidra_dfgn VDD VSS NDF NFOOT
* MR1: two series pfet 0.5/20 segments (models stop at L 20.2 um; W 0.42 aborts at ss), gate VSS
* so that NDF reaches a full VDD; against MC1 it holds NDF off for the hold (DR-3, design note 34)
XMR1a mr1_m VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XMR1b NDF VSS mr1_m VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
* MC1: nfet MOS capacitor NDF to VSS, 8 x 8 um: about 140 fF depleted in the hold
XMC1 VSS NDF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4 as=4 pd=17 ps=17
* Mdn1: the keeper, NFOOT to VSS; carries every NG net's fall current on a 24 mA edge
XMdn1 NFOOT NDF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=7.5 as=15 pd=31 ps=62  $ NFOOT bounce < 150 mV (note 11); two 15 um fingers
.ends laidra_dfgn
