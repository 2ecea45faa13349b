* laidra_clamp: RC-triggered power clamp
.subckt laidra_clamp VDD VSS CG
* trigger: RC about 135 ns (plan 100-250 ns); a 1 us supply ramp does not trigger it
XR1 VDD rc VSS sky130_fd_pr__res_high_po_0p35 l=135  $ trigger resistor, 135 um
XC1 VSS rc VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 1 pF inverted
* inverter 1: trips low (strong nfet), so the chain leaves the on state early in a slow ramp
XI1n i1 rc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1p i1 rc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2
XI2n i2 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2p i2 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* inverter 3: the pull-up charges the clamp gate CG in about 2 ns; the pull-down is a switch in
* series with the hold resistor, so the clamp stays on about 1 us whatever the rail does
XI3p CG i2 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58  $ L 0.5: 2.5 nA leak at ff_hot
XI3n gpd i2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 CG gpd VSS sky130_fd_pr__res_high_po_0p35 l=300  $ hold resistor: clamp on about 1 us
* big nfet: 20 fingers of 50/0.5, rail <= 3 V at the 0.33 A HBM peak (DR-3)
XMB VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 m=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
* estimated wire loads (estimates): the clamp gate over 20 fingers, about 200 um of metal 1
cw_g CG VSS 8f
cw_rc rc VSS 1f
.ends laidra_clamp
