* laidra_ncore: the NMOS half that is drawn: the 12 nfet output fingers and the dynamic-floating-gate
* keeper network. Its schematic is the LVS reference of the drawn core.
.include laidra_nout.spice
.include laidra_dfgn.spice

.subckt laidra_ncore PAD VSS VDD NDF NFOOT NG0 NG1 NG2 NG3 NG4
xnout PAD VSS NG0 NG1 NG2 NG3 NG4 laidra_nout
xdfgn VDD VSS NDF NFOOT laidra_dfgn
.ends laidra_ncore
