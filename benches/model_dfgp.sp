* model_dfgp: the PMOS keeper network's block runs for laidra.model (threshold, MR2, MC2)
* VDD grounded and VSS below it, as in the ND zap: the pfet threshold (the replica of zap_nd), MR2's
* current while VSS sweeps down (A), and PDF's fall against MC2 and Mdp1's gate after a rail step (B),
* each in the drawn PMOS core with its finger row's nets resting on VSS through 1 GOhm.
.include ../ip/laidra_pcore.spice
.param vstep=3
* replica finger (W 86, L 0.18: Id = 100 nA * W/L = 47.8 uA), source and body at VDD, drain 0.1 V
* below; Vrg sets the gate Vrg below VDD
Vrd 0 rd 0.1
Vrg 0 rg 0
XREP rd rg 0 0 sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
* A: MR2's current: VSS at -Va through 10 Ohm, PDF to VDD through the 1 kOhm sense
Va 0 ra 0
Rra ra vssa 10
Rsa 0 pdfa 1k
XPCa pada 0 vssa pdfa pha ndfa rdya cga pga0 pga1 pga2 pga3 pga4 laidra_pcore
Rtapad pada vssa 1g
Rtandf ndfa vssa 1g
Rtardy rdya vssa 1g
Rtacg cga vssa 1g
Rtapg0 pga0 vssa 1g
Rtapg1 pga1 vssa 1g
Rtapg2 pga2 vssa 1g
Rtapg3 pga3 vssa 1g
Rtapg4 pga4 vssa 1g
Rha pha vssa 1meg
* B: the rail step; 1 us as the zap
Vb 0 rb pwl(0 0 5n 0 7n {vstep})
Rrb rb vssb 10
XPCb padb 0 vssb pdfb phb ndfb rdyb cgb pgb0 pgb1 pgb2 pgb3 pgb4 laidra_pcore
Rtbpad padb vssb 1g
Rtbndf ndfb vssb 1g
Rtbrdy rdyb vssb 1g
Rtbcg cgb vssb 1g
Rtbpg0 pgb0 vssb 1g
Rtbpg1 pgb1 vssb 1g
Rtbpg2 pgb2 vssb 1g
Rtbpg3 pgb3 vssb 1g
Rtbpg4 pgb4 vssb 1g
Chb phb vssb 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vrg 0 1.2 0.002
let id = -i(Vrd)
wrdata model_vthp.dat id
dc Va 0 4 0.02
let imr2 = -v(pdfa) / 1000
wrdata model_mr2.dat imr2
tran 0.5n 1000n uic
let vrail = -v(vssb)
let vpdf = -v(pdfb)
wrdata model_pdf.dat vrail vpdf
.endc
.end
