* held: supply current of the Laidra pad driving and holding its pad, unloaded
* Four cells on their own 1 us supply ramps: codes 2 and 24 mA, A low and high, OE high through
* 1 kOhm (review of the first build, B-1: a hub holds such outputs for hours). The mean is taken over
* 29-30 us of a settled transient, after the ready time and the ready replica's slow tail.
.include ../ip/laidra_pad.spice
.include code_pins.inc

* code 2 mA, A low (pad held at VSS)
Vs2l s2l 0 pwl(0 0 1u {vdd})
Rs2l s2l V2l 1
Ra2l A2l 0 1k
Roe2l OE2l V2l 1k
XC2l 0 V2l DS0_2l DS1_2l DS2_2l code_pins code=2
XD2l P2l A2l OE2l DS0_2l DS1_2l DS2_2l V2l 0 laidra_pad
* code 2 mA, A high (pad held at VDD)
Vs2h s2h 0 pwl(0 0 1u {vdd})
Rs2h s2h V2h 1
Ra2h A2h V2h 1k
Roe2h OE2h V2h 1k
XC2h 0 V2h DS0_2h DS1_2h DS2_2h code_pins code=2
XD2h P2h A2h OE2h DS0_2h DS1_2h DS2_2h V2h 0 laidra_pad
* code 24 mA, A low
Vs24l s24l 0 pwl(0 0 1u {vdd})
Rs24l s24l V24l 1
Ra24l A24l 0 1k
Roe24l OE24l V24l 1k
XC24l 0 V24l DS0_24l DS1_24l DS2_24l code_pins code=24
XD24l P24l A24l OE24l DS0_24l DS1_24l DS2_24l V24l 0 laidra_pad
* code 24 mA, A high
Vs24h s24h 0 pwl(0 0 1u {vdd})
Rs24h s24h V24h 1
Ra24h A24h V24h 1k
Roe24h OE24h V24h 1k
XC24h 0 V24h DS0_24h DS1_24h DS2_24h code_pins code=24
XD24h P24h A24h OE24h DS0_24h DS1_24h DS2_24h V24h 0 laidra_pad

.control
set num_threads=1
save v(P2l) v(P2h) v(P24l) v(P24h) v(xd2l.ndf) v(xd2l.pdf) i(Vs2l) i(Vs2h) i(Vs24l) i(Vs24h)
tran 10n 30u 0 50n
meas tran ndf_v find v(xd2l.ndf) at=29u
meas tran pdf_v find v(xd2l.pdf) at=29u
meas tran pad_2l_v find v(P2l) at=29u
meas tran pad_2h_v find v(P2h) at=29u
meas tran i2l_a avg i(Vs2l) from=29u to=30u
meas tran i2h_a avg i(Vs2h) from=29u to=30u
meas tran i24l_a avg i(Vs24l) from=29u to=30u
meas tran i24h_a avg i(Vs24h) from=29u to=30u
meas tran i2l_e_a avg i(Vs2l) from=28u to=29u
meas tran i2h_e_a avg i(Vs2h) from=28u to=29u
meas tran i24l_e_a avg i(Vs24l) from=28u to=29u
meas tran i24h_e_a avg i(Vs24h) from=28u to=29u
let idd_2_lo_na = -i2l_a * 1e9
let idd_2_hi_na = -i2h_a * 1e9
let idd_24_lo_na = -i24l_a * 1e9
let idd_24_hi_na = -i24h_a * 1e9
let idd_2_lo_early_na = -i2l_e_a * 1e9
let idd_2_hi_early_na = -i2h_e_a * 1e9
let idd_24_lo_early_na = -i24l_e_a * 1e9
let idd_24_hi_early_na = -i24h_e_a * 1e9
let idd_na = idd_2_lo_na
if idd_2_hi_na > idd_na
  let idd_na = idd_2_hi_na
end
if idd_24_lo_na > idd_na
  let idd_na = idd_24_lo_na
end
if idd_24_hi_na > idd_na
  let idd_na = idd_24_hi_na
end
print idd_2_lo_na idd_2_hi_na idd_24_lo_na idd_24_hi_na
print idd_2_lo_early_na idd_2_hi_early_na idd_24_lo_early_na idd_24_hi_early_na
print idd_na
.endc
.end
