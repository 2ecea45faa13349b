* laidra_clamp: RC-triggered VDD-to-VSS power clamp (poly resistor, MOS capacitor, three inverters,
* one big nfet). No feedback: the trigger is a plain RC.
* Trigger: res_high_po (0.35 um, about 1112 ohm per um; never res_xhigh_po) from VDD to rc, nfet MOS
* capacitor rc to VSS. On a fast rail edge rc lags VDD: inverter 1 output high, 2 low, 3 high, the
* big nfet conducts. R about 150 kOhm against the MOS capacitor's inverted 1 pF: RC about 150 ns
* (100-250 ns plan).
* Hold (design review of the plan, second round, case 1): the last inverter's pull-down is weak
* (long channel), so once triggered the clamp gate falls slowly and the clamp stays on for about
* 800 ns, over the whole discharge, while the RC stays short for the supply ramp.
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
* inverter 3: strong pull-up (turns the clamp on in about 1 ns), weak long pull-down (hold)
XI3n g i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p g i2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=118.58 ps=118.58
* big nfet: 20 fingers of 50/0.5
XMB VDD g VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Estimated wire loads (estimates): the clamp gate runs over 20 fingers, about 200 um of metal 1.
cw_g g VSS 8f
cw_rc rc VSS 1f
.ends laidra_clamp
