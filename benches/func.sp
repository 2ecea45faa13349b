* func: the Laidra pad's function on transistors, codes 2 and 24 mA side by side
* A PRBS-7 pattern at 20 Mb/s with OE low for some bits (func_stim.inc), through two kit inverters,
* into 10 pF and 10 kOhm to VDD/2, long after the ready time: every bit must reach its level (func
* row; laidra.post func reads func.dat), which exercises tristate and OE switching (DR-8).
.include ../ip/laidra_pad.spice
.include func_stim.inc
.csparam vdd_c = {vdd}

* kit inverter: nfet 0.65/0.15, pfet 1.0/0.15 (inv_1 sizes) times size (not m, which ngspice
* also reads as the instance multiplier)
.subckt kinv in out vp vn size=1
Xn out in vn vn sky130_fd_pr__nfet_01v8 w={0.65*size} l=0.15 ad={0.65*size*0.29}
+ as={0.65*size*0.29} pd={2*0.65*size+0.58} ps={2*0.65*size+0.58}
Xp out in vp vp sky130_fd_pr__pfet_01v8 w={1.0*size} l=0.15 ad={1.0*size*0.29}
+ as={1.0*size*0.29} pd={2*1.0*size+0.58} ps={2*1.0*size+0.58}
.ends kinv

* supply: 1 us ramp, 1 Ohm to each cell and to the core inverters
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup2 sup VDD2 1
Rsup24 sup VDD24 1
Rsupc sup VDDC 1
* A and OE: two inverters each (inv_1 then inv_2), both cells on the second one's output
XIa1 A_SRC a_m VDDC 0 kinv size=1
XIa2 a_m A VDDC 0 kinv size=2
XIo1 OE_SRC oe_m VDDC 0 kinv size=1
XIo2 oe_m OE VDDC 0 kinv size=2
* the code pins: 2 mA ties DS to VSS, 24 mA ties DS2 to VDD (through 1 kOhm)
Rds0_2 DS0_2 0 1k
Rds1_2 DS1_2 0 1k
Rds2_2 DS2_2 0 1k
Rds0_24 DS0_24 0 1k
Rds1_24 DS1_24 0 1k
Rds2_24 DS2_24 VDD24 1k
XDUT2 PAD2 A OE DS0_2 DS1_2 DS2_2 VDD2 0 laidra_pad
XDUT24 PAD24 A OE DS0_24 DS1_24 DS2_24 VDD24 0 laidra_pad
* loads: 10 pF and 10 kOhm to a VDD/2 source (it follows the supply ramp)
Vmid mid 0 pwl(0 0 1u {vdd/2})
Cl2 PAD2 0 10p
Rl2 PAD2 mid 10k
Cl24 PAD24 0 10p
Rl24 PAD24 mid 10k

