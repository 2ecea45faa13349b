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

## Held pad and the switched bleeders (review of the first build, B-1, B-6, B-7)

16a. **Held pad low: 1.8 uA at code 2 (tt) from the NMOS bleeders.** Each 1.1 MOhm bleeder drew
    VDD/R from a gate net driven high. Fix: an nfet 1/0.15 um switch in series with each bleeder,
    its gate PDF through two minimum inverters inside laidra_nout (so PDF carries one minimum gate,
    B-6). PDF is high in the ramp and in both zaps, low once ready. Held low at code 2: 0.72 nA;
    zap_ps and ramp unchanged at tt (ps_ton 110.7 ns, share 0.903, glitch 128.9 mV; schematic,
    `signoff sim signoff/laidra.toml zap_ps|ramp|held --corner tt`).

17. **Held pad: 4.0 uA at code 2 and 48 uA at code 24 (tt), pad held high.** The fixed 450 kOhm PG
    bleeders drew VDD/R from every finger driven on. Fix: each group's bleeders reach VDD through
    a pfet switch (5 um a finger, L 0.18 um) whose gate swg is low only before ready with the clamp
    off: a NOR of NDF and the clamp gate CG (a new port of laidra_clamp), then an inverter with an
    8 um nfet. Once ready (NDF high) and in both zaps (clamp gate high) the bleeders are off, so
    they no longer set nd_ton and shrink to 100 um (about 110 kOhm); the 10 x 10 um MIM capacitor
    from PG to VSS became a 6 x 5 um nfet MOS capacitor (note 20). Held current 0.80 nA at tt,
    68 nA at ff_hot (stretch 1 uA); ramp glitch 126-152 mV over the five corners and 150 mV at the
    crossing of B-2 (first build 239 mV); nd_ton 38-72 ns over the five corners, 32 ns at the
    slowest crossing.
18. **Series switches on the 450 kOhm bleeders could not conduct low in the ramp** (first attempt).
    The review's trial (pfet 2/0.18 um a bleeder from a buffered NDF) gave 177 mV at tt, 276 mV at
    ff_hot and 495 mV at the crossing. Repeated on scratch copies, with one shared pfet gated by
    the clamp gate in series with one a group gated by NDF through two minimum inverters and the
    MIM kept: 583 mV at the crossing (ff, 70 C, high R and C) with 2 um a finger and 450 kOhm,
    325 and 338 mV with 10 and 30 um a finger and 100 kOhm. Cause: below VDD 0.7 V the minimum
    inverter cannot hold the switch gates low against their own capacitance to VDD (the n-well and
    the channel): the buffered NDF sat at 0.49 V with VDD at 0.61 V, so the switches were off
    where the glitch forms.
19. **A stronger switch-gate driver was not enough with a linear capacitor** (second attempt). One
    switch a group, gated by a NOR of NDF and the clamp gate through an inverter (2 um nfet), 10 um
    a finger, 100 kOhm, MIM 10 x 10 um: 264 mV at the crossing, 213 mV at ss_hot, 165 mV at tt; a
    10 or 30 um inverter nfet gave 218-324 mV (its larger gate then lags the NOR). Cause: with a
    linear capacitor to VSS a PG net rises with only a quarter of VDD until a switch conducts
    (PG 0.44 V short of VDD at VDD 0.6 V); the fingers (W/L about 480 each) conduct once VDD - PG
    passes 0.35-0.45 V, at VDD 0.45-0.6 V, where no enhancement switch has drive yet.
20. **The coupling capacitor became an nfet MOS capacitor** (third attempt, kept). While PG is under
    the nfet threshold (the ramp's first 0.5-0.7 V) the capacitor is depleted and PG follows VDD
    through the fingers' own gate capacitance; by the time it inverts the switch has drive. In the
    ND zap it inverts once PG - VSS passes the threshold and then holds PG about 1 V above the
    falling VSS, so a finger's source-gate voltage is about the rail less 1 V, held (the bleeder is
    off) until the clamp's trigger times out. Sweep (switched bleeders of 100 kOhm; nd_ton at
    ss_cold / glitch at the crossing): 4 x 5 um: 2.2 ns, the first interval broken (source-gate
    voltage 0.96-1.02 V against 0.94 V) / 137 mV; 6 x 5 um: 42.4 ns / 151 mV, 143 mV with the 8 um
    inverter nfet (chosen); 8 x 5 um: 169 mV; 10 x 5 um: 55.4 ns / 191 mV. A MIM kept beside it
    (5 x 5 or 7 x 7 um with a 3 x 5 or 5 x 5 um MOS capacitor) gave 158-223 mV: every femtofarad of
    linear capacitance to VSS costs glitch in the ramp's first 0.6 V.
21. **The switch-gate NOR leaked 29 nA at ff_hot** (idle 96 nA there against 67 nA before): its NDF
    pfet at L 0.15 um is off once ready with the full supply across it. Fix: that pfet at L 0.2 um
    (idle 67 nA at ff_hot). Its CG pfet stays at L 0.15 um: the clamp gate sits 0.1-0.2 V up early
    in the ramp, and at L 0.2 um the crossing's glitch rose from 151 to 175 mV; it never carries
    leakage, since the NDF pfet in series is off once ready.
22. **nd_ton at ss ends with the clamp's trigger.** When the trigger times out (about 42 ns at
    ss_cold, 32 ns at ss, 0 C with low poly resistance) the clamp gate is released above the rail,
    the clamp conducts harder, the rail falls from 1.9 to 1.2-1.5 V and the fingers' source-gate
    voltage (about the rail less 1 V) falls under threshold: nd_ton 40.6 ns (ss_cold) and 32.1 ns
    (ss, 0 C, low R and C; the first build gave 30.9 ns there). A 10 x 5 um capacitor would add
    about 13 ns there at 40 mV more glitch.

Figures in notes 17-22 are from the schematic PMOS half with the extracted NMOS core
(`signoff sim signoff/laidra.toml BENCH --corner C`, and `signoff sim build/crossings.toml` for the
crossings); sweep points come from scratch copies of laidra_pout that are not kept.

## Drawn NMOS core

