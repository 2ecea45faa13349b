* model_dfgp: the PMOS keeper network's block runs for laidra.model (threshold, MR2, MC2)
* At one corner, VDD grounded and VSS below it, as in the ND zap; each voltage is written with the
* sign it has in that mode (vrail = V(VDD) - V(VSS), vpdf = V(VDD) - V(PDF), Mdp1's source-gate
* voltage), each run to its own data file:
*  - the corner's pfet threshold, Vsg at 100 nA * W/L with Vsd = 0.1 V (the replica of zap_nd);
*  - A: MR2's current law: PDF held at VDD through a 1 kOhm sense resistor while VSS sweeps down;
*  - B: the keeper's charge: VSS stepped to -vstep through 10 Ohm in 2 ns, PDF left to fall through
*    MR2 against MC2 and Mdp1's gate; PHEAD loaded by 1 pF to VSS, standing for the PG nets that
*    the pre-driver's last stages tie to it in a zap.
* laidra.model reads model_vthp.dat, model_mr2.dat and model_pdf.dat.
.include ../ip/laidra_dfgp.spice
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
XDFa 0 vssa pdfa pha laidra_dfgp
Rha pha vssa 1meg
* B: the rail step; 1 us as the zap
Vb 0 rb pwl(0 0 5n 0 7n {vstep})
Rrb rb vssb 10
XDFb 0 vssb pdfb phb laidra_dfgp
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
