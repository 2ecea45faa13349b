* laidra_pout: the 12 pfet output fingers of the Laidra pad, groups G0..G4 = 1/1/2/2/6 fingers.
* Ports: PAD VDD PG0..PG4 VSS (PGg is the gate net of group g, low = on; G0 is always enabled; VSS
* is the return of the coupling capacitors).
* Every finger is its own instance (own mismatch draw, own probe) with its own coupling capacitor
* and bleeder, so every group has the same per-finger gate net.
* Finger XMk: W 86 um, L 0.18 um. One finger must source >= 2.42 mA at Vsd = 0.162 V, Vsg = 1.62 V,
* ss, 70 C. The 58/0.15 finger gave 2.03 mA (drive, ss_hot) and 1.99 mA (ss_cold), and its
* off-current (about 92 nA a finger at ff, 70 C) gave 15.8 uA idle at ff_hot and a 1.1 V ramp
* glitch there. At 86/0.18: source 2.50 mA (ss_hot), 2.48 mA (ss_cold); idle 0.61 nA (tt) and
* 55 nA (ff_hot).
* Drain: 0.8 um from contact to gate (ESD drain spacing), ad = 86 * 0.8 um2: the pad-to-VDD diode.
* Source: 0.29 um, as = 86 * 0.29.
* Coupling capacitor XCCk, one a finger, from PG to VSS (MIM cap_mim_m3_1, 10 x 10 um, 206 fF at tt,
* drawn over its finger). The plan (DR-4) put it from the pad to PG; it is to VSS instead. In the ND
* zap VSS floats down with the pad (one forward nfet drain diode above it), so it couples PG down
* nearly as well; in the supply ramp VSS stays at ground, so it couples nothing onto the pad, and in
* switching it adds no Miller load to the output edge. Runs (86/0.18 fingers): pad to PG 4 x 4 um
* gave nd_ton 34.6 ns (tt) with a 188 mV ramp glitch (tt), 5 x 5 um 46.8 ns with 219 mV; PG to VSS
* 10 x 10 um gives 44.9 ns (tt) and 44.4 ns (ss, 0 C), ramp glitch 129 mV (tt), 140 mV (ss, 70 C),
* 146 mV (ff, 70 C); with no coupling capacitor nd_ton is 0 and the glitch 128 mV (the fingers'
* drain junctions). The groups' source-gate voltages at the zap's peak match within 1.8% (DR-5).
* Bleeder XRBk (res_high_po_0p35, 450 um, 449 kOhm at tt), one a finger, from PG to VDD. Its body is
* VDD (it lies in the fingers' n-well), so its own capacitance ties PG to its off rail. The gate net
* (206 fF capacitor, the finger's gate and overlap, the poly's own capacitance, predriver junctions)
* has R*C of about 100 ns, shorter than the plan's 200-300 ns: with the capacitor to VSS, PG lags
* the 2 V/us supply ramp by R*C*dV/dt, measured at most 0.20 V (tt), 0.25 V (ss, 70 C), 0.16 V
* (ff, 70 C), at least 0.5 V short of those corners' thresholds (DR-1 asks 0.2 V). A 900 um bleeder
* (R twice) gave nd_ton 59.8 ns (tt) but a 336 mV glitch (ss, 70 C); the zap needs only 25 ns.
.subckt laidra_pout PAD VDD PG0 PG1 PG2 PG3 PG4 VSS
* group G0: 1 finger(s)
XM0 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC0 PG0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB0 PG0 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
* group G1: 1 finger(s)
XM1 PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC1 PG1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB1 PG1 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
* group G2: 2 finger(s)
XM2 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC2 PG2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB2 PG2 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM3 PAD PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC3 PG2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB3 PG2 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
* group G3: 2 finger(s)
XM4 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC4 PG3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB4 PG3 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM5 PAD PG3 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC5 PG3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB5 PG3 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
* group G4: 6 finger(s)
XM6 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC6 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB6 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM7 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC7 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB7 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM8 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC8 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB8 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM9 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC9 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB9 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM10 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC10 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB10 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
XM11 PAD PG4 VDD VDD sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
XCC11 PG4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ coupling to VSS, about 206 fF
XRB11 PG4 VDD VDD sky130_fd_pr__res_high_po_0p35 l=450  $ bleeder, about 450 kOhm
* Estimated wire load (estimate): the pad bus over 12 fingers, about 200 um of wide metal.
cw_pad PAD VDD 30f
.ends laidra_pout