23. **Equal gate routes do not fit a straight MIM row.** Twelve 6 x 6 um MIMs need a 7.6 um pitch
    (capm, its met3 surround and Magic's 1.34 um from capm to other met3): 91 um over a 20.7 um
    finger row, so straight routes would differ by up to 33 um. Fix: each MIM sits lower by its
    route's horizontal run (a chevron), so every route is the same length of met2 under the PAD
    plate; each bleeder and switch stands on its own MIM, the right half mirrored. Extracted
    wiring 12.7-15.7 fF a finger, 5.7-6.0 fF of it to PAD (`signoff run signoff/laidra_ncore.toml`).
24. **psdm spacing at the bleeder switches.** KLayout psdm.1 flagged 12 places (0.375 um against
    0.38 um). Fix: the switch row 0.1 um up.
25. **LVS refused the estimated wire loads** (cw_pad, cw_nbl, cw_mr1: ideal capacitors). Fix:
    removed from the drawn blocks; the C-only extraction replaces them (379 fF in the core).
26. **The share probes named schematic devices**, which the flat extraction does not have ("no
    such vector id0"). Fix: `python3 -m laidra.post fingers`, run by the deck before the
    transient, finds the 12 fingers in the run's netlist by their terminals (gate NG0..NG4, PAD on
    drain or source, W 20) and writes their probe names.
27. **A `save` inside a sourced ngspice script does not take**, and a `source` clears earlier
    saves: the finger currents kept their last value only and the share came from leakage (0.990
    at tt). Fix: the script only sets the names, the deck saves after sourcing it, and the post
    script refuses a finger current that is constant over the run. Extracted share 0.936 at tt.
28. **ngspice's `shell cmd > file` redirects ngspice's own output**, so the file stayed empty. Fix:
    the probe script writes its file itself.
29. **Junction areas follow the drawing.** Finger drain 17.7 um2 (was 16), source 10 um2 (was
    5.8); the others likewise. Schematic at tt with them: ps_ton 108.3 ns, share 0.919.

## Benches

30. **The mismatch summary had no samples to read.** A 3sigma row keeps only its statistic in
    spec/values.csv, and a bench run only through `--samples` goes under a nameless row that is
    not written there. Fix: stretch rows with samples = 30 for each summarised figure (ps_ton_mc,
    ps_share_mc, nd_ton_mc); `make mc` summarises them with `laidra.mc`.
31. **The func inverter's parameter was named m** (B-11): ngspice warned that m on a .subckt line
    overrides the multiplier; the value was taken as the parameter only (0.563 mA with m=2 and with
    size=2 in a scratch check). Fix: the parameter is `size`; func figures moved 20 ps or less.
32. **A circuit fault on the PMOS keeper went uncaught.** MC2's plates returned to VSS left
    nd_ton at 49.2 ns (tt): Mdp1's own 200 um gate holds PDF at VDD in the ND zap. The planted
    circuit fault is therefore G1's coupling capacitor returned to VDD (nd_ton 1.2 ns at tt).

33. **`make sizes` printed the first build's PMOS bleeder** (a 100 ns time constant, about
    450 kOhm, and a 10 x 10 um MIM), not the switched 110 kOhm bleeder and the MOS capacitor
    drawn since; its test read that line. Cause: the bleeders were typed into `laidra.sizing` as
    time constants, a second copy of the block files. Fix: `laidra.sizing` reads each side's
    fingers, bleeders, bleeder switches and coupling capacitors from ip/laidra_nout.spice and
    ip/laidra_pout.spice and prints them (NG: 1000 um, 1.112 MOhm, behind a 1/0.15 um nfet switch,
    a 6 x 6 um MIM of about 77 fF to PAD; PG: 100 um, 0.111 MOhm, behind 5 um a finger of pfet
    switch at L 0.18 um, a 6 x 5 um nfet MOS capacitor of about 252 fF to VSS); its test checks
    known answers on small block files and refuses a block without bleeders, switches, coupling
    capacitors or fingers. The sweep history that laidra_dfgn and laidra_dfgp carried in their
    headers is now in note 34, and the headers give the short reasons only.
34. **Keeper holds of the first cut, as block runs** (moved here from the block files). MR1 (two
    pfet 0.5/20 segments) against MC1 (8 x 8 um): a 3 V rail stepped from rest in 5 ns held NDF
    under the corner's finger threshold for 164 ns (tt), 169 ns (ss, 0 C), 166 ns (ff, 70 C) and
    128 ns (ff, 0 C, against the lower 70 C threshold). MR2 (four nfet 1.0/20 segments) against MC2
    with Mdp1 at 200 um (VSS stepped to -3 V in 5 ns, PHEAD loaded by 1 pF): 108 ns (tt), 106 ns
    (ss, 0 C), 135 ns (ss, 70 C), 90 ns (ff, 0 C), 115 ns (ff, 70 C); Mdp1 at 60 um gave 91, 89,
    114, 75 and 96 ns, since Mdp1's own gate adds to MC2 on PDF. All against the 40 ns budget of
    DR-3; in the zaps the rail stays near 2 V and both keepers hold for the whole 1 us run.

## The on-time model (`laidra/model/`)

35. **The row run's coupling ratio read high.** With the finger row alone the ratio was 0.79
    against 0.71 in the zap (tt): the pre-driver's last stages were missing from the NG nets, and
    the first agreement (5.1 %) came from errors that cancelled. Fix: the row run loads the NG nets
    with laidra_predrv: 0.726, and a gate peak of 1.68 V against the zap's 1.64 V.
36. **A power-up offset read as coupling.** The gates sat at 46 mV when the pad stepped, and
    max(Vg)/Vpad read 0.84 (16.5 % error). Fix: the ratio is the gate's step over the pad's step.
37. **The 10 Ohm pad source of the row run sagged** under the fingers' 0.1 A: the pad took 200 ns
    to reach 3 V. Fix: a 1 Ohm source.
38. **The charge to threshold taken as one lump mis-scaled the hold with MR1's length** (schematic
    under a 3 V rail: one segment holds 69 ns, six hold 781 ns). A segment added in front of the
    core failed too: it had to charge the core's whole VDD node. Fix: the keeper run also drives a
    twin of MC1 and kit replicas of one and two MR1 segments, which split the charge into MC1's
    share (162.5 fC at tt), each segment's (29.7 fC) and the rest (40.4 fC).
39. **In the zap the keepers hold for longer than the 1 us discharge at every corner.** The rail
    stays at 1.6-2.0 V, so the on-time (109-127 ns, model) is set by the bleeder, not by MR1 or MC1.
    The sweeps therefore also give the keeper's hold under the plan's 3 V budget rail.
