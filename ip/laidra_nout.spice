* laidra_nout: NMOS output fingers
.subckt laidra_nout PAD VSS VDD NRDY NG0 NG1 NG2 NG3 NG4
* bleeder switch gate: NRDY (laidra_ready) through two minimum inverters, so the twelve switch
* gates do not load it (B-6); high until both keepers are ready (R3-2) and in the zaps, low once the
* cell is ready
XBI1n nrdyb NRDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ minimum
XBI1p nrdyb NRDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.275 as=0.275 pd=2.1 ps=2.1  $ minimum
XBI2n nbl nrdyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ 12 switch gates, about 20 fF
XBI2p nbl nrdyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.275 as=0.275 pd=2.1 ps=2.1  $ 12 switch gates, about 20 fF
* junction areas as drawn (layout/laidra_ncore.py): each drain 1.77 um wide (0.8 um contact to gate
* on both sides; the pad diode) and each source 1.0 um, both shared by two fingers
* group G0: 1 finger
XM0 PAD NG0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC0 PAD NG0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB0 NG0 nb0 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB0 nb0 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
* group G1: 1 finger
XM1 PAD NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC1 PAD NG1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB1 NG1 nb1 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB1 nb1 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
* group G2: 2 fingers
XM2 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC2 PAD NG2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB2 NG2 nb2 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB2 nb2 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM3 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC3 PAD NG2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB3 NG2 nb3 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB3 nb3 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
* group G3: 2 fingers
XM4 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC4 PAD NG3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB4 NG3 nb4 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB4 nb4 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM5 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC5 PAD NG3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB5 NG3 nb5 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB5 nb5 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
* group G4: 6 fingers
XM6 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC6 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB6 NG4 nb6 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB6 nb6 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM7 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC7 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB7 NG4 nb7 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB7 nb7 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM8 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC8 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB8 NG4 nb8 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB8 nb8 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM9 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC9 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB9 NG4 nb9 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB9 nb9 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM10 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC10 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB10 NG4 nb10 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB10 nb10 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
XM11 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21  $ 2.42 mA at ss_hot, 0.162 V
XCC11 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ pad-to-gate coupling, about 77 fF
XRB11 NG4 nb11 VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XSB11 nb11 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3  $ bleeder off once ready
.ends laidra_nout
