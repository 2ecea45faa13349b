* laidra_pout: the 12 pfet output fingers of the Laidra pad, groups G0..G4 = 1/1/2/2/6 fingers.
* Ports: PAD VDD PG0..PG4 (PGg is the gate net of group g, low = on; G0 is always enabled).
* Every finger is its own instance (own mismatch draw, own probe).
* Finger XMk: W 58 um, L 0.15 um. One finger must source >= 2.42 mA at Vsd = 0.162 V, Vsg = 1.62 V,
* ss, 70 C; a 40 um pfet gives about 1.9 mA there (design review DR-6), so 55-60 um: 58 um.
* Drain: 0.8 um from contact to gate (ESD drain spacing), ad = 58 * 0.8 um2: the pad-to-VDD diode.
* Source: 0.29 um, as = 58 * 0.29.
* Coupling capacitor XCCk, one a finger (MIM cap_mim_m3_1, 7 x 7 um, about 100 fF, drawn over its
* finger): the pfet overlap (about 0.06 fF/um, 3.5 fF a finger) alone couples PG to only about 0.18
* of the pad (DR-4); with it PG follows about half of the pad (source-gate 1.5 V at a 2.95 V pad in
* the ND zap, tt).
* Bleeder per group (res_high_po, 0.35 um) from PG to VDD: about 1.0 MOhm a finger against about
* 250 fF (gate, coupling capacitor, predriver junctions), R*C about 250 ns, scaled inversely with
* finger count. Its body terminal is VDD: the bleeders lie in the n-well of the pfet fingers, so their
* own capacitance ties PG to its off rail (it helps hold PG at VDD in the supply ramp). Scaled 1/n
* they carry 1/n^2 of the parasitic per finger; against the pfet's larger gate net that leaves the
* groups' source-gate voltages within 1% in the ND zap (tt), under the 3% budget (DR-5).
.subckt laidra_pout PAD VDD PG0 PG1 PG2 PG3 PG4
* group G0: 1 finger(s)
XM0 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC0 PAD PG0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XRB0 PG0 VDD VDD sky130_fd_pr__res_high_po_0p35 l=900  $ bleeder about 1.00 MOhm
* group G1: 1 finger(s)
XM1 PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC1 PAD PG1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XRB1 PG1 VDD VDD sky130_fd_pr__res_high_po_0p35 l=900  $ bleeder about 1.00 MOhm
* group G2: 2 finger(s)
XM2 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC2 PAD PG2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM3 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC3 PAD PG2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XRB2 PG2 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder about 0.50 MOhm
* group G3: 2 finger(s)
XM4 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC4 PAD PG3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM5 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC5 PAD PG3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XRB3 PG3 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder about 0.50 MOhm
* group G4: 6 finger(s)
XM6 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC6 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM7 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC7 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM8 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC8 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM9 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC9 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM10 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC10 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XM11 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=58 l=0.15 ad=46.4 as=16.82 pd=117.6 ps=116.58
XCC11 PAD PG4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ coupling, about 100 fF
XRB4 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=150  $ bleeder about 0.17 MOhm
* Estimated wire load (estimate): the pad bus over 12 fingers, about 200 um of wide metal.
cw_pad PAD VDD 30f
.ends laidra_pout