40. **No keeper slip could be the model fault.** In the drawn script, with the model and the
    schematic at tt: MR1 at 0.5 um (both segments) 33.5 and 28.8 ns; MR1 drawn 2 um 117.4 ns
    (model: hold not reached) against 86.4 ns (schematic: hold 85 ns), where the model misses; MC1
    a quarter of its area 117.4 ns; an MR1 strap joining VDD to NDF is refused by the extraction
    (ports shorted). The planted fault is the bleeder's segment length typed a tenth as long:
    model 18.2 ns, transistors 22.2 ns (extracted, tt, scratch copy); in CI's fault run the model
    gives 18.3 ns and model_ton_own fails.
41. **`signoff sim` exits non-zero with `--at transistors=0`**, since model_ton then has no value.
    The `ontime` command and the sweeps read the bench's own command.log instead of the exit code.

## The decode as logic

42. **Icarus refused array tables.** Icarus 13 refused the reference model's finger-count table
    (unpacked array parameters), and Debian's Icarus 12 the reset test's table of drive orders
    (assignment to a whole array). Fix: both tables are functions with `case`; the benches run the
    same in Icarus 12 and 13.
43. **Port buffers multiplied the decode's leakage.** The stock flow put seven port buffers around
    three gates: Liberty leakage at tt about 40 nW (22 nA at 1.8 V) against the 5 nA budget. Fix:
    `DONT_BUFFER_PORTS = 1`: or3_1, or2_1 and a21o_2 with EN4 a wire, 8.2 nW (about 4.6 nA, a
    Liberty estimate, not a simulation); setup slack 3.19 to 3.79 ns, hold 0.61 to 0.36 ns.
44. **The bench script stopped without a message** when a figure line was missing: `set -e` ended
    it on grep's no-match inside a command substitution. Fix: the grep is guarded and the script
    names the missing figure.

## Datasheet benches

45. **The pad-capacitance deck printed no figure.** In an ngspice `let`, `>` and `<` are output
    redirections: the run wrote files named `0.2` and `-0.25`, and the guard vector was never made.
    Fix: `gt` and `lt`, as the func bench does.
46. **The source current at high codes includes the bench's supply resistor.** The drive and codes
    benches feed VDD through 1 Ohm and hold the pad at 0.9 of the nominal supply, so at code 24 about
    35 mV of the 180 mV across the fingers is lost: source at 24 mA, tt, 34.7 mA with 1 Ohm and
    43.2 mA with 0.01 Ohm (scratch copy of the drive bench). The least ratio of codes_typ (1.447) and
    ss_cold's 25.10 mA (1.046 of the rating) are this point. Not mended: the benches keep the
    supply's resistance; the datasheet says so.

## Crossings (review of the first build, B-2)

Every bench once at each crossing, through a scratch configuration that includes the lock's copy
and adds the corners (`signoff sim build/crossings.toml BENCH --corner X`), on the repaired cell
(extracted NMOS core, the rest schematic). Columns: ss 0 C 1.98 V high RC; ff 70 C 1.62 V low RC;
ff 70 C 1.98 V high RC; ff 0 C 1.98 V high RC; ss 0 C 1.62 V low RC; ss 70 C 1.62 V low RC.

| figure | ss 0C 1.98V | ff 70C 1.62V | ff 70C hi RC | ff 0C hi RC | ss 0C lo RC | ss 70C lo RC |
|---|---|---|---|---|---|---|
| nd_ton ns | 40.64 | 71.63 | 76.29 | 45.15 | 32.08 | 58.15 |
| nd_rail V | 2.225 | 2.031 | 2.029 | 2.061 | 2.228 | 2.206 |
| ps_ton ns | 115.3 | 106.3 | 134.0 | 146.3 | 89.8 | 91.2 |
| ps_share | 0.927 | 0.943 | 0.960 | 0.952 | 0.899 | 0.921 |
| ps_rail V | 2.013 | 1.889 | 1.866 | 1.847 | 2.037 | 2.039 |
| ramp glitch mV | 132.5 | 152.1 | 150.3 | 124.3 | 134.3 | 146.9 |
| ramp clamp mA | 1.4e-6 | 7.4e-5 | 1.6e-4 | 5.2e-6 | 5.0e-7 | 2.6e-5 |
| held / idle nA | 0.72 / 0.58 | 38.7 / 37.8 | 68.0 / 66.8 | 1.86 / 1.73 | 0.48 / 0.24 | 2.19 / 2.02 |
| sink / source mA | 4.90 / 4.11 | 3.19 / 2.98 | 4.37 / 4.59 | 6.13 / 4.77 | 3.31 / 2.46 | 2.77 / 2.51 |
| func errors | 0 | 0 | 0 | 0 | 0 | 0 |
| codes ratio | 1.67 | 1.23 | 1.83 | 1.88 | 1.05 | 1.06 |

The zap benches take no supply, so the 1.98 V ss case equals ss_cold there. The first build's ramp
glitch at the same crossings: 131.9, 145.1, 238.8, 121.8, 133.7 and 137.9 mV. The codes ratio is a
tt-only row; at ss it is printed, not judged. The share row was rerun after the probe repair (note
27); the other figures of the zaps do not use the probes. The mended case (ff, 70 C, high RC) is
the project corner ff_hot_rc_high with the row ramp_glitch_rc_high in `signoff/laidra.toml`.
Lowest margins: nd_ton 32.1 ns at ss, 0 C, low RC (note 22); glitch 152 mV at ff_hot.

## Power-up (review of the built cell, R3-1, R3-2; P4-1, P4-2)

Figures in notes 47-53 are from the schematic cell with the extracted NMOS core (`signoff sim
signoff/laidra.toml powerup --corner C`, and the idle bench for note 52), unless a note says
otherwise.

