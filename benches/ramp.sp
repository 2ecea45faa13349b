* ramp: power-up of the tristate Laidra pad, codes 2 and 24 mA
* VDD ramps from rest to 1.98 V in 1 us at every corner (the specification's ramp), OE = A = 0, each
* pad on 10 pF and 1 MOhm to VSS, until both keepers are on and the pad has peaked: the pad glitch
* and the clamp's current while the keepers are off (laidra.post ramp reads ramp.dat).
.include ../ip/laidra_pad.spice
.param vramp=1.98 tramp=1u tstop=40u
* A and OE reach VSS through 1 kOhm (the core's driver), the code pins through 1 kOhm (code
* 24 mA ties DS2 to the cell's VDD)

* ---- code 2 mA ----
Vsup2 sup2 0 pwl(0 0 {tramp} {vramp})
Rsup2 sup2 VDD2 1
XDUT2 PAD2 A2 OE2 DS0_2 DS1_2 DS2_2 VDD2 0 laidra_pad
Ra2 A2 0 1k
Roe2 OE2 0 1k
Rds0_2 DS0_2 0 1k
Rds1_2 DS1_2 0 1k
Rds2_2 DS2_2 0 1k
Cl2 PAD2 0 10p
Rl2 PAD2 0 1meg

* ---- code 24 mA ----
Vsup24 sup24 0 pwl(0 0 {tramp} {vramp})
Rsup24 sup24 VDD24 1
XDUT24 PAD24 A24 OE24 DS0_24 DS1_24 DS2_24 VDD24 0 laidra_pad
Ra24 A24 0 1k
Roe24 OE24 0 1k
Rds0_24 DS0_24 0 1k
Rds1_24 DS1_24 0 1k
Rds2_24 DS2_24 VDD24 1k
Cl24 PAD24 0 10p
Rl24 PAD24 0 1meg

.control
set num_threads=1
save v(VDD2) v(VDD24) v(PAD2) v(PAD24) v(xdut2.ndf) v(xdut24.ndf) v(xdut2.pdf) v(xdut24.pdf)
+ @m.xdut2.xclamp.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdut24.xclamp.xmb.msky130_fd_pr__nfet_01v8[id]
tran 2n 40u 0 20n uic
set wr_singlescale
set wr_vecnames
let vdd = v(VDD2)
let vpad_2 = v(PAD2)
let vpad_24 = v(PAD24)
* iclamp: the drain current of the clamp's big nfet, all 20 fingers (the kit model's id
* includes the multiplier m)
let iclamp_2 = @m.xdut2.xclamp.xmb.msky130_fd_pr__nfet_01v8[id]
let iclamp_24 = @m.xdut24.xclamp.xmb.msky130_fd_pr__nfet_01v8[id]
let vndf_2 = v(xdut2.ndf)
let vndf_24 = v(xdut24.ndf)
let vpdf_2 = v(xdut2.pdf)
let vpdf_24 = v(xdut24.pdf)
meas tran vdd_end find v(VDD2) at=40u
meas tran pad_peak_2 max v(PAD2)
meas tran pad_peak_24 max v(PAD24)
wrdata ramp.dat vdd vpad_2 vpad_24 iclamp_2 iclamp_24 vndf_2 vndf_24 vpdf_2 vpdf_24
.endc
.end
