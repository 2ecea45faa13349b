# Laidra: design notes

Each design failure met while building the cell, with its cause and its fix. Figures are from the
schematic (`signoff sim signoff/laidra.toml BENCH --corner CORNER`) unless a line says otherwise.
Sweep points and figures with a part removed come from scratch copies of the blocks run through the
named bench; those copies are not kept. Departures from the plan are listed at the end with their
reasons.

## Kit and tools

1. **Long narrow MOS resistors abort at ss.** The device tables (`make tables`) stopped at ss_cold:
   the kit's nfet and pfet at W 0.42 um and L 20 um fail BSIM4's parameter check ("Pclm negative",
   bin 41 of each) at ss, 0 C and 70 C, and ngspice voids the run. A sweep of W 0.42-1.0 um by
   L 4-20 um at ss, tt and ff, 0 and 70 C found only that size failing. Fix: MR1 is two pfet
   segments of 0.5/20 um, MR2 nfet segments of 1.0/20 um, and `laidra.sizing` refuses any device
   narrower than 0.5 um and longer than 15 um, beside the plain bins (DR-9); a test plants such a
   size.
2. **The tables read MR1's current with the wrong sign**, so the sizing printed 0 uA and a zero MC1.
   Cause: the meter's current of a pfet drain flows into the meter. Fix: sign corrected; the
   sizing test checks MC1 and MC2 from known table values.

2a. **`make sizes` asks more of MC2 than is drawn.** Measured as drawn (four nfet segments in
   series), MR2 passes 6.8 uA at a 3 V rail; with a 0.5 V margin on the keeper's gate and Mdp1's own
   252 fF counted, the first cut asks 139 um2 of MC2, against the drawn 8 x 8 um. The runs decide:
   at a steady 3 V rail PDF holds Mdp1 off for 90-135 ns over the corners (a one-off plain-ngspice keeper deck with VSS stepped to -3 V, not kept in the repository), and in
   the 1 us ND zap (rail at most 2.13 V) it never releases. The first cut's 0.5 V margin is below
   the pfet threshold the zap benches find (0.71-0.94 V), which is the likely reason; MC2 stays as
   drawn.

## Output stage and keepers

3. **PS on-time 0 ns at tt in the first cut.** The unused NMOS gates reached only about 0.57 V
   against the 0.634 V threshold. Cause: each group's single bleeder was up to 3600 um of
   res_high_po, whose own capacitance (about 235 fF at each end) swamped the 60 fF gate net; the
   gates followed only 0.15 of the pad. Fix: a 6 x 6 um MIM coupling capacitor (about 77 fF) from
   the pad to each finger's gate and one 1000 um bleeder (about 1.1 MOhm) a finger.
4. **Share 0.78 with bleeders scaled 1/n per group.** Once a gate is coupled above about
   VDD - 0.7 V the forced-off pull-downs no longer tie the NG nets to NFOOT, and the per-group
   bleeders loaded the one-finger groups G0 and G1 more (0.23 V lower). Fix: one bleeder and one
   coupling capacitor a finger, so every gate net is alike; share 0.967 at tt.
5. **The share was computed from one value.** The `@m` finger currents were not saved before the
   transient, so each column held its last value only (share 0.73 from leakage). Fix: `save` lines
   before `tran` in zap_ps.