47. **One ready per side let the cell drive before Mdn1 was on** (R3-1, R3-2). The built cell
    enabled its NMOS side at NDF-ready and its PMOS side at PDF-ready (kn = OE & NDF-ready, kp = OE
    & PDF-ready), and switched the NMOS bleeders off when PDF fell. PDF settles one to three
    microseconds before NDF. In that window every NG net and NFOOT floated with 77 fF of MIM to the
    pad. In the review's runs of the built cell (code 2 mA, 1 us ramp to the corner's supply), with
    OE = A = 1 the pad's edge coupled NG to 0.82 V (threshold 0.634 V), and the two sides fought for
    about 250 ns at tt (10.5 mA from the supply, 15.6 mA at ff_cold). A tristate pad's external edge
    was sunk at up to 1.18 mA for about 300 ns (ss_hot). The NDF-ready inverter was early too (P4-2,
    a hand estimate from the kit's model cards): it trips near VDD - |Vtp| (about 0.72 V at ss_cold,
    0.85 V at tt), where Mdn1 sinks about 70 uA against the 1.8 mA that twelve MIMs push through
    NFOOT on a 24 mA edge. In the powerup bench, the cell before the repair drove the pad to 1.62 V
    at ss_hot and 1.98 V at ff_cold before its NDF-ready inverter fired (2.51 us and 1.62 us),
    drawing 41.9 mA and 86.6 mA from the supply. The ready time it printed (NDF >= VDD - 0.2 V) was
    4.83 us at ss_hot. Fix: one ready signal for both sides, which fires only once Mdn1 can carry a
    24 mA edge (notes 48-50).
48. **A level detector on NDF alone cannot reach VDD - 0.3 V at every corner** (first attempt).
    A CMOS inverter that trips at VDD - 0.3 V leaves its pfet in subthreshold, so its trip follows
    |Vtp| (about 0.9 V at ss_cold) exponentially. A resistor-loaded replica of Mdn1 would need a
    reference current far over the 150 nA static budget. Neither was kept.
49. **A replica of MR1 and MC1 with eight segments was slower than needed** (second attempt).
    Eight 0.5/20 um pfet segments into a twin of MC1 lag NDF about four times: ready 6.34 us at
    tt, with VDD - NDF only 6 mV at the ready event, far inside the 300 mV that the keeper needs:
    the cell waited longer than it had to.
50. **Six segments, kept** (third attempt). The ready block `laidra_ready` ANDs three inverters:
    NDF's trip-high inverter, PDF's trip-low inverter, and the same trip-high inverter on a replica
    of six 0.5/20 um segments into a twin of MC1, which lags NDF about three times. The result is
    RDY, and its complement is NRDY. The pre-driver takes kn = kp = OE & RDY. The NMOS bleeder
    switches are gated by NRDY, and the PMOS ones by NOT((NDF & RDY) | CG) through an inverter. So
    every bleeder stays on until both keepers are ready, and the PMOS bleeders are still off in
    both zaps (clamp gate high). Codes 2 and 24 mA, the worst cell of each figure:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ready time, RDY (us) | 4.57 | 5.79 | 6.52 | 3.50 | 4.05 |
| NMOS keeper on, NDF past the finger threshold (us) | 1.54 | 2.15 | 2.06 | 1.27 | 1.26 |
| VDD - NDF at the ready event (mV; row 300) | 59.8 | 79.9 | 48.2 | 63.0 | 44.0 |
| PDF at the ready event (mV; row 300) | < 0.1 | < 0.1 | < 0.1 | < 0.1 | < 0.1 |
| driven pad before ready, OE = A = 1 (mV; row 180) | 123.3 | 111.8 | 123.0 | 125.7 | 150.6 |
| pad over VDD 200 ns after ready (row 0.9) | >= 0.9999 | >= 0.9999 | >= 0.9999 | >= 0.9999 | >= 0.9999 |
| supply peak before ready (mA) | 0.076 | 0.036 | 0.043 | 0.133 | 0.036 |
| supply peak over the run, code 24 mA drive onset into 10 pF (mA) | 24.1 | 45.1 | 44.0 | 90.1 | 35.2 |
| tristate, mean current 20-200 ns after an edge after ready (uA; row 1) | 0.0044 | 0.0084 | 0.0108 | 0.0020 | 0.056 |
| tristate, charge per edge before ready (pC) | 46.1 | 28.5 | 40.3 | 49.4 | 61.4 |

51. **Edges before the ready time still pass a pulse** (P4-1; hand estimate of the review, then the
    table of note 50). With every bleeder on, a 0-to-VDD edge couples about 0.73 VDD onto the NG
    nets (1.18-1.44 V against thresholds of 0.58-0.68 V). They stay over threshold for about one
    bleeder time constant (about 75 ns at ss_hot) and sink about 1 mA. To stay under 1 uA the gates
    would need a time constant of at most 20 ns, while ps_ton needs at least about 29 ns. So no
    bleeder value cures it. Not mended: the row pu_edge holds from the ready time on. The charge per
    edge before it (q_edge_pc, table of note 50) and the NMOS keeper's turn-on time (keeper_on_us)
    are printed and stated in the datasheet. A shorter ready time is the lever on the window itself.
52. **The idle and held means fell in the ready replica's tail.** The replica charges its twin of
    MC1 slowly long after RDY has risen. Over 14-15 us its charging tail read 10.2 nA at tt, and
    over 29-30 us it read 0.715 nA. Fix: both benches average over 29-30 us.
53. **The DC sweep for the threshold replica took minutes in the powerup deck.** With four powered
    cells in the deck, every sweep point re-solved the cells' operating point with gmin stepping.
    Fix: the powerup deck ramps the replica's gate slowly in the transient (0.1 V/us); at that
    rate its capacitances carry about 1 nA against the 13.3 uA criterion.

54. **The crossings of the power-up** (run outside CI, `signoff sim build/crossings.toml powerup
    --corner X` with the crossings of "Crossings" as scratch corners, schematic PMOS half with the
    extracted NMOS core): ready 3.49-6.52 us, VDD - NDF at the ready event 38-80 mV, driven pad
    before ready 132-175 mV (175.0 mV at ff, 70 C, high R and C, against 180 mV), pad current after
    ready 0.006-0.061 uA, charge per edge before ready 11.6-101.9 pC. Every row held. The 175 mV
    point was read on the schematic PMOS half with its estimated wire loads (cw_pad, 30 fF from PAD
    to VDD); with those loads removed for the drawing (laidra_pcore as schematic) the same case
    read 140.0 mV, and with OE = 0 or A = 0 139.8 mV. The cause was not isolated further; CI runs
    the case on the extracted core (row pu_pad_early at ff_hot_rc_high).
