* zap_ps: PS-mode HBM stress on the Laidra pad
* 500 V HBM into the pad from rest (uic), VSS grounded, VDD floating, A = OE = 0, code 2 mA by
* default (deck parameter code): the unused NMOS gates must float up with the used one (ps_ton) and
* the twelve fingers share the current (ps_share); laidra.post zap_ps reads zap_ps.dat.
.include ../ip/laidra_pad.spice
.include hbm.inc
.include code_pins.inc
.param vhbm=500 ain=0 oein=0 code=2
XDUT PAD A OE DS0 DS1 DS2 VDD 0 laidra_pad
* rest of the chip between the floating rail and VSS
Cchip VDD 0 200p
* A, OE and the code pins tied to VSS through the core's driver (about 1 kOhm) or the chip's tie;
* a run case sets ain/oein to 1, tying them to the floating VDD instead
Ra A atie 1k
Roe OE oetie 1k
Eatie atie 0 VDD 0 {ain}
Eoetie oetie 0 VDD 0 {oein}
* the code pins (deck parameter code: 2, 4, 8, 12 or 24 mA -> DS2 DS1 DS0 = 000, 001, 010, 011, 100)
* tied through 1 kOhm to VSS for a 0 and to the floating VDD for a 1
XCODE 0 VDD DS0 DS1 DS2 code_pins code={code}
* the stress: meter then HBM network
Vmeter PAD hbm_out 0
XHBM hbm_out 0 hbm_js001 vhbm={vhbm}
* replica finger for the constant-current threshold (W 20, L 0.15: Id = 100 nA * W/L = 13.3 uA)
Vrd rd 0 0.1
Vrg rg 0 0
XREP rd rg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=17.7 as=10 pd=21.77 ps=21
.control
set num_threads=1
* the 12 fingers' channel currents: found in this run's netlist by their terminals (gate NG0..NG4,
* drain or source PAD), schematic or extracted alike; fingers.ngs sets f0..f11 to their probes,
* saved here before the run (after the source, which clears earlier saves), or only their last
* value is kept
shell PYTHONPATH=$ROOT python3 -m laidra.post fingers
source fingers.ngs
save all
save $f0
save $f1
save $f2
save $f3
save $f4
save $f5
save $f6
save $f7
save $f8
save $f9
save $f10
save $f11
dc Vrg 0 1.2 0.002
meas dc vth_n when i(Vrd)=-13.333e-6
* 1 us covers the discharge and the keeper's hold; 0.2 ns steps resolve the 2-10 ns HBM rise
tran 0.2n 1000n uic
set wr_singlescale
set wr_vecnames
let ipad = -i(Vmeter)
let vrail = v(VDD)
let vpad = v(PAD)
let vndf = v(xdut.ndf)
let vpdf = v(xdut.pdf)
let vg0 = v(xdut.ng0)
let vg1 = v(xdut.ng1)
let vg2 = v(xdut.ng2)
let vg3 = v(xdut.ng3)
let vg4 = v(xdut.ng4)
let id0 = $f0
let id1 = $f1
let id2 = $f2
let id3 = $f3
let id4 = $f4
let id5 = $f5
let id6 = $f6
let id7 = $f7
let id8 = $f8
let id9 = $f9
let id10 = $f10
let id11 = $f11
wrdata zap_ps.dat ipad vrail vpad vndf vpdf vg0 vg1 vg2 vg3 vg4 id0 id1 id2 id3 id4 id5 id6 id7 id8 id9 id10 id11
.endc
.end
