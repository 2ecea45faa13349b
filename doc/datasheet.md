# Laidra: datasheet

Laidra is a 1.8 V output pad cell on SKY130 (nfet_01v8 and pfet_01v8 only) for the sensor hub of a
battery-powered wearable patch. It drives its pad from twelve nfet and twelve pfet fingers in five
groups (1, 1, 2, 2 and 6 fingers), which static code pins select for 2, 4, 8, 12 or 24 mA; OE = 0
leaves the pad high-impedance. Under an electrostatic discharge the fingers that the code leaves
unused still conduct: the devices that hold their gates off (Mdn1 for the NMOS fingers, Mdp1 for the
PMOS fingers) are themselves held off for tens of nanoseconds by a dynamic-floating-gate RC network
(MR1 and MC1, MR2 and MC2), so every unused gate floats and is coupled on with the used ones. A 2 mA
setting thus turns on its whole output stage in a PS-mode (pad positive, VSS grounded) or ND-mode
(pad negative, VDD grounded) discharge, as a 24 mA setting does. An RC-triggered power clamp between
VDD and VSS completes the cell. The block diagram is in the project's README.

ngspice models no snapback, so this datasheet states gate timing and channel current sharing under
a 500 V human-body-model discharge, never a kV rating (see "Limits of the claim").

## Runs and views

Every figure below names the run that made it and its view.

