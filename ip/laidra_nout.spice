* laidra_nout: the 12 nfet output fingers of the Laidra pad, groups G0..G4 = 1/1/2/2/6 fingers.
* Ports: PAD VSS NG0..NG4 (NGg is the gate net of group g; G0 is always enabled).
* Every finger is its own instance (own mismatch draw, own current probe in the zap benches), and
* carries its own coupling capacitor and bleeder, so every group has the same per-finger gate net.
* Finger XMk: W 20 um, L 0.15 um. One finger must sink >= 2.42 mA (10% over the 2.2 mA row) at
* Vds = 0.162 V, Vgs = 1.62 V, ss, 70 C: the kit's tables give about 136 uA/um there, so 18 um is
* the least width; 20 um leaves 10% for wiring and the NFOOT drop.
* Drain: 0.8 um from contact to gate (ESD drain spacing), so ad = 20 * 0.8 um2; these drain
* junctions are the cell's pad-to-VSS diode. Source: 0.29 um (contacted, shared), as = 20 * 0.29.
* Coupling capacitor XCCk (MIM cap_mim_m3_1, 6 x 6 um, about 77 fF, drawn over its finger): the
* nfet overlap alone (about 0.245 fF/um, 4.9 fF a finger) coupled the gate net to only 0.15 of the
* pad (NG 0.57 V at a 3.7 V pad, under the 0.635 V threshold at tt: ps_ton 0). With it the gate
* couples to about 0.6 of the pad (NG 1.75 V at the 2.9 V pad peak, tt).
* Bleeder XRBk (res_high_po_0p35, 1000 um, about 1.1 MOhm) from the gate net to VSS, one a finger.
* The poly's own capacitance (kit model: 0.13 fF per um of length, half at each end, 65 fF on the
* gate net here) grows with R, so R*C grows as R^2: the gate net's measured decay in the PS zap is
* about 130 ns at tt (1.77 V to 1.30 V in 40 ns at a steady pad), under the plan's 200-300 ns; a
* 250 ns net would need about 2 mm of poly a finger for a few ns of on-time, which the keeper's
* hold bounds anyway. One bleeder a finger (not one scaled 1/n a group): a group's resistor scaled
* 1/n carries 1/n^2 of the parasitic per finger, and since the NG nets coupled above about
* VDD - 0.7 V are no longer tied through NFOOT (the last stages' pull-downs are cut off), G0/G1 then
* sat 0.23 V under G2..G4 at the pad peak (share 0.78 at tt); with one unit a finger they match
* within 2% (share 0.97).
.subckt laidra_nout PAD VSS NG0 NG1 NG2 NG3 NG4
* group G0: 1 finger(s)
XM0 PAD NG0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC0 PAD NG0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB0 NG0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
* group G1: 1 finger(s)
XM1 PAD NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC1 PAD NG1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB1 NG1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
* group G2: 2 finger(s)
XM2 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC2 PAD NG2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB2 NG2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM3 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC3 PAD NG2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB3 NG2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
* group G3: 2 finger(s)
XM4 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC4 PAD NG3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB4 NG3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM5 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC5 PAD NG3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB5 NG3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
* group G4: 6 finger(s)
XM6 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC6 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB6 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM7 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC7 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB7 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM8 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC8 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB8 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM9 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC9 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB9 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM10 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC10 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB10 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
XM11 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XCC11 PAD NG4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ coupling, about 77 fF
XRB11 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000  $ bleeder, about 1.1 MOhm
* Estimated wire load (estimate): the pad bus over 12 fingers, about 120 um of wide metal.
cw_pad PAD VSS 20f
.ends laidra_nout
