* laidra_pout: PMOS output fingers
.subckt laidra_pout PAD VDD PG0 PG1 PG2 PG3 PG4 VSS NDF RDY CG
* bleeder switch gate swg: nx = NOT((NDF & RDY) | CG), then an inverter; low (bleeders on) until
* both keepers are ready with the clamp off (supply ramp, R3-2), high once ready and in both zaps.
* NDF in series with RDY keeps the pull-down off early in the ramp, where RDY is not yet defined.
XNn1 nx NDF nxs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.1365 pd=1.07 ps=1.07  $ minimum: NDF's load here
XNn3 nxs RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.189 pd=1.07 ps=1.74  $ minimum
XNp1 nx NDF nxm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.3 as=0.3125 pd=1.6 ps=1.625  $ L 0.2: 50 pA off at ff_hot
XNp3 nx RDY nxm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.3 as=0.45 pd=1.6 ps=2.9  $ L 0.2, as XNp1
XNn2 nx CG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1365 as=0.189 pd=1.07 ps=1.74  $ minimum
XNp2 nxm CG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3125 as=0.45 pd=1.625 ps=2.9  $ L 0.15: CG sits 0.1-0.2 V up early in the ramp
XIn swg nx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=3.6 as=2.6 pd=17.8 ps=9.3  $ holds swg low from VDD 0.4 V
XIp swg nx VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.23375 as=0.2475 pd=1.95 ps=2  $ minimum, L 0.2 for leakage
* junction areas as drawn (layout/laidra_pcore.py): each finger drain 1.77 um wide (0.8 um contact
* to gate on both sides; the pad diode) and each source 1.0 um, both shared by two fingers; the
* switches 0.6 um strips, one 5 um finger a bleeder
* group G0: 1 finger
XSB0 pb0 swg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=3 as=1.5 pd=11.2 ps=5.6  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM0 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC0 VSS PG0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB0 PG0 pb0 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G1: 1 finger
XSB1 pb1 swg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=3 as=1.5 pd=11.2 ps=5.6  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM1 PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC1 VSS PG1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB1 PG1 pb1 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G2: 2 fingers
XSB2 pb2 swg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=6 as=3 pd=22.4 ps=11.2  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM2 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC2 VSS PG2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB2 PG2 pb2 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM3 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC3 VSS PG2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB3 PG2 pb2 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G3: 2 fingers
XSB3 pb3 swg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=6 as=3 pd=22.4 ps=11.2  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM4 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC4 VSS PG3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB4 PG3 pb3 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM5 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC5 VSS PG3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB5 PG3 pb3 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
* group G4: 6 fingers
XSB4 pb4 swg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 ad=12 as=9 pd=44.8 ps=33.6  $ bleeder switch, 5 um a finger; L 0.18 for leakage
XM6 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC6 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB6 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM7 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC7 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB7 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM8 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC8 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB8 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM9 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC9 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB9 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM10 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC10 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB10 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
XM11 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=76.11 as=43 pd=87.77 ps=87  $ 2.42 mA at ss_hot, 0.162 V; L 0.18 for leakage
XMC11 VSS PG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=3 as=3 pd=13 ps=13  $ coupling to VSS, 250 fF; depleted while PG is under threshold
XRB11 PG4 pb4 VDD sky130_fd_pr__res_high_po_0p35 l=100  $ bleeder, about 110 kOhm
.ends laidra_pout