55. **The mismatch samples' rows pushed CI past its 30 minutes.** With both cores extracted,
    zap_nd's 30 samples (nd_ton_mc) alone add about 30 runs of 100-120 s, on top of the new
    corner, the power-up bench and its fault. Fix: the per-sample stretch rows that `make mc`
    summarises (ps_ton_mc, ps_share_mc, nd_ton_mc) moved to `benches/mc_rows.toml`, which `make mc`
    adds to signoff/laidra.toml in build/mc.toml; the locked ps_ton_mismatch (30 samples of zap_ps)
    stays in CI, which then took 27.1 minutes on a clean clone (2026-12-24; 25.6 minutes on the
    final commit; every configuration SIGNOFF PASS). `make mc` on the cell with both cores extracted (2026-12-24, 26 minutes at -j 4):
    PS on-time mean 113.19 ns, sigma 1.049 ns, least 110.7 ns, mean - 3 sigma 110.04 ns; share
    mean 0.918, sigma 0.027, least 0.851, mean - 3 sigma 0.836; ND on-time mean 48.34 ns, sigma
    0.563 ns, least 47.27 ns, mean - 3 sigma 46.65 ns.

## Drawn PMOS core

Figures from `signoff run signoff/laidra_pcore.toml` and `signoff sim signoff/laidra.toml BENCH
--corner C` with both cores extracted, unless a note says otherwise.

56. **Crossing tap bars.** The ring's side bars overlapped its horizontal bars, so the cuts of two
    bars overlapped: 312 licon and 152 mcon spacing errors in KLayout's deck, 314 in Magic. Fix:
    the bars abut, the side bars drawn between the horizontal ones.
57. **Cuts off the 5 nm grid.** With a 0.36 um cut pitch the centres fell between grid points and
    each edge was rounded on its own: 268 mcons 0.175 um long and 0.185 um spacings. Fix: cut and
    box centres are snapped to the grid before the half-size is added.
58. **Logic spacings.** nsdm and psdm sat 0.30 and 0.375 um apart between the NOR and the inverter
    (rule 0.38 um): the inverter moved 0.15 um. Magic's poly.4: the inverter pfet's 0.2 um gate poly
    reached the 0.15 um nfet's diffusion: it now ends at the bar joining the two nfet gates. A via1
    under a 0.3 um met2 wire (m2.5): a 0.4 um landing pad.
59. **The pad wiring added 29 mV of ramp glitch.** The first drawing used the NMOS core's drain
    stack (1.2 um met1-met3 strips) and 0.7 um met1 and met2 sources: 206 fF from PAD to VDD and
    18 fF from PAD to the PG nets extracted, against the 30 fF estimate, and 157.2 mV at tt against
    128.5 mV on the schematic (the drawn junction areas alone give 123.7 mV). Cause: in the ramp,
    pad capacitance to VDD (and to the PG nets, which follow VDD) divides onto the 10 pF load, about
    0.15 mV per fF, and the 86 um row has about 2000 um of facing drain and source edges (Magic:
    li 38 fF, met1 50 fF, met2 and met3 strips and plate 42 fF, source met2 beside drain met2
    54 fF). Fix: sources on met1 only (the ND-zap peak is 5.2 mA a finger, about 15 mA/um there),
    drains a 0.5 um met1 strip with via pillars every 1.2 um up to the met4 plate: 115 fF PAD to
    VDD and 12.7 fF to PG; glitch 143.4 mV at tt and 163.0 mV at ff_hot.
60. **An empty n-well and long dynamic-node routes.** The first floorplan left 16 x 30 um of n-well
    empty and needed 60-100 um routes for PDF, swg and VDD. Fix: a p-substrate hole there holds
    MR2 (in its own VSS ring) and the logic's nfets; the MOS capacitors go in two rows of six. The
    core shrank from 126.5 to 120.1 um tall: 49.45 x 120.12 um (5,940 um2), 812 fF of extracted
    wiring (PAD 128 fF, 115 fF of it to VDD; PG0-PG4 10.7, 11.6, 22.1, 23.0, 49.8 fF; PDF 12.7 fF;
    PHEAD 29.5 fF).
61. **The schematic circuit fault no longer reached the simulation.** `tests/faults/
    coupling_cap_to_vdd.patch` changed laidra_pout's schematic, which the extracted core replaces.
    Fix: the same slip in the core's script (G1's capacitor plates strapped on met2 to the row's
    VDD n-tap bar), rebuilt by the fault's build line: nd_ton 1.25 ns at tt (a patched copy). The
    core's LVS fails under it, but the cell's configuration extracts and simulates the layout all
    the same.

Drawn PMOS core against the schematic PMOS half (`signoff sim signoff/laidra.toml BENCH --corner
C`; the schematic figures from a copy with laidra_pout and laidra_dfgp as before the drawing):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|
| nd_ton, extracted (ns) | 48.35 | 40.28 | 63.99 | 37.38 | 70.48 | 75.44 | 31.61 |
| nd_rail, extracted (V) | 2.139 | 2.222 | 2.199 | 2.061 | 2.029 | 2.026 | 2.227 |
| ramp glitch, extracted (mV) | 143.4 | 141.7 | 154.3 | 136.4 | 163.0 | 161.1 | 143.6 |
| ramp glitch, schematic (mV) | 128.5 | 128.0 | 139.4 | 121.0 | 145.8 | 144.2 | - |

The extracted core costs 14-17 mV of ramp glitch; the least margin is 17 mV at ff_hot.

## The on-time model, its PMOS side (P4-5)

Figures from `signoff sim signoff/laidra.toml model --corner C --samples 0 -j 1`, both cores
extracted, the rest schematic, unless a note says otherwise.

62. **The ready block's keeper replica read as MR1.** The model bench stopped at tt with "charges do
    not split (MC1 162.5 fC, segment 29.7 fC, rest -137.8 fC)": the keeper's sizes counted every
    long pfet with its gate at VSS, the replica's six segments too. Fix: MR1 and MC1 are read inside
    laidra_dfgn or laidra_ncore only.
63. **The ND stress path without the PMOS gates.** The clamp alone under the HBM source left the
    rail 0.1 V high before the time-out (2.03 against 1.94 V at 10 ns) and 0.25 V low after it
    (1.36 against 1.61 V at 50 ns), since the PMOS fingers carry part of the current; with the
    fingers but without the pre-driver on the PG nets the on-time read 54.8 against 49.3 ns. Fix:
    the path run holds both rows, the pre-driver, the clamp and the rest of the chip, the keeper
    held off: 49.30 against zap_nd's 49.08 ns (schematic, tt).