.control
set num_threads=1
tran 1n 41.62u 0 10n
let half = vdd_c / 2
let q1 = vdd_c / 4
let q3 = 3 * vdd_c / 4
let v90 = 0.9 * vdd_c
let v10 = 0.1 * vdd_c
* OE rises at 40.0 us with A = 1 (pad from VDD/2 to VDD); at 41.4 us with A = 0 (VDD/2 to VSS):
* delay from OE at the cell to the pad halfway from VDD/2 to its rail
meas tran oe_en_hi_2_s trig v(OE) val=$&half rise=1 td=39.9u targ v(PAD2) val=$&q3 rise=1 td=39.9u
meas tran oe_en_hi_24_s trig v(OE) val=$&half rise=1 td=39.9u targ v(PAD24) val=$&q3 rise=1 td=39.9u
meas tran oe_en_lo_2_s trig v(OE) val=$&half rise=1 td=41.3u targ v(PAD2) val=$&q1 fall=1 td=41.3u
meas tran oe_en_lo_24_s trig v(OE) val=$&half rise=1 td=41.3u targ v(PAD24) val=$&q1 fall=1 td=41.3u
* OE falls at 40.2 us from a driven 1 and at 40.95 us from a driven 0: delay from OE at the cell to
* the driving gate net at VDD/2 (the finger row off), and to the pad leaving its rail by 10%
meas tran oe_off_p_2_s trig v(OE) val=$&half fall=1 td=40.1u targ v(xdut2.pg0) val=$&half rise=1 td=40.1u
meas tran oe_off_p_24_s trig v(OE) val=$&half fall=1 td=40.1u targ v(xdut24.pg4) val=$&half rise=1 td=40.1u
meas tran oe_off_n_2_s trig v(OE) val=$&half fall=1 td=40.9u targ v(xdut2.ng0) val=$&half fall=1 td=40.9u
meas tran oe_off_n_24_s trig v(OE) val=$&half fall=1 td=40.9u targ v(xdut24.ng4) val=$&half fall=1 td=40.9u
meas tran oe_dis_hi_2_s trig v(OE) val=$&half fall=1 td=40.1u targ v(PAD2) val=$&v90 fall=1 td=40.1u
meas tran oe_dis_lo_2_s trig v(OE) val=$&half fall=1 td=40.9u targ v(PAD2) val=$&v10 rise=1 td=40.9u
* A rises at 41.45 us and falls at 41.5 us with OE = 1: A at the cell to the pad at VDD/2
meas tran a_rise_2_s trig v(A) val=$&half rise=1 td=41.44u targ v(PAD2) val=$&half rise=1 td=41.44u
meas tran a_fall_2_s trig v(A) val=$&half fall=1 td=41.49u targ v(PAD2) val=$&half fall=1 td=41.49u
meas tran a_rise_24_s trig v(A) val=$&half rise=1 td=41.44u targ v(PAD24) val=$&half rise=1 td=41.44u
meas tran a_fall_24_s trig v(A) val=$&half fall=1 td=41.49u targ v(PAD24) val=$&half fall=1 td=41.49u
* NFOOT and PHEAD bounce over the pattern
let phd2 = v(VDD2) - v(xdut2.phead)
let phd24 = v(VDD24) - v(xdut24.phead)
meas tran nfoot_2_v max v(xdut2.nfoot) from=39.9u to=41.62u
meas tran nfoot_24_v max v(xdut24.nfoot) from=39.9u to=41.62u
meas tran phead_2_v max phd2 from=39.9u to=41.62u
meas tran phead_24_v max phd24 from=39.9u to=41.62u
* the unused groups at code 2 mA (G1 to G4) must stay off on every pad edge: the largest kick of
* their NMOS gates above VSS and of their PMOS gates below VDD over the pattern
let sg1 = v(VDD2) - v(xdut2.pg1)
let sg2 = v(VDD2) - v(xdut2.pg2)
let sg3 = v(VDD2) - v(xdut2.pg3)
let sg4 = v(VDD2) - v(xdut2.pg4)
meas tran ngk1 max v(xdut2.ng1) from=39.9u to=41.62u
meas tran ngk2 max v(xdut2.ng2) from=39.9u to=41.62u
meas tran ngk3 max v(xdut2.ng3) from=39.9u to=41.62u
meas tran ngk4 max v(xdut2.ng4) from=39.9u to=41.62u
meas tran pgk1 max sg1 from=39.9u to=41.62u
meas tran pgk2 max sg2 from=39.9u to=41.62u
meas tran pgk3 max sg3 from=39.9u to=41.62u
meas tran pgk4 max sg4 from=39.9u to=41.62u
let ng_kick_v = ngk1
if ngk2 gt ng_kick_v
  let ng_kick_v = ngk2
end
if ngk3 gt ng_kick_v
  let ng_kick_v = ngk3
end
if ngk4 gt ng_kick_v
  let ng_kick_v = ngk4
end
let pg_kick_v = pgk1
if pgk2 gt pg_kick_v
  let pg_kick_v = pgk2
end
if pgk3 gt pg_kick_v
  let pg_kick_v = pgk3
end
if pgk4 gt pg_kick_v
  let pg_kick_v = pgk4
end
print ng_kick_v
print pg_kick_v
set wr_singlescale
set wr_vecnames
let vpad_2 = v(PAD2)
let vpad_24 = v(PAD24)
let vdd = v(sup)
let vndf_2 = v(xdut2.ndf)
let vpdf_2 = v(xdut2.pdf)
wrdata func.dat vpad_2 vpad_24 vdd vndf_2 vpdf_2
.endc
.end