| run | what it is |
|---|---|
| CI | `signoff run signoff/laidra.toml` in `.ci/run`, clean clone of a0b696d, 2026-12-24, SIGNOFF OPEN: every row met but bo_pad_rise at ff_hot, which stands in `signoff/pending` (five locked corners and the project corners ff_hot_rc_high and ss_cold_rc_low; mismatch at tt; the model bench, the power-up, brown-out and level benches and the pad capacitance included) |
| detector | the supply-level detector of `laidra_ready` alone in plain ngspice decks (the kit's corner models, its outputs loaded by kit inverters; 2026-12-24): static current, and the time its output falls after a supply step to 1.0 V and 0.8 V |
| CI ncore, CI pcore | `signoff run signoff/laidra_ncore.toml` and `signoff/laidra_pcore.toml` in the same CI run: DRC, LVS and C-only extraction of each drawn core, and its on-time row (NMOS: tt, ss_cold, ff_hot; PMOS: tt, ss_cold, ff_cold) |
| plots | `make datasheet-plots J=2` (2026-12-24): `signoff sim signoff/laidra.toml zap_ps --corner tt --samples 0 -j 1 --out build/plots/zap_ps_tt`, the same for zap_nd (`--out build/plots/zap_nd_tt`), and `signoff sim signoff/laidra.toml drive --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=2,4,8,12,24 --samples 0 -j 2 --out build/plots/drive` |
| mc | `make mc J=4` (2026-12-24): 30 fixed-seed samples of zap_ps and zap_nd at tt |
| model corners | `signoff sim signoff/laidra.toml model --corner C --samples 0 -j 1` at each lock corner (2026-12-24) |

Every run above is on the cell as it stands: the ready block `laidra_ready`, both cores drawn.

Views. **Extracted**: both drawn cores as their C-only extractions, `laidra_ncore` (the twelve nfet
fingers with their coupling capacitors and switched bleeders, MR1, MC1, Mdn1) and `laidra_pcore`
(the twelve pfet fingers with their MOS coupling capacitors, switched bleeders and switch-gate
logic, MR2, MC2, Mdp1), with every other block (decode, ready block, pre-driver, clamp) as
schematic kit transistors, kit resistors and capacitors and estimated wire loads. Every run above
uses that netlist (signoff's tables call it "schematic" because the other blocks are).

Corners (process, supply, temperature, passives): tt 1.8 V 27 C; ss_cold 1.62 V 0 C; ss_hot 1.62 V
70 C; ff_cold 1.98 V 0 C; ff_hot 1.98 V 70 C (slow corners with high, fast with low poly resistance
and capacitance). ff_hot_rc_high (ff, 1.98 V, 70 C, high resistance and capacitance) and
ss_cold_rc_low (ss, 1.62 V, 0 C, low resistance and capacitance) are project corners found outside CI
and kept in it.

## Pins

Top cell `laidra_pad PAD A OE DS0 DS1 DS2 VDD VSS` (`ip/laidra_pad.spice`).

| pin | direction | meaning |
|---|---|---|
| PAD | output (high-impedance when OE = 0) | the pad; the fingers' drain junctions are its diodes to VDD and VSS |
| A | input | data from the core: PAD follows A while OE = 1, once the cell is ready |
| OE | input | output enable: 1 drives PAD once the cell is ready, 0 turns every finger off |
| DS0 | input, static | drive code, bit 0 |
| DS1 | input, static | drive code, bit 1 |
| DS2 | input, static | drive code, bit 2 |
| VDD | supply | 1.8 V (1.62 to 1.98 V), shared with the core; floats in a PS-mode discharge |
| VSS | supply | ground; floats in an ND-mode discharge |

Every NMOS body is VSS and every PMOS body VDD. A, OE and DS0..DS2 are CMOS inputs on VDD and VSS;
the benches drive them through 1 kOhm. Drive A and OE from logic with nanosecond edges, as the
benches do through kit inverters. The inputs have no hysteresis: an edge that lasts microseconds
fails at fast corners and high codes, where the pad switches more than once and the supply current
spikes (A falling over 10 us at ff_hot and code 24 mA; the same edge switches the pad once at tt, at
ss_cold and at code 2 mA). Until the internal ready signal RDY rises after power-up (up to 35.4 us
after the supply starts to ramp, at 0 C and 1.62 V; "Power-up and ready time"), or while the supply
is under the ready block's level ("Brown-out"), neither side drives, whatever A and OE are; an edge
forced onto the pad from outside in that window passes a short pulse through the NMOS fingers (same
section).

## Tying the code pins

Tie DS2, DS1 and DS0 to VDD (1) or VSS (0) in the chip. They are static: no trim and no register;
a code changed while the cell drives is not characterised. Every code is legal; DS2 = 1 selects
24 mA whatever DS1 and DS0 are. Each finger carries 2 mA at its rating; the NMOS and PMOS sides
enable the same groups.

| DS2 DS1 DS0 | drive | groups on | fingers on (each side) | unused fingers (each side) |
|---|---|---|---|---|
| 0 0 0 | 2 mA | G0 | 1 | 11 |
| 0 0 1 | 4 mA | G0, G1 | 2 | 10 |
| 0 1 0 | 8 mA | G0 to G2 | 4 | 8 |
| 0 1 1 | 12 mA | G0 to G3 | 6 | 6 |
| 1 x x | 24 mA | G0 to G4 | 12 | 0 |

The decode is EN1 = DS0 | DS1 | DS2, EN2 = DS1 | DS2, EN3 = DS0 & DS1 | DS2, EN4 = DS2; G0 is
always on.

## Electrical characteristics

Conditions: the five corners above. Supply ramped from 0 in 1 us to the corner's own supply
through 1 Ohm (a much faster ramp fails: "Power-up and ready time"); every figure after the ready
time unless it says otherwise.

### Drive

Sink current with the pad held at 10% of VDD, source current at 90% of VDD, A low then high, OE = 1,
each the mean over 100 ns about 12 us after the supply ramp starts, long after the ready time of
the cell before its supply-level detector (the drive bench now measures at 42 us, after the 35.4 us
ready time at ss_cold, and gives the same code 2 mA figures in CI). Run:
plots (drive bench, `--at code=C`); view: extracted. The figures are the same to the last digit as
those of the cell before the power-up repair and the PMOS core's drawing. The code 2 mA figures are also CI's sink and
source rows (same values).

Sink (mA), pad at 0.1 VDD:

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 mA | 4.16 | 3.31 | 2.77 | 6.13 | 4.37 |
| 4 mA | 8.31 | 6.62 | 5.54 | 12.26 | 8.74 |
| 8 mA | 16.63 | 13.25 | 11.08 | 24.52 | 17.49 |
| 12 mA | 24.94 | 19.87 | 16.63 | 36.78 | 26.23 |
| 24 mA | 49.88 | 39.74 | 33.25 | 73.55 | 52.46 |

Source (mA), pad at 0.9 VDD:

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 mA | 3.54 | 2.46 | 2.51 | 4.77 | 4.59 |
| 4 mA | 6.94 | 4.85 | 4.93 | 9.31 | 8.97 |
| 8 mA | 13.34 | 9.40 | 9.56 | 17.78 | 17.16 |
| 12 mA | 19.28 | 13.67 | 13.91 | 25.51 | 24.67 |
| 24 mA | 34.74 | 25.10 | 25.52 | 45.15 | 43.83 |

Every code meets its rating at every corner. The least margin is the source at 24 mA at ss_cold
(25.10 mA, 1.046 times the rating). The source current grows less than the finger count because the
bench feeds VDD through 1 Ohm and holds the pad at 0.9 of the nominal supply: at 24 mA the supply
drops about 35 mV of the fingers' 180 mV (tt), and the figure includes that drop. VSS has no such
resistor, so the sink grows in step with the fingers. With 0.01 Ohm in place of the 1 Ohm the
source at 24 mA is 43.2 mA at tt instead of 34.7 mA (a copy of the drive bench run once through
`signoff sim` at tt, code 24 mA; not kept): the chip's own supply resistance sets what the pad
sources at high codes. The specification's rows ask at least 2.2 mA at code 2 mA at every corner
(least 2.77 mA sink at ss_hot, 2.46 mA source at ss_cold) and at least 1.1 times every rating at
tt (CI's codes_typ: 1.447, the source at 24 mA).

### Delays

From the func bench (run: CI; view: extracted). A and OE reach the cell through two kit-size
inverters; the pad drives 10 pF and 10 kOhm to a VDD/2 source. A to PAD: A at VDD/2 to the pad at
VDD/2. OE to PAD, enable: OE at VDD/2 to the pad halfway from VDD/2 to its rail. OE to finger row
off: OE at VDD/2 to the driving gate net at VDD/2. OE to PAD, disable: OE at VDD/2 to the pad 10%
off its rail (set by the 10 kOhm and 10 pF load, not by the cell). All in ns.

| delay | code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| A to PAD, rising | 2 mA | 3.63 | 5.52 | 5.47 | 2.57 | 2.65 |
| A to PAD, falling | 2 mA | 3.61 | 5.31 | 5.16 | 2.55 | 2.78 |
| A to PAD, rising | 24 mA | 3.05 | 4.59 | 4.60 | 2.13 | 2.25 |
| A to PAD, falling | 24 mA | 2.77 | 4.34 | 4.05 | 1.93 | 2.01 |
| OE to PAD enable, to high | 2 mA | 1.54 | 2.15 | 2.13 | 1.16 | 1.21 |
| OE to PAD enable, to low | 2 mA | 1.88 | 2.86 | 2.74 | 1.29 | 1.42 |
| OE to PAD enable, to high | 24 mA | 1.05 | 1.45 | 1.48 | 0.78 | 0.82 |
| OE to PAD enable, to low | 24 mA | 1.23 | 2.02 | 1.85 | 0.82 | 0.85 |
| OE to PMOS row off | 2 mA | 0.83 | 1.20 | 1.13 | 0.62 | 0.63 |
| OE to NMOS row off | 2 mA | 1.30 | 2.00 | 2.04 | 0.89 | 0.93 |
| OE to PMOS row off | 24 mA | 1.19 | 1.75 | 1.62 | 0.88 | 0.89 |
| OE to NMOS row off | 24 mA | 1.59 | 2.42 | 2.34 | 1.09 | 1.18 |
| OE to PAD disable, from high | 2 mA | 28.4 | 28.8 | 29.1 | 27.9 | 28.1 |
| OE to PAD disable, from low | 2 mA | 29.7 | 31.0 | 31.0 | 28.6 | 28.7 |

The same run: 0 bit errors at every corner, the project corners too (16 bits of PRBS-7 at 20 Mb/s
with OE low for some bits, codes 2 and 24 mA); NFOOT and PHEAD bounce on a 24 mA edge 97 and 96 mV
at tt, at most 122 and 125 mV (ff_hot); the largest kick on an unused gate at code 2 mA 93 mV
(NMOS) and 7.3 mV (PMOS) at tt, at most 125 mV and 8.8 mV (ff_hot), against thresholds of 0.58 V
and more.

### Static current

Supply current from a settled transient, never an operating point; the worse of codes 2 and 24 mA.
Idle: OE = 0, pad held at VSS (the specification's row) or at VDD. Held: OE = 1, pad unloaded and
driven, codes 2 and 24 mA, A at both levels, the worst of the four. View: extracted. In nA. The
benches average over 29-30 us, after the ready time at tt and ff_hot; the ready replica no longer
leaves a slow tail (it trips one way and is lifted to the supply). The supply-level detector of
`laidra_ready` draws most of it: 10.3 nA at tt, 261 nA at ff_hot, 0.49 nA at ss_cold, 9.5 nA at
ss_hot and 22.6 nA at ff_cold (run: detector). The static run at ss_cold, ss_hot and ff_cold was
made on the cell before the detector and is not repeated here; at ss_cold the 29-30 us window now
comes before the ready time.

| figure | tt | ff_hot | run |
|---|---|---|---|
| idle, pad at VSS | 11.2 | 321.7 | CI |
| idle, pad at VDD | 10.9 | 265.8 | CI |
| held | 11.3 | 323.0 | CI |

Limits: idle at most 150 nA at tt (row), at most 1 uA at ff_hot (stretch); held, the same as the
project's rows.

### Power-up and ready time

After the supply ramps from 0, the keepers' nodes settle slowly: NDF charges through the
long-channel MR1 and PDF discharges through MR2. One ready signal, RDY (block `laidra_ready`),
enables both sides. RDY rises only when four things are true: NDF is past its trip-high inverter,
PDF past its trip-low inverter, the supply is above the level of the supply-level detector
("Brown-out"), and a replica of MR1 and MC1 is past the same trip-high inverter. The replica is
held at VSS until the first three are true, so it is timed from VSS, and once it trips a feedback
pfet lifts it to the supply (a one-way trip: no chatter at the ready event). The
replica has six 0.5/20 um pfet segments where MR1 has two, into a twin of MC1, so it lags NDF
about three times. It makes RDY wait until Mdn1 has its full overdrive. The trip-high inverter
alone fires near VDD - |Vtp|, where Mdn1 sinks about 70 uA against the 1.8 mA that the twelve
coupling capacitors push through NFOOT on a 24 mA edge. Until RDY rises, the pre-driver's enables
kn = kp = OE & RDY are 0. Every last stage then rests in its off state (NG at NFOOT, PG at PHEAD),
whatever A and OE are, and every bleeder stays on: the NMOS switches are gated by NRDY, the
complement of RDY, and the PMOS switches by nx = NOT((NDF & RDY) | CG) through an inverter, with
the clamp gate CG low in a supply ramp. Once RDY is high, both sides are enabled together and every
bleeder is off.

Ready time: from the start of the ramp until RDY settles above half the supply (`ready_us`). The
chip must not expect the pad to drive before it. The ready time is longest at 0 C and the lowest
supply on every process, because the detector's currents are smallest there: allow 35.4 us (ss_cold,
where the detector takes about 30 us to say that the supply is up). 7.15 us (ss_hot) is the longest
at the table's other corners; at 0 C and 1.62 V, typical and fast transistors also take over 20 us.
NMOS keeper on: the time NDF passes the corner's finger threshold (`keeper_on_us`). Bench `powerup`:
four cells, each on its own 1 us ramp to the corner's supply through 1 Ohm, at codes 2 and 24 mA.
Two have OE = A = 1 from the start, their pads on 10 pF and 1 MOhm to VSS. Two are tristate (OE = A
= 0), and another chip drives their pads through 1 kOhm with 1 ns edges, 0 to VDD and back, every
250 ns from the ramp's end to 10.9 us and from 39.9 us to the end, 41.5 us. Each figure is the worst
over the cells that show it. Run: CI (bench `powerup`, largest step 20 ns); view: extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_rc_high | ss_cold_rc_low | limit (row) |
|---|---|---|---|---|---|---|---|---|
| ready time, RDY (us) | 5.45 | 35.43 | 7.15 | 3.81 | 4.20 | 4.20 | 35.43 | |
| NMOS keeper on, NDF past the finger threshold (us) | 1.54 | 2.15 | 2.06 | 1.27 | 1.26 | 1.26 | 2.15 | |
| VDD - NDF at the ready event (mV) | 19.8 | -0.16 | 27.4 | 35.7 | 34.5 | 34.5 | -0.14 | at most 300 (pu_ndf_gap) |
| PDF at the ready event (mV) | -0.10 | -0.04 | 0.06 | -0.16 | 0.05 | 0.05 | -0.04 | at most 300 (pu_pdf_ready) |
| OE = A = 1: highest pad voltage before the ready time (mV) | 132.5 | 119.2 | 130.6 | 136.2 | 161.6 | 159.8 | 120.8 | at most 180 (pu_pad_early) |
| OE = A = 1: pad over VDD 200 ns after the ready time | 1.0000 | 0.9999 | 0.9999 | 1.0000 | 1.0000 | 1.0000 | 0.9999 | at least 0.9 (pu_drive) |
| OE = A = 1: supply peak before the ready time (mA, 20 ns steps) | 0.026 | 0.036 | 0.045 | 0.128 | 0.152 | 0.153 | 0.034 | |
| OE = A = 1: supply peak over the run, the code 24 mA drive onset into 10 pF (mA) | 9.6 | 45.8 | 43.9 | 89.3 | 77.0 | 77.5 | 45.5 | |
| tristate, external edges: largest mean pad current 20-200 ns after an edge after the ready time (uA) | 0.0055 | 0.0105 | 0.0135 | 0.0024 | 0.0566 | 0.0591 | 0.0042 | at most 1 (pu_edge) |
| tristate, external edges: largest charge per edge before the ready time (pC) | 45.8 | 28.3 | 40.1 | 49.1 | 61.0 | 101.3 | 11.5 | |

With OE = A = 1 the pad stays within 162 mV of VSS (ff_hot) until RDY rises, and drives to its
supply within 200 ns after it. The supply draws at most 0.153 mA before the ready time; its peak
over the run is the code 24 mA cell charging its 10 pF once enabled. The cell before the power-up
repair (the same bench, run once outside CI on that cell) enabled its PMOS side at PDF-ready (kp = OE & PDF-ready). In the same bench it drove the pad to 1.62
V at ss_hot and 1.98 V at ff_cold, drawing 41.9 mA and 86.6 mA from the supply, before even its
NDF-ready inverter fired (2.51 us at ss_hot, 1.62 us at ff_cold). That inverter in turn fired long
before the ready time the cell printed (NDF within 0.2 V of VDD: 4.83 us at ss_hot). See the review
of the built cell, R3-1, the review of the plan's new parts, P4-2, and the design notes, "Power-up".

Tristate pad driven from outside: before Mdn1 is on, a pad edge is a small stress as far as the cell
can tell. The NG nets have only their bleeders, so each edge before the ready time couples the NG
nets over threshold and passes a short pulse through the NMOS fingers, up to the charge per edge in
the table (at most 101.3 pC, ff_hot_rc_high; 61.0 pC at ff_hot). That charge is the integral of the pad current's magnitude from
20 ns after the edge to the next edge, 250 ns later. No bleeder value cures it. To keep the pulse
under 1 uA, the gates would have to fall under about 0.44 V within 20 ns, a bleeder time constant of
at most 20 ns, while the PS on-time needs at least about 29 ns (the review of the plan's new parts,
P4-1). The bleeders bound each pulse to about one time constant. The NMOS keeper turns on at 1.26 to
2.15 us (table). From the ready time on, the mean current 20-200 ns after an edge is at most 0.059
uA (ff_hot_rc_high), against the 1 uA row. A chip that drives this pad from elsewhere during power-up sees
these pulses until the ready time; it can hold its driver still until then.

The drive bench still prints `ready_n_s` and `ready_p_s` (NDF within 0.2 V of VDD, PDF within
0.2 V of VSS). These are the levels of the two nodes and come before RDY; they are not the ready
time.

Supply ramp from 0 to 1.98 V in 1 us at every corner, OE = 0, pad loaded by 10 pF and 1 MOhm to VSS,
codes 2 and 24 mA, the worse (run: CI, ramp bench; view: extracted):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_rc_high | ss_cold_rc_low | limit |
|---|---|---|---|---|---|---|---|---|
| pad glitch (mV) | 143.3 | 141.7 | 153.8 | 136.1 | 161.5 | 159.8 | 143.6 | 180 |
| clamp peak current (nA) | 8.6 | 1.4 | 57 | 1.9 | 74 | 162 | 0.5 | 1 mA |

The drawn PMOS core adds 14-17 mV to the glitch (its pad wiring to VDD, about 0.15 mV a
femtofarad into the 10 pF load; the design notes, note 59): the least margin is 18.5 mV, at ff_hot.

Ramp the supply from 0 in 1 us or longer. A much faster ramp fails (tristate, 10 pF and 1 MOhm,
any code): the PMOS gate nets, held near VSS by their MOS capacitors, lag the supply, and the
tristate pad is lifted well past 180 mV. For a ramp of tens of nanoseconds the pfet fingers lift it
nearly to VDD and the clamp conducts hundreds of mA; for a ramp of about a tenth of a microsecond
the glitch is still past 180 mV at ff_hot.

### Brown-out and the supply-level detector

The ready block holds a supply-level detector. Two stacks, five nfet diodes (W 4, L 0.5 um) and two
pfet diodes (W 1, L 2 um, two in parallel), carry currents that grow with the supply at a fifth and
a half of the rate (in log terms); their copies meet at a comparison node, so the level is where the
two currents cross, about 3.3 (|Vtp| - Vtn). At the nanoampere level |Vtp| - Vtn is 0.40-0.43 V at
every corner, so the level hardly moves with process and temperature; it is set by the devices'
thresholds, not by an RC. While the supply is under the level, two more copies of the nfet stack
hold the comparison node down: that is the hysteresis. The detector's output detok is a fourth
input of the ready NAND, and its complement NOK:
- holds RDY low (RDY = NOR(NRDY, NOK)), so the pad is released to high impedance and every bleeder
  conducts;
- resets the ready replica RN to VSS, as does NDF or PDF short of its trip, so every ready event
  times the replica from VSS and comes with NDF within 300 mV of the supply;
- holds the gates of the pre-driver's PG pull-downs low.
After a collapse of the supply a collapse memory (a 130 fF MOS capacitor charged to about VDD - Vtn,
holding through a 10 us collapse) raises DROP until the supply is back at about 0.5 V: DROP clears
the detector's own nodes (whose pfet drains the junctions hold 0.5 V above a dead supply), pulls RDY
low, holds every PG net at the supply and every NG net at VSS.

Levels (run: CI, bench `level`: one cell at code 24 mA with OE = A = 1, its supply through 1 Ohm
on a triangle at 1 V/s up to the corner's supply and down to 0.6 V; the level is the supply at
which detok crosses half of it; view: extracted):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_rc_high | ss_cold_rc_low | limit (row) |
|---|---|---|---|---|---|---|---|---|
| rising level (V) | 1.293 | 1.295 | 1.241 | 1.335 | 1.303 | 1.303 | 1.295 | at most 1.52 (det_rise) |
| falling level (V) | 1.179 | 1.210 | 1.105 | 1.239 | 1.157 | 1.157 | 1.210 | at least 1.0 (det_fall) |
| hysteresis (mV) | 113.8 | 84.9 | 136.3 | 96.1 | 146.3 | 146.2 | 84.9 | at least 50 (det_hyst) |
| pad before the ready event on the slow rise (mV) | 0.06 | 0.02 | 0.34 | 0.06 | 16.8 | 16.8 | 0.02 | at most 180 (level_pad) |

Under the falling level the cell is released: the pad is high-impedance and every bleeder
conducts. The falling level lies above the supply at which the cell stops following A (about 0.9 V
at ss_cold, 0.8 V at tt, 0.7 V at ff_hot), and down to 1.0 V the keepers held NFOOT and PHEAD under
25 mV on a 24 mA edge (a code 24 mA cell held ready while its supply was stepped down: scratch runs
outside CI at tt, ss_cold and ff_hot, on the cell before its detector, not repeated since). At the
corners in the table, the rising level lies at least 285 mV under the lowest supply, 1.62 V; with
slow pfets and fast nfets it comes much closer to it, and the ready time grows. The detector's
static current (run: detector) is 10.3 nA at tt, 0.49 nA at ss_cold, 9.5 nA at ss_hot, 22.6 nA at
ff_cold and 261 nA at ff_hot; the cell's idle current is 11.2 nA at tt and 321.7 nA at ff_hot (CI).

Supply dips (run: CI, bench `brownout`: two cells at code 24 mA, one with OE = A = 1 and its pad on
10 pF and 1 MOhm to VSS, one with OE = 1, A = 0 and 1 MOhm to the supply, one supply through 1 Ohm
each; a 1 us ramp, then dips to 0 V for 1 us and for 10 us and to 1.0 V for 3 us, each with 1 us
and with 100 ns edges, 40 us apart; view: extracted):

| figure | tt | ss_cold | ff_hot | limit (row) |
|---|---|---|---|---|
| OE = A = 1: pad rise between a withdrawal of RDY (or the ramp's start) and the next ready event (mV) | 141.6 | 131.1 | **246.7, not met** | at most 180 (bo_pad_rise) |
| OE = 1, A = 0: pad fall in the same windows (mV) | 86.5 | 77.3 | 83.0 | at most 180 (bo_pad_fall) |
| VDD - NDF at every ready event (mV) | 18.9 | 0.02 | 34.4 | at most 300 (bo_ndf_gap) |
| PDF at every ready event (mV) | 15.3 | 0.17 | 30.5 | at most 300 (bo_pdf) |
| NFOOT and PHEAD while the cells may drive (mV) | 103.7 | 89.3 | 120.7 | at most 150 (bo_bounce) |
| ready again after the supply is back, 0 V dips (us) | 4.5-5.0 | 24.3-27.7 | 3.1-3.3 | |

The miss: after the 10 us collapse with a 100 ns re-ramp at ff_hot, MC2 couples PDF up to 1.6 V
with the supply, Mdp1 lets go of PHEAD, and PHEAD and the PG nets lag the supply by 0.38 V, so the
PMOS fingers lift the pad from 0.06 to 0.30 V while RDY is low (the design notes, note 77). The same
collapse with 1 us edges, and every 1 us collapse, stays under the row.

Response. The detector answers a slow supply within a few millivolts of its levels, but its
nanoampere currents make it slow: after a step of the supply to 1.0 V or 0.8 V it withdraws after
7.6-7.8 us at ff_hot, 46-58 us at ss_hot, 122-160 us at tt, 181-243 us at ff_cold and 2.3-2.7 ms at
ss_cold (run: detector). A fast collapse is seen through the collapse memory (DROP) instead, and a
short dip above about 0.5 V is ridden through: in the 3 us dips to 1.0 V the cell keeps driving at
the lower supply (1 us edges, and 100 ns edges at ss_cold), or RDY is withdrawn late, as the supply
returns, and comes back 2.9-3.4 us later (100 ns edges at tt and ff_hot). Rising, it is slowest at
ss_cold, where it sets the ready time (35.4 us after a 1 us ramp, against 5.45 us at tt). The collapse memory holds through a 10 us collapse; its n-well's leakage to the substrate is
not in the device model, so a longer or hotter hold is not claimed.

### Pad capacitance

Small-signal capacitance of the tristate pad (OE = 0, A = 0, code 2 mA) at VDD/2, after the ready
time: the pad is fed through 1 kOhm from a source that ramps 100 mV up in 200 ns and back down
(0.5 V/us) around VDD/2; the capacitance is the difference of the mean pad currents over the
settled middle of the two slopes divided by the difference of the pad's own slopes, which cancels
the pad's leakage. It includes the twelve pad-to-gate coupling capacitors (their gates are held at
VSS through the off pre-driver and Mdn1), both sides' drain junctions and the wiring of the
extracted cores. Run: CI (bench `padcap`, `benches/padcap.sp`, stretch row cpad; `make padcap` runs the same at the five corners); view: extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pad capacitance at VDD/2 (pF) | 2.21 | 2.43 | 2.46 | 1.97 | 2.00 |

At 1.62 V the pad sits lower (VDD/2 = 0.81 V), where the junctions are less reverse biased, and
the slow corners also take the high-capacitance passives, so they show the most.

## Behaviour under PS-mode and ND-mode discharge

Stress: a 500 V human-body-model network (100 pF, 1.5 kOhm and a 5 uH series loop, which gives the
6.1 ns rise below; ANSI/ESDA/JEDEC JS-001) into the pad,
from rest; the rest of the chip is 200 pF between the rails. PS mode: VSS grounded, VDD floats up
through the PMOS drain diodes. ND mode: VDD grounded, VSS floats down through the NMOS drain diodes.
A = OE = 0 and code 2 mA (the specification's case, with eleven unused fingers a side), over 1 us.
On-time: the least, over the unused groups G1 to G4, of the first interval in which the gate-source
voltage (NMOS: V(NG) - V(VSS); PMOS: V(VDD) - V(PG)) stays above the corner's constant-current
threshold (a finger at 100 nA times W/L, |Vds| = 0.1 V, found by a replica finger in the same deck).
Share: at the peak of the pad current, the least over the most channel current per micron among the
twelve NMOS fingers. Keeper hold: how long NDF (PS) or Mdp1's source-gate voltage (ND) stays under
the threshold; 1000 ns means the whole run. Run: CI (zap_ps and zap_nd). View: extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_rc_high | ss_cold_rc_low | limit |
|---|---|---|---|---|---|---|---|---|
| NMOS threshold vth_n (V) | 0.634 | 0.683 | 0.629 | 0.637 | 0.583 | 0.583 | 0.683 | |
| PS on-time, unused NMOS gates (ns) | 113.3 | 116.8 | 116.5 | 112.5 | 107.3 | 134.9 | 91.0 | at least 25 |
| PS share | 0.939 | 0.931 | 0.958 | 0.930 | 0.946 | 0.962 | 0.904 | at least 0.6 |
| PS rail peak V(VDD) - V(VSS) over 1 us (V) | 1.97 | 2.02 | 2.03 | 1.88 | 1.90 | 1.88 | 2.04 | at most 3 |
| PS pad peak (V) | 2.75 | 2.80 | 2.84 | 2.73 | 2.70 | 2.64 | 2.86 | |
| PS keeper hold, NDF (ns) | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | |
| PMOS threshold vth_p (V) | 0.845 | 0.939 | 0.793 | 0.859 | 0.713 | 0.713 | 0.939 | |
| ND on-time, unused PMOS gates (ns) | 48.6 | 40.5 | 64.2 | 37.6 | 70.6 | 75.5 | 31.9 | at least 25 |
| ND rail peak over 1 us (V) | 2.14 | 2.22 | 2.20 | 2.06 | 2.03 | 2.03 | 2.23 | at most 3 |
| ND pad peak V(VDD) - V(PAD) (V) | 3.51 | 3.61 | 3.60 | 3.39 | 3.37 | 3.36 | 3.62 | |
| ND keeper hold, PDF (ns) | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | |
| HBM peak current (A) | 0.310 | 0.310 | 0.310 | 0.310 | 0.310 | 0.310 | 0.310 | |

The HBM source alone, into a short (plain ngspice, the measurement of `tests/test_hbm.py`, run
2026-12-23): peak 0.312 A, rise 6.1 ns, decay 150 ns, inside JS-001's window at 500 V (0.30-0.37 A,
2-10 ns, 130-170 ns). Every zap figure is for this source. With a slower source near the 10 ns end
of the standard's rise window (the same 100 pF, 1.5 kOhm and 500 V, with a larger loop inductance)
the ND on-time fails at ss_cold_rc_low, code 2 mA: the clamp triggers within the first few
nanoseconds, the floating rail drops, and the unused PMOS gates, which follow the rail, dip just
under threshold for about a nanosecond, which ends the first interval within a few nanoseconds,
far short of 25 ns; the gates then stay on for the rest of the usual on-time. With the 5 uH loop the
same corner gives the table's 31.9 ns.

Mismatch (run: mc, 30 fixed-seed samples at tt; view: extracted): PS on-time 110.7 to 114.8 ns,
mean 113.19 ns, sigma 1.05 ns, mean minus three sigma 110.04 ns (CI's stretch row ps_ton_mismatch
gives the same 110.04 ns: at least 20 ns); share 0.851 to 0.969, mean minus three sigma 0.836; ND
on-time 47.3 to 49.5 ns, mean minus three sigma 46.65 ns.

The shortest ND on-time at a lock corner (37.6 ns at ff_cold) ends as the rail falls: when the power clamp's trigger
times out the clamp conducts harder, the rail falls (at ff_cold from 1.78 V at 30 ns to 1.63 V at 40
ns), and the PMOS fingers' source-gate voltage, which follows the rail less 0.8 to 1 V, falls under
the threshold (the design notes, note 22). At ss, 0 C with low poly resistance and capacitance (the
project corner ss_cold_rc_low, CI) the same mechanism gives 31.9 ns, the least ND margin found. The ND margin
therefore follows the clamp; see item 5 of "What changed".

### Model

`laidra/model/equations.py` gives both on-times from equations; their parameters come from block
runs on the same netlist at the same corner (both cores extracted, the rest schematic), made by
`laidra/model/runs.py`.

PS side: the NMOS gate follows dVg = k dVpad - Vg dt / tau, the coupling ratios and the bleeder
time constant from the finger row loaded by the pre-driver under a pad step (`benches/model_row.sp`).
While the rail, which charges the rest of the chip through the drain diodes, lags the pad, the gate
stays within v_lim of it (0.60 V at tt, from the stress path's block run). The keeper's hold comes
from MR1's current against the rail and the charge that lifts NDF to Mdn1's threshold, split into
MC1's share, each MR1 segment's share and the rest (`benches/model_dfg.sp`), less the charge the
segments' own channels hold at the present rail.

ND side: MR2's current against the rail and the charge that takes PDF to Mdp1's threshold come from
`benches/model_dfgp.sp`; `benches/model_nd.sp` gives the PG nets' charge balance F against the rail,
the bleeders' time constant and the switches' delay after the clamp gate, the open switches'
leakage, and the ND stress path from rest (both rows, the pre-driver, the clamp, the rest of the
chip), whose rail carries the clamp's time-out. The PG net follows dVsg = F'(Vrail) dVrail - Vsg
dt / tau, with tau the bleeders' time constant until the clamp gate opens their switches and their
leakage after it. Each on-time is the first interval above threshold, cut short where the keeper's
hold ends. At this cell's sizes the rail's fall after the clamp's trigger times out ends the ND
on-time, not MR2 and MC2, whose hold runs past the 1 us discharge.

Run: `signoff sim signoff/laidra.toml model --corner C --samples 0 -j 1` at each lock corner (a run
outside CI, both cores extracted, on the cell before its supply-level detector; CI runs the same
bench at tt on the cell as it stands: PS 111.3 against 113.3 ns, 1.83 %; ND 49.1 against 48.6 ns,
1.04 %):

| corner | PS model / transistors (ns) | PS error | ND model / transistors (ns) | ND error | clamp time-out (ns) |
|---|---|---|---|---|---|
| tt | 111.3 / 113.4 | 1.85 % | 49.4 / 48.3 | 2.18 % | 37.3 |
| ss_cold | 118.5 / 116.8 | 1.43 % | 40.4 / 40.3 | 0.40 % | 41.2 |
| ss_hot | 115.7 / 116.6 | 0.72 % | 64.7 / 64.0 | 1.05 % | 43.2 |
| ff_cold | 108.3 / 112.6 | 3.87 % | 38.3 / 37.4 | 2.56 % | 31.8 |
| ff_hot | 104.8 / 107.4 | 2.35 % | 69.7 / 70.5 | 1.18 % | 33.9 |

The rows at tt: model_ton (PS error, at most 15 %, locked), model_nd_ton (ND error, at most 15 %),
model_ton_own and model_nd_ton_own (the model's own on-times, at least 25 ns). At tt the model's
share reads 0.997 against the transistors' 0.939: it assumes equal fingers and ignores the layout's
parasitics. Both keepers hold over the 1 us run in model and transistors. `python3 -m laidra.model
ontime --corner ff --temp 70` prints one corner (both on-times, the PMOS keeper's hold and the
clamp's time-out; it maps the process and temperature to the lock's corner and makes the block
runs through `signoff sim`).

## What changed from the 0.35 um dynamic-floating-gate library, and why

**The original.** M.-D. Ker, "ESD protection technique with dynamic floating gate" (title in
translation), section 8.2 of a chapter on ESD protection of cell-library I/O cells, describes
output cells of one fixed layout whose finger count sets the drive (2 mA a finger, 2 to 24 mA), the
unused fingers' gates held off through the pre-driver. With plain gate coupling, a 2 mA cell stood
only 1000 to 1500 V HBM while a 12 mA cell stood above 2500 V, and the damage lay in the small used
finger: in a PS-mode discharge the floating VDD charges through the PMOS drain diodes, the device
that holds the unused gates (Mdn1, its gate on VDD) turns on and drains the voltage that the
drain-gate overlap coupled onto them, while the used finger's gate, behind an off pre-driver, keeps
its coupled voltage. The fix puts Mdn1's gate on VDD through an RC delay, a long-channel MOS
resistor MR1 and a MOS capacitor MC1, so that Mdn1 stays off at the discharge's start and every
finger's gate floats alike; MR2 and MC2 do the same for the PMOS side in ND mode. The on-time grows
with MR1's channel length (and shrinks with its width) and with MC1's gate area; the finger needs
about 20 ns to reach snapback. On a 0.35 um library it gave above 8 kV HBM in both PS and ND mode
at the drives that its table lists.

Laidra keeps that structure (Mdn1; MR1, two series pfet segments of 0.5/20 um; MC1, an 8 x 8 um
nfet capacitor; Mdp1; MR2, four nfet segments of 1/20 um; MC2, 8 x 8 um) and changes the
following.

1. **Coupling capacitors.** In the original the pad rises to the fingers' snapback trigger, several
   volts, and the overlap capacitance couples enough of it. Here the pad is clamped near 2.7 V in
   the PS zap (2.58 to 2.77 V over the corners, CI) by the fingers' own channels, the PMOS drain
   diodes and the rail clamp (rail at most 2.01 V). With the overlap alone (and the bleeders' own
   capacitance) the unused NMOS gates followed about 0.15 of the pad: 0.57 V against a 0.634 V
   threshold at tt, an on-time of 0 ns (the design notes, note 3). Each NMOS finger therefore has a
   6 x 6 um MIM capacitor (about 77 fF) from the pad to its gate; its gates now reach about 1.6 V
   (plot below). The pfet's overlap is about a quarter of the nfet's (the design review of the
   plan, DR-4), so the PMOS side needs coupling too; a capacitor from the pad to the PMOS gates also
   couples the supply ramp onto the pad (up to 338 mV against the 180 mV glitch limit, and still
   204 mV with the smallest capacitor that met the on-time: note 14 and the DR-4 sweep), so each
   PMOS gate instead has a 6 x 5 um nfet MOS capacitor to VSS, which falls with the pad in ND mode
   and is depleted, and small, while its gate is under the nfet threshold early in a supply ramp
   (notes 19 and 20).
2. **Per-finger bleeders.** In a supply ramp MR1 and MR2 barely conduct below about 1.1 V, so the
   keepers stay off for microseconds and every finger gate would float while the pfet fingers leak
   into the pad (design review DR-1). Each finger has a kit poly bleeder from its gate to its off
   rail (NMOS about 1.1 MOhm, PMOS about 110 kOhm). They are one a finger, not one a group scaled
   with finger count: per-group bleeders loaded the one-finger groups more and cut the share to
   0.78; with every gate net alike it is 0.93 to 0.96 (note 4; CI).
3. **Switched bleeders.** A fixed bleeder draws VDD/R from every gate net that the pre-driver drives
   on: held pad 4.0 uA at code 2 mA and 48 uA at code 24 mA at tt, against a 150 nA static budget
   (the review of the first build, B-1). The NMOS bleeders now reach VSS through a 1/0.15 um nfet
   switch gated by NRDY, the complement of the ready signal, through two minimum inverters. They
   conduct until the cell is ready and in both zaps, where RDY stays low and NRDY follows the
   floating supply; in the PS zap their time constant sets the on-time (see "Model"). The PMOS
   bleeders reach VDD through a pfet switch a group, gated by nx = NOT((NDF & RDY) | CG) through an
   inverter. They conduct only while the cell is not ready and the clamp gate is low, as through the
   supply ramp, and are off in both zaps (clamp gate high) and once ready (notes 16a to 21 and
   "Power-up" in the design notes). Held current 0.80 nA at tt and 68 nA at ff_hot (CI, the cell
   before the power-up repair).
4. **Ready gating.** A MOS resistor biased by the stress rail conducts far more in a zap than in a
   supply ramp, and its capacitor is depleted in the hold but inverted in the release, so one RC
   cannot hold for 40 ns and also release within 2 us (DR-2). The keepers are sized for the hold;
   the release becomes the cell's ready time (3.81 to 35.4 us, "Power-up and ready time"). One ready
   signal, RDY, gates both sides of the pre-driver (kn = kp = OE & RDY). RDY needs NDF high, PDF low,
   a three times slower replica of MR1 and MC1 high, and the supply above a level ("Brown-out"). Until it rises every last stage stays in
   its off state (NG at NFOOT, PG at PHEAD), so the fingers never conduct from half-settled logic.
   The same off state is where the logic rests in a zap (RDY stays low), which ties every NG net to
   the floating NFOOT (every PG net to PHEAD) so that the groups float together. The cell before the
   power-up repair enabled each side from its own node (kn = OE & NDF-ready, kp = OE & PDF-ready)
   and switched the NMOS bleeders off when PDF fell, while Mdn1 was still off. With OE = A = 1 its
   PMOS side then drove the pad while the NG nets floated, and the two sides fought (the review of
   the built cell, R3-1, R3-2). Its NDF-ready inverter also fired near VDD - |Vtp|, before Mdn1
   could carry a 24 mA edge (the review of the plan's new parts, P4-2).
5. **A clamp that holds over the whole discharge.** The hold shortens as the stress rail rises
   (MR1's current grows about as the square of the rail less 1 V, DR-3), so the rail is kept at most
   3 V. The RC-triggered clamp at first released after 213 ns; the remaining HBM charge then landed
   on the 200 pF rail, the keepers released and the rail climbed to 7.35 V at tt (the second review
   of the plan, R2-1; notes 8 and 9). Its last pull-down is now a switch in series with a 300 kOhm
   poly resistor, which keeps the clamp on about 1 us whatever the rail does: rail at most 2.01 V
   (PS) and 2.23 V (ND) over the whole 1 us, and both keepers held for the whole run (CI). The ND
   margin depends on that rail (the review of the built cell, R3-4). nd_ton (least 38.3 ns,
   ff_cold) rests on the stress rail staying about 1 V above the PMOS MOS capacitor's hold (note
   22): a finger's source-gate voltage is about the rail less 1 V. A clamp change that lowered the
   rail by 0.2 V would cut nd_ton sharply, so any clamp change reruns zap_nd at every corner.
6. **What is claimed.** The row asks at least 25 ns of gate on-time, above the original's 20 ns to
   snapback; since ngspice models no snapback, Laidra's figures stop at the gate timing and the
   channel current share.

## Limits of the claim

- ngspice models no snapback, second breakdown or heating: the figures are gate timing and channel
  current sharing under a 500 V HBM network at code 2 mA, never a kV rating or an HBM class. The
  original's 8 kV does not carry over.
- Both cores are drawn and extracted for capacitance only (no wire resistance); the pre-driver,
  the ready block, the decode and the clamp are schematic with estimated wire loads.
- Size: the drawn NMOS core alone is 94.05 x 154.91 um (14,569 um2, `python3
  layout/laidra_ncore.py`). That is over a 70 um pad pitch either way, so the cell as drawn does
  not fit a 70 um pitch in either orientation. The PMOS core (`laidra_pcore`) is 49.45 x 120.12 um
  (5,940 um2, `python3 layout/laidra_pcore.py`): it fits a 70 um pitch in width with 20.5 um to
  spare. A pad ring at 70 um pitch needs a narrower NMOS core (its twelve 1000 um poly bleeders
  take most of its area) or a wider pitch.
- Power-up: before the ready time, an edge forced onto the tristate pad passes up to 101.3 pC
  (ff_hot_rc_high); only the window after the ready time is held to the 1 uA row. The power-up
  bench ran at the crossings of "Crossings" once, outside CI, on the schematic PMOS half (the
  design notes, note 54).
- Not run for this datasheet: NS and PD modes (the drain diodes conduct forward there), pin-to-pin
  stress, machine and charged-device models, latch-up; the zaps at codes other than 2 mA
  (`make zap` runs them one at a time); the PMOS fingers' current share; mismatch at corners other
  than tt; the pad capacitance against bias. The crossings of the specification's ranges were run
  once outside CI (the design notes, "Crossings").
- The zaps start from rest (every node at 0 V) and last 1 us; a discharge onto a powered cell is
  not simulated.
- Brown-out: the row bo_pad_rise is not met at ff_hot (246.7 mV against 180 mV after a 10 us
  collapse with a 100 ns re-ramp; "Brown-out"). The detector answers a fall of the supply in
  microseconds to milliseconds, so a short dip is ridden through, and its collapse memory is shown
  for collapses of up to 10 us only. Ramps of 100 us and 1 ms were run once outside CI (the design
  notes, note 84). The brown-out bench runs at tt, ss_cold and ff_hot only.
- The ready time at ss_cold is 35.4 us, over the plan's 20 us target; drive, func, padcap, idle and
  held measure after it (from 40-42 us; idle and held at 29-30 us, which at ss_cold comes before it:
  their rows are at tt and ff_hot).
- The model assumes equal fingers (its share reads 0.997 against the transistors' 0.939 at tt),
  and its NMOS keeper hold is coarse where the hold ends inside the discharge: with MR1 drawn at
  L = 2 um (schematic, tt) the transistors hold 86.4 ns (on-time 87.7 ns) and the model 113.6 ns
  (on-time 110.9 ns, 26.5 % long), because the model's rail does not rise as Mdn1 starts to
  conduct (the design notes, note 67). At the drawn sizes the hold runs past the 1 us discharge
  and the model agrees within 3.9 % (PS) and 2.6 % (ND) at every lock corner.

## Plots

### Unused gates in the discharges

![unused gates in the PS and ND zaps](ps_gates.png)

PS zap at code 2 mA, tt: V(NG1..NG4) - V(VSS) against vth_n, with the pad; below, the ND zap:
V(VDD) - V(PG1..PG4) against vth_p, with V(VDD) - V(PAD) (both cores extracted, the rest
schematic; rerun 2026-12-23 on the cell with `laidra_ready`). Generator: `python3 -m laidra.plots gates --ps build/plots/zap_ps_tt --nd
build/plots/zap_nd_tt --out doc/ps_gates.png`, run by `make datasheet-plots` after `signoff sim
signoff/laidra.toml zap_ps --corner tt --samples 0 -j 1 --out build/plots/zap_ps_tt` and the same
for zap_nd (`--out build/plots/zap_nd_tt`). It prints the least on-time of each: 113.43 ns and
48.35 ns, as the benches print them.

### Drive against code

![sink and source current against code](drive_codes.png)

Sink at 10% and source at 90% of VDD against code at the five corners, with the rating and 2.2 mA
(extracted core, rest schematic). Generator: `python3 -m laidra.plots drive --values
build/plots/drive/spec/values.csv --out doc/drive_codes.png`, run by `make datasheet-plots` after
`signoff sim signoff/laidra.toml drive --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
code=2,4,8,12,24 --samples 0 -j 2 --out build/plots/drive`. It prints the least measured over rated
current: 1.046 (source, ss_cold, 24 mA).

### The drawn NMOS core

![laidra_ncore](laidra_ncore.png)

The twelve nfet fingers (G4 G3 G2 G4 G1 G4 | G4 G0 G4 G2 G3 G4) with their MIM coupling capacitors
in a chevron of equal routes, the switched bleeders, and MR1, MC1, Mdn1. Generator:
`layout/laidra_ncore.py` (`make layout`). Run: CI ncore: no DRC violation, LVS match (56 devices and
11 ports), 379 fF of extracted wiring. Size 94.05 x 154.91 um, over a 70 um pad pitch either way
("Limits of the claim").

### The drawn PMOS core

![laidra_pcore](laidra_pcore.png)

The twelve pfet fingers (the same group order, dummy gates tied to VDD) in one n-well with an n-tap
ring and a VSS p-tap ring around it; beside them Mdp1 as fingers with a short PHEAD bus, MC2, the
twelve switched bleeders with their group switches, and a p-substrate hole holding MR2 in its own
VSS ring and the switch-gate logic's nfets; the twelve MOS coupling capacitors in two rows of six
above. Generator: `layout/laidra_pcore.py` (`make layout`). Run: CI pcore: no DRC violation, LVS
match (55 devices and 13 ports), 812 fF of extracted wiring (128 fF on PAD, 115 fF of it to VDD).
Size 49.45 x 120.12 um, inside a 70 um pitch in width.

### On-time against MR1 length and MC1 area

![on-time and hold against MR1 length](sweep_mr1.png)

![on-time and hold against MC1 area](sweep_mc1.png)

Model (extracted core, block runs at each lock corner) with transistor spot checks at tt
(schematic zap_ps, MR1 and MC1 changed in a copy of the block file), every code; the data with
the command in `doc/sweep_mr1.csv` and `doc/sweep_mc1.csv`. Generators: `make sweep-mr1` (MR1 in 1
to 6 whole 20 um segments) and `make sweep-mc1` (MC1 at 0.25 to 4 times 8 x 8 um). In this cell
neither sets the on-time: in the zap the rail stays at 1.6-2.0 V, so the keeper holds for over the
1 us discharge at every point and corner, and the on-time (104.8-118.5 ns, model; 110.4 ns at
every schematic spot point; sweeps rerun 2026-12-23 on the cell with `laidra_ready` and both cores
extracted) is set by the bleeder, where Ker's section 8.2 gives the on-time against
MR1's length and MC1's area. The right-hand panels
give the keeper's hold under a 3 V rail, the plan's stress-rail budget (40 ns needed): at tt the
model gives 72, 163 and 711 ns for 1, 2 and 6 segments (schematic 69.0, 157.6 and 781.2 ns), and
87 and 466 ns for MC1 at 0.25 and 4 times (schematic 81.6 and 460.1 ns). Code 24 mA leaves no
finger unused, so its rows carry no on-time.