64. **The PG charge balance read 0.11 V high** (1.186 against 1.078 V at 10 ns, tt). In the zap the
    bleeder switch gate stays low from about 2.5 to 6 ns, until the clamp gate has gone through the
    switch-gate logic, and meanwhile the bleeders (tau 37 ns) take about 0.1 V off the PG nets. Fix:
    the PG equation decays with the bleeders' time constant until the clamp gate's rise plus the
    switches' delay, from a block run that steps CG at a held rail: 48.4 against 49.1 ns.
65. **The threshold sweep in the stress-path deck took 244 s**: ngspice stepped gmin at each of 601
    points (floating VSS and PG nets). Fix: the DC sweeps have their own deck, benches/model_dfgp.sp
    (1 s); the transients are in benches/model_nd.sp (51 s).
66. **A 1 MOhm keeper-off tie let a strong MR1 lift NDF.** With MR1 at L = 2 um the row run's
    bleeder time constant read 43.6 ns and the model 45.6 against 87.7 ns. Fix: 1 kOhm (time
    constant 118.0 ns).
67. **The keeper's hold inside the discharge is still coarse** (not mended). With MR1 at L = 2 um
    (schematic, tt) the transistors hold 86.4 ns (on-time 87.7 ns) and the model 113.6 ns (on-time
    110.9 ns, 26.5 % long). Cause: from about 60 ns (NDF 0.5 V) Mdn1 starts to draw the gates
    down, the NMOS fingers hand the current back to the clamp, and the rail rises from 1.58 to
    1.88 V by 90 ns, while the model's rail stays on the fingers-on load line at 1.59 V; the model's
    charge split is right (integrated along the transistors' own rail it reaches the hold at
    93.3 ns). Tried: each MR1 segment's channel charge scaled with the rail's overdrive over MR1's
    threshold (no effect here, kept as physical: the 3 V holds are unchanged); the 1 kOhm tie of
    note 66 (mends the row run, not the hold). A fix needs Mdn1's own conduction in the model and a
    second load line with the gates held low. At the drawn sizes the hold runs past the 1 us
    discharge in model and transistors alike.
68. **The PS model read long at the slow corners** (mended). Cause: in the zap the rail charges the
    rest of the chip through the drain diodes and lags the pad (0.62 against 1.74 V at 2 ns), and
    the unpowered pre-driver's last stages (pull-up channel and drain junction, 2-3 uA each) and
    NFOOT's late tie take charge off the gates; the row run's step powered the pre-driver first.
    Tried first: k_on taken 10 ns after the step (0.636): the on-time rose to 119.5 ns, since the
    time constant over threshold grows as k_on falls; rejected. Fix: C_chip dVrail/dt = i -
    I(Vrail), capped at the load line, with the gate held within v_lim of the rail, v_lim fitted so
    that the chain gives the stress-path run's gate at the current's peak (0.60 V at tt, 0.65 V at
    ss_cold). Without the cap the rail overshot by 0.13 V at 20 ns and the model read 108.9 ns.
    The PS error fell from 6.8 % (tt) and 11.6 % (ss_cold) to 1.85 % and 1.43 %.
69. **The charge balance read after a hold made ff_hot short**: 47.3 against 70.5 ns (32.9 %). The
    open bleeder switches leak (-446 mV over the hold at ff_hot). Fix: it is read on a 20 ns ramp,
    and the leak is a decay after the switch cut-off (3.5 us at ff_hot): 69.7 against 70.5 ns.

| corner | PS model / transistors (ns) | PS error | ND model / transistors (ns) | ND error | clamp time-out (ns) |
|---|---|---|---|---|---|
| tt | 111.3 / 113.4 | 1.85 % | 49.4 / 48.3 | 2.18 % | 37.3 |
| ss_cold | 118.5 / 116.8 | 1.43 % | 40.4 / 40.3 | 0.40 % | 41.2 |
| ss_hot | 115.7 / 116.6 | 0.72 % | 64.7 / 64.0 | 1.05 % | 43.2 |
| ff_cold | 108.3 / 112.6 | 3.87 % | 38.3 / 37.4 | 2.56 % | 31.8 |
| ff_hot | 104.8 / 107.4 | 2.35 % | 69.7 / 70.5 | 1.18 % | 33.9 |

## Brown-out (review R4-1, R4-2)

The ready block gains a supply-level detector, the brownout bench its dips, the level bench a slow
supply triangle. Runs: `signoff sim signoff/laidra.toml BENCH --corner C` on the cell with both
cores extracted, unless a note names a standalone deck (the detector alone in plain ngspice, its
outputs loaded by kit inverters).

70. **Stacks against weak sinks and self-biased loops gave no detector** (first attempt, about 25
    standalone topologies). A stack of devices against a long nfet sink with its gate on VDD draws
    microamperes (a 0.5/20 um nfet carries about 3.4 uA at 1.8 V, tt; 10 nA would need about 340
    segments). Stacks of subthreshold diodes against mirrored bias gave levels of 0.6-0.9 V that
    needed milliseconds to settle. Several candidates read "up" at 0.2-0.4 V of supply, since a
    floating node reads high where |Vtp| > Vtn, and any weakly driven pfet drain was held 0.5 V
    above a dead supply, as NDF and RN are (R4-1). An Oguey-type loop had no non-zero state; a loop
    with a ten-segment pfet resistor did not start on a 1 us ramp.
