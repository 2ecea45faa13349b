* model_dfg: the NMOS keeper network's block runs for laidra.model (threshold, MR1, MC1)
* Three runs on the NMOS core laidra_ncore at one corner, each written to its own data file:
*  - the corner's finger threshold, Vgs at 100 nA * W/L with Vds = 0.1 V (the replica of zap_ps);
*  - MR1's current law: NDF held at VSS through a 1 kOhm sense resistor while the rail sweeps;
*  - MC1's charge: the rail stepped to vstep through 10 Ohm in 2 ns, NDF left to charge; again
*    with a twin of MC1 (mc1w x mc1l, as drawn) added on NDF; and two replicas of one and two MR1
*    segments (mr1w x mr1l) into MC1's twin, so that the charge splits into MC1's share, a
*    segment's share and the rest (Mdn1's gate, wires).
* laidra.model reads model_vth.dat, model_mr1.dat and model_ndf.dat, and sets the sizes from the
* netlist it simulates.
.include ../ip/laidra_ncore.spice
.param vstep=3 mc1w=8 mc1l=8 mr1w=0.5 mr1l=20
* replica finger (W 20, L 0.15: Id = 100 nA * W/L = 13.3 uA)
Vrd rd 0 0.1
Vrg rg 0 0
XREP rd rg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21
* A: MR1's current: rail from Va through 10 Ohm, NDF to VSS through the 1 kOhm sense
Va ra 0 0
Rra ra vdda 10
Rsa ndfa 0 1k
XA pada 0 vdda ndfa vdda nfa nga0 nga1 nga2 nga3 nga4 laidra_ncore
Rpa pada 0 1k
Rfa nfa 0 1meg
Rga0 nga0 0 1meg
Rga1 nga1 0 1meg
Rga2 nga2 0 1meg
Rga3 nga3 0 1meg
Rga4 nga4 0 1meg
* B: the rail step; NDF charges through MR1 into MC1 (and Mdn1's gate); 2 us covers six segments
* against four times MC1
Vb rb 0 pwl(0 0 5n 0 7n {vstep})
Rrb rb vddb 10
XB padb 0 vddb ndfb vddb nfb ngb0 ngb1 ngb2 ngb3 ngb4 laidra_ncore
Rpb padb 0 1k
Rfb nfb 0 1meg
Rgb0 ngb0 0 1meg
Rgb1 ngb1 0 1meg
Rgb2 ngb2 0 1meg
Rgb3 ngb3 0 1meg
Rgb4 ngb4 0 1meg
* C: the rail step with a twin of MC1 on NDF
Rrc rb vddc 10
XC padc 0 vddc ndfc vddc nfc ngc0 ngc1 ngc2 ngc3 ngc4 laidra_ncore
XMC1C 0 ndfc 0 0 sky130_fd_pr__nfet_01v8 w={mc1w} l={mc1l}
+ ad={mc1w/2} as={mc1w/2} pd={2*mc1w+1} ps={2*mc1w+1}
Rpc padc 0 1k
Rfc nfc 0 1meg
Rgc0 ngc0 0 1meg
Rgc1 ngc1 0 1meg
Rgc2 ngc2 0 1meg
Rgc3 ngc3 0 1meg
Rgc4 ngc4 0 1meg
* E, F: replicas from the kit's devices at the drawn sizes, one and two MR1 segments (bodies on
* the rail) into a twin of MC1, under the same rail step and in the same sweep as A: the charge
* that one more segment brings
Rre rb vre 10
XSE ndfe 0 vre vre sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
XCE 0 ndfe 0 0 sky130_fd_pr__nfet_01v8 w={mc1w} l={mc1l}
+ ad={mc1w/2} as={mc1w/2} pd={2*mc1w+1} ps={2*mc1w+1}
Rrf rb vrf 10
XSF1 mf 0 vrf vrf sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
XSF2 ndff 0 mf vrf sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
XCF 0 ndff 0 0 sky130_fd_pr__nfet_01v8 w={mc1w} l={mc1l}
+ ad={mc1w/2} as={mc1w/2} pd={2*mc1w+1} ps={2*mc1w+1}
Rrea ra vrea 10
XSEA ndfea 0 vrea vrea sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
Rsea ndfea 0 1k
Rrfa ra vrfa 10
XSFA1 mfa 0 vrfa vrfa sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
XSFA2 ndffa 0 mfa vrfa sky130_fd_pr__pfet_01v8 w={mr1w} l={mr1l}
+ ad={0.45*mr1w} as={0.45*mr1w} pd={2*mr1w+0.9} ps={2*mr1w+0.9}
Rsfa ndffa 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vrg 0 1.2 0.002
let id = -i(Vrd)
wrdata model_vth.dat id
dc Va 0 4 0.02
let imr1 = v(ndfa) / 1000
let irep1 = v(ndfea) / 1000
let irep2 = v(ndffa) / 1000
wrdata model_mr1.dat imr1 irep1 irep2
tran 0.5n 2000n
let vrail = v(vddb)
let vndf = v(ndfb)
let vndfc = v(ndfc)
let vrep1 = v(ndfe)
let vrep2 = v(ndff)
wrdata model_ndf.dat vrail vndf vndfc vrep1 vrep2
.endc
.end
