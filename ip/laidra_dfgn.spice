* laidra_dfgn: the NMOS dynamic-floating-gate keeper network (MR1, MC1, Mdn1).
* Ports: VDD VSS NDF NFOOT. NFOOT is the foot of every NG last stage in laidra_predrv; it reaches VSS
* only through Mdn1, whose gate NDF reaches VDD through the long-channel pfet resistor MR1 and is
* tied to VSS by the nfet MOS capacitor MC1. Powered: NDF = VDD, Mdn1 on, a disabled group's gate is
* held at VSS. PS zap (VDD floats up): MC1 holds NDF under Mdn1's threshold for the hold time, so
* NFOOT and every NG net float and are coupled up by the fingers' drain overlap.
.subckt laidra_dfgn VDD VSS NDF NFOOT
* MR1: two series segments of pfet 0.5/20 (the kit's models stop at L = 20.2 um: DR-9; at W 0.42 um
* and L 20 um the kit's pfet aborts the run at ss, BSIM4 "Pclm negative"), gate VSS so
* that NDF reaches a full VDD. At a 3 V stress rail one segment passes about 1.9 uA, two in series
* about half; against MC1 this holds NDF under 0.5 V for about 80 ns (40 ns budget, DR-3).
* Run: a 3 V rail stepped from rest in 5 ns holds NDF under the corner's finger threshold for
* 164 ns (tt), 169 ns (ss, 0 C), 166 ns (ff, 70 C), 128 ns (ff, 0 C,
* against the lower 70 C threshold).
XMR1a mr1_m VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
XMR1b NDF VSS mr1_m VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.225 as=0.225 pd=1.9 ps=1.9
* MC1: nfet MOS capacitor, gate NDF, source/drain/body VSS: 8 x 8 um, Cox about 550 fF; depleted in
* the hold (about 0.25 Cox, 140 fF), inverted once NDF is high (ready time, printed by ramp).
XMC1 VSS NDF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4 as=4 pd=17 ps=17
* Mdn1: the keeper, NFOOT to VSS. It carries the fall current of every NG net (12 fingers with their
* pad coupling capacitors) on a 24 mA edge. 30 um keeps the NFOOT bounce under 150 mV: 121 mV at
* ff, 70 C (func); 20 um gave 176 mV there, and 40 um 92 mV but its drain junction on the tied NG
* nets cut the PS share from 0.914 to 0.892 (tt); at 30 um the share is 0.903 (tt).
XMdn1 NFOOT NDF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=7.5 as=15 pd=31 ps=62  $ drawn as two 15 um fingers on one drain
.ends laidra_dfgn
