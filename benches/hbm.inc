* hbm.inc: human-body-model stress source (a bench part, not the cell).
* Network from ANSI/ESDA/JEDEC JS-001, "Electrostatic Discharge Sensitivity Testing, Human Body
* Model (HBM), Component Level": 100 pF charged to the stress voltage, discharged through 1500 Ohm.
* The series inductance stands for the tester's loop: 5 uH gives a short-circuit rise (10-90%) of
* about 2.2 L/R = 7 ns, inside the standard's 2-10 ns; the decay (peak to 36.8%) is about
* R*C = 150 ns (130-170 ns); the peak at 500 V is about 0.33 A (0.30-0.37 A). tests/ checks this
* window in plain ngspice. Start from rest with `.tran ... uic`: the capacitor holds its charge at
* t = 0 and the network is already closed, so no switch is needed.
* Ports: OUT (the stressed pin) and RET (the grounded pin). Parameter vhbm: the stress voltage.
.subckt hbm_js001 OUT RET vhbm=500
Chbm chg RET 100p ic={vhbm}
Rhbm chg mid 1.5k
Lhbm mid OUT 5u ic=0
.ends hbm_js001
