* codes: every drive code of the Laidra pad against its rating
* Five cells, codes 2 to 24 mA, each on its own 1 us supply ramp, their pads held at 0.1 VDD and
* then at 0.9 VDD from 12 us, long after the ready time: each code must sink and source at least
* 1.1 times its rating at tt (codes_typ).
.include ../ip/laidra_pad.spice
* A: low, then high at 12 us (0.5 ns edge); OE and the code pins follow the supply through
* 1 kOhm; each pad's source follows the supply ramp, so the pad diodes never conduct
Va as 0 pwl(0 0 12u 0 12.0005u {vdd})
* code 2 mA: DS2 DS1 DS0 = 000
Vsup2 sup2 0 pwl(0 0 1u {vdd})
Rsup2 sup2 VDD2 1
Roe2 sup2 OE2 1k
Ra2 as A2 1k
Rds0_2 0 DS0_2 1k
Rds1_2 0 DS1_2 1k
Rds2_2 0 DS2_2 1k
Vpad2 PAD2 0 pwl(0 0 1u {0.1*vdd} 12u {0.1*vdd} 12.01u {0.9*vdd})
XDUT2 PAD2 A2 OE2 DS0_2 DS1_2 DS2_2 VDD2 0 laidra_pad
* code 4 mA: DS2 DS1 DS0 = 001
Vsup4 sup4 0 pwl(0 0 1u {vdd})
Rsup4 sup4 VDD4 1
Roe4 sup4 OE4 1k
Ra4 as A4 1k
Rds0_4 sup4 DS0_4 1k
Rds1_4 0 DS1_4 1k
Rds2_4 0 DS2_4 1k
Vpad4 PAD4 0 pwl(0 0 1u {0.1*vdd} 12u {0.1*vdd} 12.01u {0.9*vdd})
XDUT4 PAD4 A4 OE4 DS0_4 DS1_4 DS2_4 VDD4 0 laidra_pad
* code 8 mA: DS2 DS1 DS0 = 010
Vsup8 sup8 0 pwl(0 0 1u {vdd})
Rsup8 sup8 VDD8 1
Roe8 sup8 OE8 1k
Ra8 as A8 1k
Rds0_8 0 DS0_8 1k
Rds1_8 sup8 DS1_8 1k
Rds2_8 0 DS2_8 1k
Vpad8 PAD8 0 pwl(0 0 1u {0.1*vdd} 12u {0.1*vdd} 12.01u {0.9*vdd})
XDUT8 PAD8 A8 OE8 DS0_8 DS1_8 DS2_8 VDD8 0 laidra_pad
* code 12 mA: DS2 DS1 DS0 = 011
Vsup12 sup12 0 pwl(0 0 1u {vdd})
Rsup12 sup12 VDD12 1
Roe12 sup12 OE12 1k
Ra12 as A12 1k
Rds0_12 sup12 DS0_12 1k
Rds1_12 sup12 DS1_12 1k
Rds2_12 0 DS2_12 1k
Vpad12 PAD12 0 pwl(0 0 1u {0.1*vdd} 12u {0.1*vdd} 12.01u {0.9*vdd})
XDUT12 PAD12 A12 OE12 DS0_12 DS1_12 DS2_12 VDD12 0 laidra_pad
* code 24 mA: DS2 DS1 DS0 = 100
Vsup24 sup24 0 pwl(0 0 1u {vdd})
Rsup24 sup24 VDD24 1
Roe24 sup24 OE24 1k
Ra24 as A24 1k
Rds0_24 0 DS0_24 1k
Rds1_24 0 DS1_24 1k
Rds2_24 sup24 DS2_24 1k
Vpad24 PAD24 0 pwl(0 0 1u {0.1*vdd} 12u {0.1*vdd} 12.01u {0.9*vdd})
XDUT24 PAD24 A24 OE24 DS0_24 DS1_24 DS2_24 VDD24 0 laidra_pad
.control
set num_threads=1
tran 5n 12.2u 0 50n
meas tran ndf_v find v(xdut2.ndf) at=11.89u
meas tran pdf_v find v(xdut2.pdf) at=11.89u
meas tran sink_2_a avg i(Vpad2) from=11.89u to=11.99u
meas tran source_2_a avg i(Vpad2) from=12.1u to=12.2u
meas tran sink_4_a avg i(Vpad4) from=11.89u to=11.99u
meas tran source_4_a avg i(Vpad4) from=12.1u to=12.2u
meas tran sink_8_a avg i(Vpad8) from=11.89u to=11.99u
meas tran source_8_a avg i(Vpad8) from=12.1u to=12.2u
meas tran sink_12_a avg i(Vpad12) from=11.89u to=11.99u
meas tran source_12_a avg i(Vpad12) from=12.1u to=12.2u
meas tran sink_24_a avg i(Vpad24) from=11.89u to=11.99u
meas tran source_24_a avg i(Vpad24) from=12.1u to=12.2u
let sink_r2 = -sink_2_a / 2e-3
let source_r2 = source_2_a / 2e-3
let sink_r4 = -sink_4_a / 4e-3
let source_r4 = source_4_a / 4e-3
let sink_r8 = -sink_8_a / 8e-3
let source_r8 = source_8_a / 8e-3
let sink_r12 = -sink_12_a / 12e-3
let source_r12 = source_12_a / 12e-3
let sink_r24 = -sink_24_a / 24e-3
let source_r24 = source_24_a / 24e-3
let worst_ratio = sink_r2
if source_r2 < worst_ratio
  let worst_ratio = source_r2
end
if sink_r4 < worst_ratio
  let worst_ratio = sink_r4
end
if source_r4 < worst_ratio
  let worst_ratio = source_r4
end
if sink_r8 < worst_ratio
  let worst_ratio = sink_r8
end
if source_r8 < worst_ratio
  let worst_ratio = source_r8
end
if sink_r12 < worst_ratio
  let worst_ratio = sink_r12
end
if source_r12 < worst_ratio
  let worst_ratio = source_r12
end
if sink_r24 < worst_ratio
  let worst_ratio = sink_r24
end
if source_r24 < worst_ratio
  let worst_ratio = source_r24
end
print sink_r2 source_r2 sink_r4 source_r4 sink_r8 source_r8
print sink_r12 source_r12 sink_r24 source_r24
print worst_ratio
.endc
.end
