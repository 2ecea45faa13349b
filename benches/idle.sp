* idle: static supply current of the Laidra pad, tristate (OE = 0, A = 0)
* Four cells on their own 1 us supply ramps: codes 2 and 24 mA, pad held at VSS and at VDD. The mean
* is taken over 29-30 us of a settled transient, after the ready time and the ready replica's slow
* tail (about 10 nA at 14 us, tt), never from the operating point.
.include ../ip/laidra_pad.spice
* code 2 mA, pad at VSS
Vsup2 sup2 0 pwl(0 0 1u {vdd})
Rsup2 sup2 VDD2 1
Roe2 OE2 0 1k
Ra2 A2 0 1k
Rds0_2 DS0_2 0 1k
Rds1_2 DS1_2 0 1k
Rds2_2 DS2_2 0 1k
Vpad2 PAD2 0 0
XDUT2 PAD2 A2 OE2 DS0_2 DS1_2 DS2_2 VDD2 0 laidra_pad
* code 24 mA, pad at VSS
Vsup24 sup24 0 pwl(0 0 1u {vdd})
Rsup24 sup24 VDD24 1
Roe24 OE24 0 1k
Ra24 A24 0 1k
Rds0_24 DS0_24 0 1k
Rds1_24 DS1_24 0 1k
Rds2_24 DS2_24 sup24 1k
Vpad24 PAD24 0 0
XDUT24 PAD24 A24 OE24 DS0_24 DS1_24 DS2_24 VDD24 0 laidra_pad
* code 2 mA, pad at VDD
Vsup2v sup2v 0 pwl(0 0 1u {vdd})
Rsup2v sup2v VDD2v 1
Roe2v OE2v 0 1k
Ra2v A2v 0 1k
Rds0_2v DS0_2v 0 1k
Rds1_2v DS1_2v 0 1k
Rds2_2v DS2_2v 0 1k
Vpad2v PAD2v 0 pwl(0 0 1u {vdd})
XDUT2v PAD2v A2v OE2v DS0_2v DS1_2v DS2_2v VDD2v 0 laidra_pad
* code 24 mA, pad at VDD
Vsup24v sup24v 0 pwl(0 0 1u {vdd})
Rsup24v sup24v VDD24v 1
Roe24v OE24v 0 1k
Ra24v A24v 0 1k
Rds0_24v DS0_24v 0 1k
Rds1_24v DS1_24v 0 1k
Rds2_24v DS2_24v sup24v 1k
Vpad24v PAD24v 0 pwl(0 0 1u {vdd})
XDUT24v PAD24v A24v OE24v DS0_24v DS1_24v DS2_24v VDD24v 0 laidra_pad
.control
set num_threads=1
tran 10n 30u 0 50n
meas tran ndf_v find v(xdut2.ndf) at=29u
meas tran pdf_v find v(xdut2.pdf) at=29u
meas tran i2_a avg i(Vsup2) from=29u to=30u
meas tran i24_a avg i(Vsup24) from=29u to=30u
meas tran i2v_a avg i(Vsup2v) from=29u to=30u
meas tran i24v_a avg i(Vsup24v) from=29u to=30u
meas tran i2_early_a avg i(Vsup2) from=28u to=29u
meas tran i24_early_a avg i(Vsup24) from=28u to=29u
let idd_2_na = -i2_a * 1e9
let idd_24_na = -i24_a * 1e9
let idd_2_early_na = -i2_early_a * 1e9
let idd_24_early_na = -i24_early_a * 1e9
let idd_pad_vdd_2_na = -i2v_a * 1e9
let idd_pad_vdd_24_na = -i24v_a * 1e9
let idd_na = idd_2_na
if idd_24_na > idd_na
  let idd_na = idd_24_na
end
let idd_pad_vdd_na = idd_pad_vdd_2_na
if idd_pad_vdd_24_na > idd_pad_vdd_na
  let idd_pad_vdd_na = idd_pad_vdd_24_na
end
print idd_2_na idd_24_na idd_2_early_na idd_24_early_na idd_pad_vdd_2_na idd_pad_vdd_24_na
print idd_na idd_pad_vdd_na
.endc
.end
