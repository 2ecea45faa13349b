* laidra_nout: the 12 nfet output fingers of the Laidra pad, groups G0..G4 = 1/1/2/2/6 fingers.
* Ports: PAD VSS NG0..NG4 (NGg is the gate net of group g; G0 is always enabled).
* Every finger is its own instance (own mismatch draw, own current probe in the zap benches).
* Finger: W 20 um, L 0.15 um. One finger must sink >= 2.42 mA (10% over the 2.2 mA row) at
* Vds = 0.162 V, Vgs = 1.62 V, ss, 70 C: the kit's tables give about 136 uA/um there, so 18 um is
* the least width; 20 um leaves 10% for wiring and the NFOOT drop.
* Drain: 0.8 um from contact to gate (ESD drain spacing), so ad = 20 * 0.8 um2; these drain
* junctions are the cell's pad-to-VSS diode. Source: 0.29 um (contacted, shared), as = 20 * 0.29.
* Per group, a poly bleeder (res_high_po, 0.35 um wide, about 1112 ohm per um) from the gate net to
* VSS: about 4.0 MOhm for a finger's 60 fF (gate plus predriver junctions and bus), R*C about
* 240 ns, scaled inversely with the group's finger count so every group has the same time constant.
* Its own parasitic capacitance (kit model, half at each end) loads the gate net: it is counted in
* the 60 fF. No pad-to-gate coupling capacitor on the NMOS side: the nfet overlap (about 0.245 fF/um,
* 4.9 fF a finger) with the junctions to the floating VDD couples the gate up enough (see zap_ps).
.subckt laidra_nout PAD VSS NG0 NG1 NG2 NG3 NG4
* group G0: 1 finger(s)
XM0 PAD NG0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XRB0 NG0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3600  $ bleeder about 4.00 MOhm: R*C about 240 ns
* group G1: 1 finger(s)
XM1 PAD NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XRB1 NG1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=3600  $ bleeder about 4.00 MOhm: R*C about 240 ns
* group G2: 2 finger(s)
XM2 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM3 PAD NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XRB2 NG2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1800  $ bleeder about 2.00 MOhm: R*C about 240 ns
* group G3: 2 finger(s)
XM4 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM5 PAD NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XRB3 NG3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1800  $ bleeder about 2.00 MOhm: R*C about 240 ns
* group G4: 6 finger(s)
XM6 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM7 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM8 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM9 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM10 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XM11 PAD NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=16 as=5.8 pd=41.6 ps=40.58
XRB4 NG4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=600  $ bleeder about 0.67 MOhm: R*C about 240 ns
* Estimated wire load (estimate): the pad bus over 12 fingers, about 120 um of wide metal.
cw_pad PAD VSS 20f
.ends laidra_nout
