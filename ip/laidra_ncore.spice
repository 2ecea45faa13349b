* laidra_ncore: the drawn NMOS half
.include laidra_nout.spice
.include laidra_dfgn.spice

.subckt laidra_ncore PAD VSS VDD NDF NRDY NFOOT NG0 NG1 NG2 NG3 NG4
xnout PAD VSS VDD NRDY NG0 NG1 NG2 NG3 NG4 laidra_nout
xdfgn VDD VSS NDF NFOOT laidra_dfgn
.ends laidra_ncore
