* laidra_pout: PMOS output fingers
.subckt laidra_pout PAD VDD PG0 PG1 PG2 PG3 PG4 VSS NDF RDY CG
* bleeder switch gate swg: nx = NOT((NDF & RDY) | CG), then an inverter; low (bleeders on) until
* both keepers are ready with the clamp off (supply ramp, R3-2), high once ready and in both zaps.
* NDF in series with RDY keeps the pull-down off early in the ramp, where RDY is not yet defined.
XNn1 nx NDF nxs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: NDF's load here
XNn3 nxs RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XNp1 nx NDF nxm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.2: 50 pA off at ff_hot
XNp3 nx RDY nxm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.2, as XNp1
XNn2 nx CG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XNp2 nxm CG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.15: CG sits 0.1-0.2 V up early in the ramp
XIn swg nx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds swg low from VDD 0.4 V
XIp swg nx VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ minimum, L 0.2 for leakage
* fingers: drain 0.8 um from contact to gate (the pad diode), source 0.29 um
* group G0: 1 finger
XSB0 pb0 swg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM0 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC0 VSS PG0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB0 PG0 pb0 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G1: 1 finger
XSB1 pb1 swg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM1 PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC1 VSS PG1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB1 PG1 pb1 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G2: 2 fingers
XSB2 pb2 swg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM2 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC2 VSS PG2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB2 PG2 pb2 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM3 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC3 VSS PG2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB3 PG2 pb2 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G3: 2 fingers
XSB3 pb3 swg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM4 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC4 VSS PG3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB4 PG3 pb3 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM5 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC5 VSS PG3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB5 PG3 pb3 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G4: 6 fingers
XSB4 pb4 swg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM6 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC6 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB6 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM7 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC7 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB7 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM8 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC8 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB8 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM9 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC9 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB9 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM10 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC10 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB10 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM11 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC11 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB11 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
.ends laidra_pout