71. **Five nfet diodes against two pfet diodes, compared through copies** (second attempt, kept in
    part). At the nanoampere level |Vtp| - Vtn is 0.40-0.43 V at every corner (0.5/20 um diodes at
    1 nA: nfet 0.46, 0.52, 0.40 V and pfet 0.89, 0.92, 0.82 V at tt, ss_cold, ff_hot), so a level
    of the difference type, about 3.3 (|Vtp| - Vtn), barely moves across the corners. Found on the
    way: at W 0.5 and L 8-20 um the stacks' nodes needed 0.4 s to settle (80 fF gates on pA), mended
    with W 4/L 0.5 and W 1/L 2; one hysteresis copy gave 51-58 mV at ss_cold, two give 84 mV; the
    comparison node and detok were held at 0.3-0.57 V through a collapse and read "up" at 0.67-0.74
    V on the way back, mended by a collapse memory (dk, held by a 130 fF MOS capacitor through a
    10 us collapse, drives DROP, which clears the detector's nodes); detb was 0.25 V at 0.6 V of
    supply on a 100 ns cold start, mended by a strong pull-up and an accumulation capacitor to VDD;
    trapezoidal integration rang on the outputs with 0.8 ms steps (the level bench uses gear).
72. **The detector with stack B at W/L 0.5 took 65 us to say "up" at ss_cold** after a 1 us cold
    ramp (standalone). At 0 C and 1.62 V the pfet stack's copy charges the comparison node with
    about 0.1 nA. Stack B and its copy doubled (m = 2): 32 us, levels 80 mV lower, 10.3 nA at tt
    (5.7 nA before), 261 nA at ff_hot (standalone). Ready time at ss_cold in the powerup bench:
    35.4 us (the plan's target is 20 us; not a row).
73. **Copies switched in below the level to speed the rise were rejected** (standalone, ss_cold,
    tt, ff_hot): 4 and 8 extra copies of B with three times as many of A gave "up" at 0.61-0.71 V
    on 100 ns and 1 us cold ramps, chattered at the rising level at tt and ff_hot, and took 56 us
    all the same: the stacks' own nodes, not the comparison node, set the time.
74. **The ready came back with VDD - NDF at 0.44-0.59 V after a partial dip** (R4-2): RN stayed
    charged while NDF sagged. Fix: RN is reset to VSS while the supply is under the level (NOK) or
    NDF or PDF is not past its trip (NAND2), so every ready event times the replica from VSS. The
    ready time at tt moves from 4.57 to 5.46 us (powerup).
75. **After a collapse the pad rose by 958 mV at tt with the detector in place** (brownout, first
    whole-cell run, attempt 1 on bo_pad_rise). RDY's own pfet drain held it at 0.33 V through the
    collapse, and it rose with the supply to 0.49 V at 0.72 V. Fix: RDY = NOR(NRDY, NOK), pulled
    low by DROP.
76. **With RDY low the pad still rose by 386-430 mV on the re-ramp** (tt, ss_cold; attempt 2). The
    PG nets, pulled 0.2 V under VSS by the collapse, turned the PMOS fingers on as the supply came
    back; at ss_cold the pre-driver's last stage, left in its driving state, pulled PG down again
    at 0.8 V. Fix: DROP holds every PG net at the supply and every NG net at VSS through the
    collapse (nfets in the pre-driver), and NOK holds the gates of the PG pull-downs low under the
    level. Pad rise: 141.6 mV at tt, 131.1 mV at ss_cold (attempt 3).
77. **bo_pad_rise is not met at ff_hot: 246.7 mV** (attempt 3, not mended). After the 10 us
    collapse with a 100 ns re-ramp, MC2 couples PDF up to 1.6 V, Mdp1 lets go of PHEAD, and PHEAD
    and the PG nets lag the supply by 0.38 V (|Vtp| about 0.6 V at ff_hot), so the twelve PMOS
    fingers lift the pad from 0.06 to 0.30 V while RDY is low. DROP cannot help there: it pulls a
    PG net no higher than DROP less an nfet threshold (about 0.5 V) and clears at 0.4-0.7 V of
    supply. A pull-up of PG or PDF gated by NOK would also act in the ND zap, where the PG nets
    must float. The 1 us collapse with the same edge gives 164 mV. Left for the next round: PDF
    held down through the re-ramp by a node that is low in both zaps.
78. **The bench's bounce read a collapsing supply as bounce** (252 mV at tt): its window ran 300 ns
    past each withdrawal, where PHEAD lags the falling supply with nothing driven. The window is
    now the time the cell may drive (ready event to withdrawal): 100.2 mV at tt.
79. **The brownout bench's 11 us recovery was too short at ss_cold** (ready 24-34 us after a dip or
    the ramp): 40 us windows, 319.6 us in all. With a 5 ns largest step one run took 12 minutes,
    with 20 ns 3.2-3.7 minutes; the brownout and powerup benches use 20 ns (powerup at tt and
    ff_hot: ready time, VDD - NDF, pad before ready, edge current and charge per edge within 0.5 %
    of the 5 ns run; the supply peak before ready, a spike, moved from 0.060 to 0.168 mA at
    ff_hot). The larger step also exposed note 80.
80. **RDY chattered at its ready event at ff_cold** (CI run of 9a74626: pu_pad_early 2004.3 mV,
    the pad driven 10 ns before the ready time the bench reads). RN rises slowly through its trip
    inverter: with 20 ns steps ngspice jumped rnok from 0.09 to 1.74 V in one step, it fell back
    to 0.79 V, NRDY rose and RDY fell for 8 ns; with 2 ns steps the same cell rose once. A slow
    node into logic without hysteresis is weak in silicon too (the 24 mA drive onset moves the
    supply by 10-80 mV). Fix: a feedback pfet lifts RN to VDD once rnb falls, a one-way trip;
    with 20 ns steps RDY then rises once (ff_cold, one cell).
81. **drive and padcap measured before the ready time at ss_cold** (CI run of 9a74626: sink and
    source about 0 mA at ss_cold and ss_cold_rc_low): both benches switched at 12 us, and the
    ready time at ss_cold is now 35.4 us. Both measure at 42 us now.
82. **The model's block runs stopped on the pre-driver's new ports** (CI run of 9a74626:
    "incomplete or empty netlist" in model_row): model_row and model_nd tie DROP and NOK with RDY.
83. **The power-up fault went uncaught on the level bench** (CI run of cf48398: level_pad 0.06 mV
    under the fault at tt). With NOK holding the PG pull-downs off under the detector's level, the
    fault (kp = OE & PDF-ready) can drive the pad only between the level and the ready event, a
    few microseconds that the level bench's millisecond steps do not resolve. Its row is now
    pu_pad_early_tt, the power-up's pad before the ready time at typical alone: 1799.9 mV under
    the fault (one run, outside CI).
84. **Slow supply ramps, run once outside CI** (a scratch configuration under build/ including
    signoff/laidra.toml; one tristate cell and one with OE = A = 1, code 24 mA, each pad 10 pF and
    1 MOhm, the supply through 1 Ohm; cell as at a0b696d). A 100 us ramp to the corner's supply:
    pad glitch (tristate) and pad before the ready event (OE = A = 1) 18.8 / 18.8 mV at tt, 16.1 /
    16.1 mV at ss_cold, 22.4 / 22.4 mV at ss_hot, 18.8 / 18.8 mV at ff_cold, 51.1 / 36.5 mV at
    ff_hot and ff_hot_rc_high, 16.2 / 16.2 mV at ss_cold_rc_low; ready time 95.1, 129.8, 96.8,
    91.6, 79.8, 79.8 and 129.8 us. A 1 ms ramp at tt: 3.0 / 3.0 mV, ready at 809 us (supply about
    1.46 V). Nothing to mend: on a slow ramp the ready event comes once the supply has passed the
    detector's level and the replica has run.

## The specification's commands on a fresh clone (R4-3) and the model's arrangement

Runs: fresh clones of 011d8b5 with an empty HOME, as a new user would, every README command and
every target of the specification; then the same with the mended files copied in.

85. **The model's command on a fresh clone** (R4-3). `python -m laidra.model ontime --corner ff
    --temp 70` ran `signoff sim` before the drawn cores' GDS existed and showed signoff's last line
    ("Not a sign-off. ...") in place of its reason ("layout of laidra_ncore: there is no file
    build/gds/laidra_ncore.gds"). Fix: `ontime` and `sweep` run `make gds` first, and a refused
    run shows signoff's own reason line (`tests/test_model_signoff.py` plants a missing layout in
    a copy of the configuration). On the mended clone the command built the GDS and ran in 80 s:
    PS on-time 104.8 ns, share 0.997, ND on-time 69.7 ns.
86. **A traceback in place of the model's one-line error.** `python3 -m laidra.model` ran
    `model.py` as `__main__` while `model_runs` imported it again as `laidra.model`, so the
    `ModelError` raised in the runs was another class and escaped `except ModelError`. Fix: the
    model is a package (`laidra/model/`: equations, runs, sweep, cli) with one `ModelError`;
    the equations import nothing of the runs. The three netlist readers (post's, sizing's and the
    runs') became one, `laidra/netlist.py`. Every figure of the model bench at tt (48 of them),
    `make sizes` and the zap_ps finger list are the same to the last printed digit before and
    after (clones of 011d8b5 and of the change, `signoff sim signoff/laidra.toml model --corner tt`).
87. **`make sizes` after `make typ`** stopped on a missing ss_hot table: `make typ` writes tt's
    tables only, and `sizes` checked tt's file alone. Fix: each corner's tables are a make target.
88. **`make model` with a bad argument** built the GDS, then stopped with two lines. Fix: the
    Makefile's argument checks cover `model`.
89. **A stale layout picture**: `doc/laidra_ncore.png` still showed the label PDF where the core
    has NRDY (the rename of the departures). Redrawn by `make layout`.

## CI time

90. **CI past its 30 minutes again.** The clean-clone `.ci/run` of b60ab28, a change to documents
    alone, took 31 min 27 s, against 29 min 57 s for a0b696d with the same benches and rows.
    Cause: the cell's configuration runs its rows (1474 s) and then its faults (391 s), one after
    the other, and left no margin for the run-to-run spread. Fix: none made yet; `ci_time` stands
    in `signoff/pending`. The next clean-clone run, of 2460a83 (pending and documents only), took
    33 min 26 s (rows 1607 s, faults 386 s).

## Departures from the plan

- **PMOS coupling capacitor**: an nfet MOS capacitor from PG to VSS (6 x 5 um a finger), not a
  MIM from the pad (notes 14, 20); `laidra_pout` has a VSS port for it.
- **PMOS bleeders switched, not time constants**: 100 um of res_high_po a finger behind a group
  switch, off once ready and in both zaps; the on-time no longer depends on them (note 17).
- **laidra_pcore** holds laidra_pout and laidra_dfgp in one drawn block, as laidra_ncore holds the
  NMOS side; the pad instantiates it in their place.
- **The mismatch run's per-sample rows** are not in CI's configuration (note 55); the locked
  ps_ton_mismatch is.
- **laidra_pout takes NDF, RDY and the clamp gate CG**; laidra_clamp exposes its gate as port CG.
- **NMOS bleeder time constant** about 130 ns (note 7), not 200-300 ns; the on-time keeps a margin
  over the 25 ns row. Its switch was gated by a buffered PDF inside laidra_nout (note 16a), and
  is now gated by a buffered NRDY (note 50).
- **Per-finger bleeders and coupling capacitors** instead of per-group ones scaled with finger
  count (note 4): every gate net is then the same, which equalises the groups without relying on
  the forced-off pull-downs.
- **pfet fingers 86/0.18 um** instead of 55-60/0.15 um (notes 12, 13).
- **The clamp's last pull-down is a switch and a poly resistor**, not a weak transistor (notes 8-10).
- **The decode's SPICE view stays hand-written**: the SystemVerilog decode goes through the stock
  flow, and its gate netlist passes the same self-checking bench (row flow_netlist), but the cell's
  simulations keep the hand-written transistor decode, which the codes bench proves.
- **The model's on-time is set by the bleeder**, not by MR1 and MC1 as the plan's sweep assumed:
  the keepers hold for over the whole discharge (note 39).
- **laidra_ready is its own block** (notes 47-50). It makes one ready signal RDY and its complement
  NRDY for both sides from NDF, PDF and a replica of MR1 and MC1. The plan put the ready logic
  (kn = kp = OE & NDF-ready & PDF-ready) in the pre-driver.
- **RDY in place of NDF and PDF in the pre-driver**: laidra_predrv takes one port RDY, and
  kn = kp = OE & RDY.
- **NRDY in place of PDF in the NMOS core**: the port PDF of laidra_nout and laidra_ncore became
  NRDY, and the drawn core's label was renamed with it.
- **laidra_ready holds the supply-level detector** and has two more ports: NOK (high while the
  supply is under the detector's level) and DROP (high after a supply collapse until the supply is
  back at about 0.5 V); RDY = NOR(NRDY, NOK), pulled low by DROP (notes 70-76).
- **laidra_predrv takes DROP and NOK**: DROP holds the PG nets at the supply and the NG nets at VSS
  through a collapse, NOK holds the gates of the PG pull-downs low under the level (note 76).
- **The ready time at ss_cold is about 35 us**, over the plan's 20 us target: the detector's
  nanoampere stacks take about 30 us to say "up" at 0 C and 1.62 V (note 72). The powerup bench
  runs 41.5 us, with its external edges paused from 10.9 to 39.9 us.
