* laidra_clamp: RC-triggered VDD-to-VSS power clamp (poly resistor, MOS capacitor, three inverters,
* one big nfet). No feedback: the trigger is a plain RC, the hold a plain RC on the clamp gate.
* Trigger: res_high_po (0.35 um, about 1.0 kOhm per um at tt; never res_xhigh_po) from VDD to rc,
* nfet MOS capacitor rc to VSS. On a fast rail edge rc lags VDD: inverter 1 output high, 2 low,
* 3 high, the big nfet conducts. R 135 kOhm against the MOS capacitor's inverted 1 pF: RC about
* 135 ns (100-250 ns plan). A 1 us supply ramp does not trigger it (ramp bench: clamp current
* under 0.1 uA at every corner).
* Hold (design review of the plan, second round, case 1): in a PS zap the first inverter trips
* when rc reaches about half the sagging rail, some 40 ns in, with 0.2 A still flowing. From then
* on the clamp gate is discharged only through XR3, 300 kOhm against the big nfet's 4 pF: the clamp
* stays on for about 0.9 us (zap_ps run for 1 us: gate above the nfet threshold 0.94 us at tt,
* 0.90 us ss_cold, 0.97 us ff_hot; rail at most 1.94 V). A weak long-channel pull-down in place of
* XR3 failed at ff_hot: its gate is inverter 2's output, the rail itself, so its current grew with
* the rail as the clamp let go, and the rail reached 4.5 V. The resistor's current depends only on
* the clamp gate, not on the rail.
* Big nfet: 1000 um at L 0.5 um (20 fingers of 50 um) keeps the stress rail <= 3 V at the 0.33 A
* HBM peak (DR-3).
.subckt laidra_clamp VDD VSS
XR1 VDD rc VSS sky130_fd_pr__res_high_po_0p35 l=135
XC1 VSS rc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* inverter 1: nfet stronger than usual so that it trips low (near the nfet threshold), so the chain
* leaves the on state early in a slow supply ramp
XI1n i1 rc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1p i1 rc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2
XI2n i2 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2p i2 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* inverter 3, pull-up: 100/0.5 charges the 4 pF gate in about 2 ns. L 0.5 um, not 0.15: its off
* current flows to VSS through XR3 and lifts the clamp gate; a 60/0.15 pfet lifted it 0.22 V at
* ff_hot and the clamp leaked 1.2 uA; at L 0.5 um the clamp leaks 0.16 nA at tt, 2.5 nA at ff_hot.
XI3p g i2 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* inverter 3, pull-down: a plain switch in series with the hold resistor XR3 (res_high_po 0.35 x
* 300 um, about 300 kOhm at tt): RC about 1.2 us with the big nfet's gate (4 pF above 1 V).
XI3n gpd i2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 g gpd VSS sky130_fd_pr__res_high_po_0p35 l=300
* big nfet: 20 fingers of 50/0.5
XMB VDD g VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Estimated wire loads (estimates): the clamp gate runs over 20 fingers, about 200 um of metal 1.
cw_g g VSS 8f
cw_rc rc VSS 1f
.ends laidra_clamp
