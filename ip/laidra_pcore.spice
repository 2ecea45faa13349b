* laidra_pcore: the drawn PMOS half
.include laidra_pout.spice
.include laidra_dfgp.spice

.subckt laidra_pcore PAD VDD VSS PDF PHEAD NDF RDY CG PG0 PG1 PG2 PG3 PG4
xpout PAD VDD PG0 PG1 PG2 PG3 PG4 VSS NDF RDY CG laidra_pout
xdfgp VDD VSS PDF PHEAD laidra_dfgp
.ends laidra_pcore