6. **A floating bleeder body.** The PMOS bleeders' body terminal named a net that the subcircuit
   does not have (singular-matrix warnings). Fix: tied to VDD (they lie in the fingers' n-well).
7. **The NMOS bleeder time constant is about 130 ns at tt, not the planned 200-300 ns.** The poly's
   own capacitance grows with its length, so 250 ns would need about 2 mm of poly a finger, whose
   capacitance would again cut the coupling. The on-time (123 ns at tt) is far above the row, so the
   shorter constant stands; it is a departure from the plan (below).

## Power clamp (second review of the plan, case 1)

8. **The clamp released mid-discharge.** With the first cut's weak last pull-down (nfet 0.42/4 um)
   the 1 us PS zap took the rail to 7.35 V at tt and 4.52 V at ff_hot; the clamp was on for only
   213 ns. Cause: that pull-down's gate is inverter 2's output, which sits at the rail, so as the
   clamp weakened and the rail rose the pull-down grew stronger: the release fed itself. After the
   release the remaining HBM charge lands on the 200 pF rail, the keepers release, and the rail
   climbs. Fix: the last pull-down is an nfet switch in series with a res_high_po resistor, whose
   current depends on the clamp gate only (feed-forward, no latch): about 1.2 us with the clamp's
   4 pF gate.
9. **A 160 kOhm pull-down resistor was too short**: the clamp stayed on 664 ns and the rail then
   climbed to 4.94 V at tt. Cause: the charge left at the release must not reach the rail, so the
   clamp has to conduct beyond about 800 ns. Fix: 300 kOhm. Rail peak over the whole microsecond now
   1.87 V at tt, 1.94 V at ss_cold, 1.81 V at ff_hot (clamp on 941, 898, 966 ns).
10. **The clamp leaked 1.19 uA at ff_hot** after that change: the 60/0.15 um pull-up's off-current
    through 300 kOhm lifted the clamp gate by 0.22 V. Fix: pull-up 100/0.5 um; clamp leakage
    2.5 nA at ff_hot, 0.16 nA at tt (settled transient). It still turns the clamp on within about
    2 ns.

## Pre-driver

11. **NFOOT bounced 174 mV at tt and 229 mV at ff_hot on a 24 mA edge** (target < 150 mV). Cause:
    the penultimate pfet switched the NG pull-down on in about 0.25 ns and pushed about 1 pF of gate
    charge through Mdn1 at a 4 mA peak. Fix: that pfet at L 1 um and half width; the bounce fell to
    98 mV at tt and 131 mV at ff_hot, for about 0.7 ns more A-to-pad delay at code 2.
    The per-finger pad-to-NG coupling capacitors added later (note 3) carry the pad edge into the NG
    nets and through NFOOT: the bounce rose to 139 mV at tt and 176 mV at ff_hot (`func`). Fix:
    Mdn1 from 20 to 30 um: 121 mV at ff_hot. 40 um gave 92 mV, but its drain junction on the tied NG
    nets lowered the PS share from 0.914 to 0.892 at tt (0.871 at ss_cold); 30 um gives 0.903.

## PMOS output stage (and the DR-4 sweep)

12. **Source current short at ss** with 58/0.15 um pfet fingers: 2.03 mA at ss_hot and 1.99 mA at
    ss_cold against the 2.2 mA row (the device tables give 35 uA/um at ss_hot, so `make sizes` asks
    for 68 um at L 0.15). Fix: fingers of 86/0.18 um: 2.50 and 2.46 mA.
13. **Idle current and the ff_hot ramp glitch from finger leakage.** The 58/0.15 fingers leaked about
    92 nA each at ff_hot: 15.8 uA idle there (stretch 1 uA) and 69 nA at tt, and the pad settled at
    1.10 V on its 1 MOhm ramp load (glitch 1104 mV against 180). Fix: the same 86/0.18 fingers
    (L 0.18 um leaks far less): idle 0.60 nA at tt and 60.9 nA at ff_hot.
14. **Ramp glitch above 180 mV at every corner** (279 mV tt, 338 mV ss_hot) with pad-to-PG coupling
    capacitors. Cause: the bleeders hold PG near VDD, so in the supply ramp the 12 capacitors
    (about 1.2 pF against the 10 pF pad load) couple the VDD ramp onto the pad; without them the
    glitch was 92 mV. Fix: the coupling capacitor goes from PG to VSS (a departure, below). With a
    long bleeder PG then lags the ramp and the fingers conduct (336 mV at ss_hot with 10 x 10 um and
    900 um), so the bleeder is 450 um a finger (R*C about 100 ns).
15. **PHEAD bounced 240 mV at tt and 318 mV at ff_hot** on a 24 mA edge (target < 150 mV) with a
    60 um Mdp1. Fix: Mdp1 200 um: 97 mV and 126 mV.
16. **zap_nd stopped at 2 ps** ("Timestep too small" at a pre-driver sense node) at some corners and
    sizes, from rest with every node at 0 V. Fix: `.option rshunt=1e12` in that bench (1 TOhm from
    every node to ground); it moved ton_ns at ss_cold by 2 ps. `method=gear` and a smaller step did
    not help.

The sweep of the PMOS coupling capacitor and bleeder (DR-4), schematic, `zap_nd` and `ramp`:
nd_ton in ns at tt / ss_cold; glitch in mV at tt / ss_hot / ff_hot. Bleeder lengths are per finger
of res_high_po_0p35 (about 1 kOhm/um); "group" is one bleeder a group scaled with finger count.

| fingers | coupling capacitor | bleeder (um) | nd_ton | glitch |
|---|---|---|---|---|
| 58/0.15 | pad to PG 7x7 | 900, group | 88.2 / 86.7 | 279 / 338 / 1104 |
| 86/0.18 | pad to PG 7x7 | 900, group | 85.4 / 85.7 | 297 / 325 / 286 |
| 86/0.18 | pad to PG 6x6 | 900, group | 67.4 / 70.3 | 256 / 279 / 244 |
| 86/0.18 | pad to PG 5x5 | 900, group | 46.8 / 49.5 | 219 / 238 / 209 |
| 86/0.18 | pad to PG 4x4 | 900, group | 34.6 / 29.7 | 188 / 204 / 180 |
| 86/0.18 | none | 900, group | 0 / 0 | 128 / 135 / 126 |
| 86/0.18 | PG to VSS 7x7 | 900 | 36.1 / 36.1 | 129 / 140 / 147 |
| 86/0.18 | PG to VSS 7x7 | 300 | 20.6 / 19.4 | 128 / 135 / 127 |
| 86/0.18 | PG to VSS 8x8 | 600 | 38.1 / 39.5 | 129 / 138 / 139 |
| 86/0.18 | PG to VSS 8x8 | 1200 | 44.7 / 43.0 | 136 / 216 / 234 |
| 86/0.18 | PG to VSS 9x9 | 500 | 41.5 / 41.9 | 129 / 138 / 141 |
| 86/0.18 | PG to VSS 10x10 | 900 | 59.8 / 56.7 | 147 / 336 / 308 |
| 86/0.18 | PG to VSS 10x10 | 1200 | 63.2 / 59.1 | 211 / 812 / 558 |
| 86/0.18, Mdp1 200 um | PG to VSS 10x10 (chosen) | 450 | 44.9 / 44.4 | 129 / 141 / 145 |
| 86/0.18, Mdp1 200 um | PG to VSS 12x12 | 350 | 53.1 / 51.5 | 129 / 144 / 153 |

PG to VSS at 5 x 5 and 6 x 6 um gave nd_ton of 21 ns or less. A side effect of the chosen point: in
the PS zap PG is held near VSS while VDD rises, so the pfet fingers conduct from the pad to VDD (up
to 15 mA a finger at tt); the pad peak falls from 3.04 to 2.65 V and the NMOS share from 0.967 to
0.914 at tt (row 0.6).

## Departures from the plan

- **PMOS coupling capacitor from PG to VSS**, not from the pad (note 14); `laidra_pout` has a VSS
  port for it (`PAD VDD PG0..PG4 VSS`).
- **Bleeder time constants**: about 130 ns on the NMOS gate nets (note 7) and about 100 ns on the
  PMOS ones (note 14), not 200-300 ns; the on-times keep a margin over the 25 ns rows.
- **Per-finger bleeders and coupling capacitors** instead of per-group ones scaled with finger
  count (note 4): every gate net is then the same, which equalises the groups without relying on
  the forced-off pull-downs.
- **pfet fingers 86/0.18 um** instead of 55-60/0.15 um (notes 12, 13).
- **The clamp's last pull-down is a switch and a poly resistor**, not a weak transistor (notes 8-10).
