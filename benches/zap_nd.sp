* zap_nd: ND-mode HBM stress on the Laidra pad
* -500 V HBM into the pad from rest (uic), VDD grounded, VSS floating, A = OE = 0, code 2 mA by
* default (deck parameter code): the unused PMOS gates must be pulled on with the used one (nd_ton);
* laidra.post zap_nd reads zap_nd.dat.
.include ../ip/laidra_pad.spice
.include hbm.inc
.include code_pins.inc
.param vhbm=-500 ain=0 oein=0 code=2
XDUT PAD A OE DS0 DS1 DS2 0 VSS laidra_pad
* rest of the chip between VDD and the floating VSS
Cchip 0 VSS 200p
* A, OE and the code pins tied to the floating VSS through the core's driver (about 1 kOhm) or the
* chip's tie; a run case sets ain/oein to 1, tying them to VDD (logic 1) instead
Ra A atie 1k
Roe OE oetie 1k
Eatie atie VSS 0 VSS {ain}
Eoetie oetie VSS 0 VSS {oein}
* the code pins (deck parameter code: 2, 4, 8, 12 or 24 mA -> DS2 DS1 DS0 = 000, 001, 010, 011, 100)
* tied through 1 kOhm to the floating VSS for a 0 and to VDD for a 1
XCODE VSS 0 DS0 DS1 DS2 code_pins code={code}
* the stress: meter then HBM network, returned at VDD
Vmeter PAD hbm_out 0
XHBM hbm_out 0 hbm_js001 vhbm={vhbm}
* replica finger for the constant-current threshold (W 86, L 0.18: Id = 100 nA * W/L = 47.8 uA),
* source and body at VDD, drain 0.1 V below; Vrg sets the gate Vrg below VDD
Vrd 0 rd 0.1
Vrg 0 rg 0
XREP rd rg 0 0 sky130_fd_pr__pfet_01v8 w=86 l=0.18 ad=68.8 as=24.94 pd=173.6 ps=172.58
* 1 TOhm from every node to ground (a simulator option, about 3 pA a node at 3 V): from rest (uic)
* the run stopped at 2 ps ("Timestep too small" at xpre.pgs0 or xpre.ngoff0) at some corners and
* sizes (tt and ss_hot with the 86/0.18 pfet fingers); with it ton_ns at ss_cold moved by 2 ps.
.option rshunt=1e12
.control
set num_threads=1
save all
dc Vrg 0 1.2 0.002
meas dc vth_p when i(Vrd)=-47.778e-6
* 1 us covers the discharge and the keeper's hold; 0.2 ns steps resolve the 2-10 ns HBM rise
tran 0.2n 1000n uic
set wr_singlescale
set wr_vecnames
* every voltage with the sign it has in this mode: vrail = V(VDD) - V(VSS), vpad = V(VDD) -
* V(PAD), vsgN = V(VDD) - V(PGN) (positive when the finger is pulled on), vpdf = V(VDD) - V(PDF)
* (Mdp1's source-gate voltage), vndf = V(NDF) - V(VSS); the pad current out of the pad into
* the negative source (positive in this mode)
let ipad = i(Vmeter)
let vrail = -v(VSS)
let vpad = -v(PAD)
let vndf = v(xdut.ndf) - v(VSS)
let vpdf = -v(xdut.pdf)
let vsg0 = -v(xdut.pg0)
let vsg1 = -v(xdut.pg1)
let vsg2 = -v(xdut.pg2)
let vsg3 = -v(xdut.pg3)
let vsg4 = -v(xdut.pg4)
wrdata zap_nd.dat ipad vrail vpad vndf vpdf vsg0 vsg1 vsg2 vsg3 vsg4
.endc
.end
