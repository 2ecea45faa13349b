* code_pins.inc: the drive-code ties of a bench (a bench part, not the cell).
* Subcircuit code_pins LO HI DS0 DS1 DS2, parameter code (mA: 2, 4, 8, 12 or 24, as the chip ties
* the static code pins: DS2 DS1 DS0 = 000, 001, 010, 011, 100). Each pin reaches HI (a 1) or LO
* (a 0) through 1 kOhm, the chip's tie; HI and LO are the rails that mean 1 and 0 in the bench
* (in a zap one of them floats).
.subckt code_pins LO HI DS0 DS1 DS2 code=2
.param ds0 = {(code == 4 || code == 12) ? 1 : 0}
.param ds1 = {(code == 8 || code == 12) ? 1 : 0}
.param ds2 = {(code == 24) ? 1 : 0}
Eds0 t0 LO HI LO {ds0}
Eds1 t1 LO HI LO {ds1}
Eds2 t2 LO HI LO {ds2}
Rds0 t0 DS0 1k
Rds1 t1 DS1 1k
Rds2 t2 DS2 1k
.ends code_pins
