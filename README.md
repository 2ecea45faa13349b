# Laidra

Laidra is a 1.8 V output pad cell on SKY130 (nfet_01v8 and pfet_01v8 only) for the sensor hub of a
battery-powered wearable patch. Twelve nfet and twelve pfet driver fingers, in groups of 1, 1, 2, 2
and 6, are selected by static code pins for 2, 4, 8, 12 or 24 mA. Under an electrostatic discharge
the fingers that the code leaves unused still conduct: the device that holds their gates off (Mdn1,
Mdp1) is itself held off for tens of nanoseconds by a dynamic-floating-gate RC network (MR1 and MC1,
MR2 and MC2), so every gate floats and is coupled up (down) by the pad, and the whole output stage
shares a PS-mode (ND-mode) discharge at every code. The technique is M.-D. Ker's "ESD protection
technique with dynamic floating gate" (title in translation; a chapter on ESD protection of
cell-library I/O cells, section 8.2), carried from a 0.35 um library to this kit. ngspice models no
snapback, so the cell claims gate timing and channel current sharing, never a kV rating.

```
   DS0..2 --[laidra_decode]-- EN1..4
                                 |
   A, OE --[laidra_predrv: per group, break-before-make, tapered]--+-- NG0..4 --[laidra_nout]--+
             |          |          |                               |   12 nfet fingers, each    |
       RDY, NOK, DROP  NFOOT     PHEAD                             |   with a coupling cap to   |
             |          |          |                               |   the pad and a bleeder    +-- PAD
   [laidra_ready: NDF, PDF, a      |                               |   switched off by NRDY     |
    slower keeper replica and a    |                               +-- PG0..4 --[laidra_pout]--+
    supply-level detector -> RDY]  |                                   12 pfet fingers, each
                                   |                                   with a MOS cap to VSS and
    [laidra_dfgn: MR1, MC1, Mdn1]  [laidra_dfgp: MR2, MC2, Mdp1]       a bleeder switched off by
                                                                       (NDF & RDY) | clamp gate CG
   VDD ======================[laidra_clamp: poly R, MOS C, 3 inverters, big nfet]============= VSS
```

Top cell `laidra_pad PAD A OE DS0 DS1 DS2 VDD VSS` (`ip/laidra_pad.spice`). OE and A act only once
RDY (`ip/laidra_ready.spice`) says that both keepers are on and the supply is above the ready
block's supply-level detector's level (1.24-1.34 V rising, 1.10-1.24 V falling, over the corners);
until then both sides rest off and every bleeder conducts. After a supply collapse the ready block's
DROP holds the gate nets off while the supply comes back, and every ready event times the keeper
replica from VSS. The two halves are drawn: `laidra_ncore` (laidra_nout and laidra_dfgn: the nfet
fingers and the NMOS keeper) by `layout/laidra_ncore.py`, and `laidra_pcore` (laidra_pout and
laidra_dfgp: the pfet fingers, their switch-gate logic and the PMOS keeper) by
`layout/laidra_pcore.py`:

| laidra_ncore (94.05 x 154.91 um) | laidra_pcore (49.45 x 120.12 um) |
|---|---|
| ![laidra_ncore](doc/laidra_ncore.png) | ![laidra_pcore](doc/laidra_pcore.png) |

## Results

"CI" is `signoff run signoff/laidra.toml` in `.ci/run` on a clean clone of a0b696d with an empty
HOME and ../shared beside it (2026-12-24, 29 minutes 57 seconds for the whole of `.ci/run`; the
latest clean-clone run, of 2460a83, after changes to documents and `signoff/pending` alone, took
33 minutes 26 seconds, over the specification's 30-minute aim, which stands in `signoff/pending` as
ci_time, with the same verdicts and the same bo_pad_rise figure; 175
tests: each planted fault reruns the shortest row that catches it, and the drawn cores'
configurations run beside the cell's; kind models; SIGNOFF OPEN: every row but one is met, and
the one failing row, bo_pad_rise at ff_hot, stands in `signoff/pending`; it labels every row "on the schematic" because the decode, the ready
block, the pre-driver and the clamp stay schematic, while its netlists of both cores are Magic's
extractions). "ncore" and "pcore" are `signoff run signoff/laidra_ncore.toml` and
`signoff/laidra_pcore.toml` in the same run, beside it (kind analog: DRC, LVS, extraction and the
core's on-time row; both SIGNOFF PASS). `signoff/pending` holds two project rows for parts of the
specification's later work not built (the input stage and the technique on the power clamp) and the
missed row bo_pad_rise with its best figure (three attempts: design notes 75-77). View:
"extracted" is both drawn cores (`laidra_ncore`: NMOS fingers, coupling capacitors, switched
bleeders, MR1, MC1, Mdn1; `laidra_pcore`: PMOS fingers, MOS coupling capacitors, switched bleeders
and their switch-gate logic, MR2, MC2, Mdp1) as their C-only extractions with the rest of the cell
as schematic kit transistors, resistors and capacitors with estimated wire loads. Corners: tt 1.8 V
27 C; ss_cold 1.62 V 0 C; ss_hot 1.62 V 70 C; ff_cold 1.98 V 0 C; ff_hot 1.98 V 70 C; and the
project corners ff_hot_rc_high (ff, 1.98 V, 70 C, high res and cap) and ss_cold_rc_low (ss, 1.62 V,
0 C, low res and cap), where every row without its own corners runs too. Worst corner in brackets.

| row | limit | tt | worst over the corners | run | view |
|---|---|---|---|---|---|
| ps_ton (PS zap, code 2 mA, least unused NMOS gate on-time) | >= 25 ns | 113.3 ns | 91.0 ns (ss_cold_rc_low) | CI | extracted |
| ps_share (least/most NMOS finger current per um at the peak) | >= 0.6 | 0.939 | 0.904 (ss_cold_rc_low) | CI | extracted |
| core_ton (the PS on-time, ncore configuration: tt, ss_cold, ff_hot) | >= 25 ns | 113.1 ns | 107.0 ns (ff_hot) | ncore | extracted |
| nd_ton (ND zap, code 2 mA, least unused PMOS gate on-time) | >= 25 ns | 48.6 ns | 31.9 ns (ss_cold_rc_low) | CI | extracted |
| nd_ton_rc_low (project row: nd_ton at ss_cold_rc_low, P4-6) | >= 25 ns | - | 31.9 ns | CI | extracted |
| pcore_ton (the ND on-time, pcore configuration: tt, ss_cold, ff_cold) | >= 25 ns | 48.6 ns | 37.6 ns (ff_cold) | pcore | extracted |
| sink (code 2 mA, pad at 10% of VDD) | >= 2.2 mA | 4.16 mA | 2.77 mA (ss_hot) | CI | extracted |
| source (code 2 mA, pad at 90% of VDD) | >= 2.2 mA | 3.54 mA | 2.46 mA (ss_cold) | CI | extracted |
| ramp_clamp (clamp peak in the 1 us supply ramp) | <= 1 mA | 8.6 nA | 0.16 uA (ff_hot_rc_high) | CI | extracted |
| ramp_glitch (pad glitch in the ramp, 10 pF and 1 MOhm) | <= 180 mV | 143.3 mV | 161.5 mV (ff_hot) | CI | extracted |
| ramp_glitch_rc_high (project row, the mended crossing of B-2) | <= 180 mV | - | 159.8 mV (ff_hot_rc_high) | CI | extracted |
| idd (static current, tristate, pad at VSS) | <= 150 nA (tt) | 11.2 nA | - | CI | extracted |
| held_idd (project row: pad driven and held, codes 2 and 24, A at both levels) | <= 150 nA (tt) | 11.3 nA | - | CI | extracted |
| codes_typ (least measured/rated current over ten cases) | >= 1.1 (tt) | 1.447 | - | CI | extracted |
| func (bit errors, PRBS-7 at 20 Mb/s with OE low bits) | 0 | 0 | 0 (all seven) | CI | extracted |
| ps_rail, nd_rail (project rows: stress rail over the whole 1 us) | <= 3 V | 1.97 V, 2.14 V | 2.05 V, 2.23 V (ss_cold_rc_low) | CI | extracted |
| pu_pad_early (project row: OE = A = 1 from power-up, pad before the ready time, R3-1; pu_pad_early_tt is its tt value alone, the power-up fault's row) | <= 180 mV | 132.5 mV | 161.6 mV (ff_hot) | CI | extracted |
| pu_drive (project row: pad over VDD 200 ns after the ready time) | >= 0.9 | 1.000 | 0.99994 (ss_hot) | CI | extracted |
| pu_edge (project row: tristate pad edged from outside, mean current 20-200 ns after an edge after the ready time, R3-2) | <= 1 uA | 0.0055 uA | 0.059 uA (ff_hot_rc_high) | CI | extracted |
| pu_ndf_gap (project row: VDD - NDF at the ready event, P4-2) | <= 300 mV | 19.8 mV | 35.7 mV (ff_cold) | CI | extracted |
| pu_pdf_ready (project row: PDF at the ready event, P4-2) | <= 300 mV | -0.10 mV | 0.06 mV (ss_hot) | CI | extracted |
| bo_pad_rise (project row: OE = A = 1 pad, rise between a withdrawal of RDY and the next ready event, six supply dips, R4-1; tt, ss_cold, ff_hot) | <= 180 mV | 141.6 mV | **246.7 mV (ff_hot), not met**; 131.1 mV at ss_cold | CI | extracted |
| bo_pad_fall (project row: driven-low pad, fall in the same windows) | <= 180 mV | 86.5 mV | 86.5 mV (tt) | CI | extracted |
| bo_ndf_gap, bo_pdf (project rows: VDD - NDF and PDF at every ready event of the dips, R4-1, R4-2) | <= 300 mV | 18.9 mV, 15.3 mV | 34.4 mV, 30.5 mV (ff_hot) | CI | extracted |
| bo_bounce (project row: NFOOT and PHEAD while the cells may drive through the dips) | <= 150 mV | 103.7 mV | 120.7 mV (ff_hot) | CI | extracted |
| det_rise, det_fall (project rows: the supply-level detector's levels on a slow triangle, every corner) | <= 1.52 V, >= 1.0 V | 1.293 V, 1.179 V | 1.335 V (ff_cold), 1.105 V (ss_hot) | CI | extracted |
| det_hyst (project row: the detector's hysteresis) | >= 50 mV | 113.8 mV | 84.9 mV (ss_cold) | CI | extracted |
| level_pad (project row: OE = A = 1 pad before the ready event on the slow rise) | <= 180 mV | 0.06 mV | 16.8 mV (ff_hot) | CI | extracted |
| ps_ton_mismatch (stretch: mean - 3 sigma, 30 samples at tt) | >= 20 ns | 109.3 ns | - | CI | extracted |
| idd_ff_hot, held_idd_ff_hot (stretch) | <= 1 uA | - | 321.7 nA, 323.0 nA (ff_hot) | CI | extracted |
| model_ton (the model's NMOS on-time against the transistors', code 2 mA) | <= 15% (tt) | 1.83% (model 111.3 ns, transistors 113.3 ns) | - | CI | model against extracted |
| model_ton_own (project row: the model's own PS on-time) | >= 25 ns (tt) | 111.3 ns | - | CI | model |
| model_nd_ton (project row: the model's PMOS on-time against the transistors', P4-5) | <= 15% (tt) | 1.04% (model 49.1 ns, transistors 48.6 ns) | - | CI | model against extracted |
| model_nd_ton_own (project row: the model's own ND on-time) | >= 25 ns (tt) | 49.1 ns | - | CI | model |
| logic_bench, logic_reset (decode RTL against its reference model; unknown outputs after power-on) | 0 | 0, 0 | - | CI | RTL in Icarus |
| flow_route (routing and DRC violations of the routed decode) | 0 | 0 | - | CI | OpenROAD flow |
| flow_setup, flow_hold (worst slack, slow and fast corners, 5% derate) | >= 0 ns | 3.79 ns, 0.36 ns | - | CI | OpenROAD flow |
| flow_netlist, flow_netlist_reset (project rows: the flow's gate netlist in the same benches) | 0 | 0, 0 | - | CI | gate netlist in Icarus |
| cpad (stretch: tristate pad capacitance at VDD/2) | <= 3 pF | 2.21 pF | 2.46 pF (ss_hot) | CI | extracted |

Drawn cores (ncore and pcore runs): both DRC clean (KLayout deck and Magic) with an LVS match;
laidra_ncore 94.05 x 154.91 um (14,569 um2, 56 devices and 11 ports, 379 fF of extracted wiring),
laidra_pcore 49.45 x 120.12 um (5,940 um2, 55 devices and 13 ports, 812 fF of extracted wiring).
Seven planted faults are caught: in CI the power-up fault (the PMOS side enabled at PDF-ready
alone) by pu_pad_early_tt, the circuit fault (G1's MOS coupling capacitor strapped to VDD in the
PMOS core's script) by nd_ton_rc_low, the brown-out fault (the detector's hysteresis copies with
their gate on VSS) by det_hyst, the model fault (the NMOS bleeders' segment length typed a tenth as
long in the NMOS core's script) by model_ton_own, and the logic fault (EN3 without its DS2 term) by
logic_bench; in the ncore and pcore runs the layout faults (the finger gates' li-to-met1 contacts
left off; the bleeder switches' gate via left off) by LVS. Each fault's row is the shortest that
catches it: a fault reruns its row's bench at that row's corners only, one after another.

Power-up (CI, powerup bench, seven corners): ready time (RDY) 5.45 us at tt, 3.81-7.15 us over the
corners but ss_cold and ss_cold_rc_low, where the supply-level detector's nanoampere stacks make it
35.4 us (design note 72; at 0 C and 1.62 V every process takes over 20 us, the datasheet's "Power-up
and ready time"); NMOS keeper on at 1.26-2.15 us; charge a tristate pad passes per external
edge before the ready time at most 101.3 pC (ff_hot_rc_high; 45.8 pC at tt); supply peak before the
ready time at most 0.153 mA (20 ns steps).

Brown-out (CI, brownout bench at tt, ss_cold, ff_hot; level bench at every corner): the detector's
rising level 1.24-1.34 V and falling level 1.10-1.24 V, hysteresis 85-146 mV; after a dip the cells
are ready again 2.9-5.0 us (tt, ff_hot) and 24-28 us (ss_cold) after the supply is back; a 3 us dip
to 1.0 V is ridden through or ends in a late withdrawal, since the detector answers a fall in
7.6 us (ff_hot) to 2.7 ms (ss_cold) (standalone runs of the detector). The detector draws about
10 nA at tt (idd 11.2 nA, was 0.73 nA) and about 250 nA at ff_hot (idd_ff_hot 321.7 nA).

Mismatch (`make mc`, 30 fixed-seed samples at tt, 2026-12-24, both cores extracted; its per-sample
rows are in `benches/mc_rows.toml`, out of CI since CI would pass 30 minutes with them): zap_ps
ton_ns mean 113.19 ns, sigma 1.049 ns, least 110.7 ns, mean - 3 sigma 110.04 ns; share mean 0.918,
sigma 0.027, least 0.851, mean - 3 sigma 0.836; zap_nd ton_ns mean 48.34 ns, sigma 0.563 ns, least
47.27 ns, mean - 3 sigma 46.65 ns.

Crossings (run outside CI on the cell before the power-up repair and the PMOS core, every bench at
ss 0 C 1.98 V, ff 70 C 1.62 V, ff 70 C and 0 C with high res and cap, ss 0 C and 70 C with low res
and cap; table and commands in doc/design-notes.md, "Crossings"): every row met. The power-up bench
at the same crossings on the repaired cell (schematic PMOS half; design note 54): every power-up row
met. The ss 0 C low-RC crossing is now the project corner ss_cold_rc_low in CI.

Printed beside the rows (CI, tt): HBM peak 0.310 A; pad peak 2.75 V (PS) and 3.51 V (ND); both
keepers off for the whole 1 us of each zap; A to pad at code 2 mA into 10 pF and 10 kOhm 3.63 ns;
OE to pad enabled 1.54 ns (code 2) and 1.05 ns (code 24); NFOOT and PHEAD bounce on a 24 mA edge
97 and 96 mV (122 and 125 mV at ff_hot); largest unused-gate kick on a pad edge 93 mV (NMOS) and
7.3 mV (PMOS) at code 2; the model's clamp time-out 37.3 ns. The HBM source into a short (plain
ngspice, `tests/test_hbm.py`): peak 0.312 A, rise 6.1 ns, decay 150 ns, inside JS-001's window at
500 V (0.30-0.37 A, 2-10 ns, 130-170 ns) (the zap figures are for this source).

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make typ     # the whole cell at typical: codes, drive, both zaps, ramp, power-up, idle, held, func
    make test    # pytest, then `signoff run` on every configuration in signoff/, then the pending list

The datasheet for the chip team is `doc/datasheet.md`: pins, code ties, characteristics over the
five corners, the PS and ND behaviour, the model, what changed from the 0.35 um technique and why,
and the limits of the claim.

Other targets: `make zap MODE=PS|ND CODE=2|4|8|12|24 CORNER=tt|ss|ff TEMP=0|27|70` (one stress case
at one of the five locked corners: tt 27, ss 0, ss 70, ff 0, ff 70), `make drive CODE=n`,
`make layout extract` (both drawn cores by `layout/laidra_ncore.py` and `layout/laidra_pcore.py`,
then DRC, LVS and C-only extraction through signoff), `make mc` (the fixed-seed mismatch run: the
per-sample rows of `benches/mc_rows.toml` added to signoff/laidra.toml in build/mc.toml), `make tables` (device tables
of every corner under build/tables), `make sizes` (first-cut sizes with their reasons, and the
model-bin check of every transistor), `make cases` (both zaps with A = OE = 1 and with A = 0,
OE = 1), `make model CORNER=ff TEMP=70 CODE=2` (the same as `python3 -m laidra.model ontime
--corner ff --temp 70`: the model's PS and ND on-times and share at one lock corner, its block runs
made through `signoff sim`), `make sweep-mr1` and `make sweep-mc1` (the model's on-time and keeper hold
against MR1 length and MC1 area over every code and corner, with transistor spot checks at tt;
results in doc/), `make logic` (the decode's SystemVerilog in its Icarus bench and reset test),
`make flow` (the decode through the kit's stock OpenROAD flow), `make datasheet-plots` and
`make padcap` (the datasheet's curves and pad capacitance). A bad argument stops with one line naming the allowed values. Every target that simulates
makes both cores' GDS first (`make gds`), and so do `python3 -m laidra.model ontime` and `sweep`; a
run that signoff refuses stops with signoff's own reason. `.ci/run` is the CI entry: it installs what the project uses and runs
`make test`.

Required tools: **`signoff`**, the project's sign-off command, which is installed and tested on the
machine and is not part of this repository; ngspice (45); Python 3.11 with pytest, gdstk,
matplotlib and numpy (from PyPI, `.ci/requirements.txt`); Icarus Verilog; OpenROAD, Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) for the decode's flow; the klayout module in `$PYTHON_EXE` for the layout's PNG; Magic and
netgen (used by signoff); the SKY130 kit under `$PDK_ROOT`. `signoff run`'s last line decides: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which `make test` prints.

## Repository

- `ip/` one block a file, hand-written SPICE with the reason for each size beside the device;
  `laidra_ncore` (laidra_nout and laidra_dfgn) and `laidra_pcore` (laidra_pout and laidra_dfgp) are
  the drawn cores' LVS references; `laidra_ready` is the one ready signal for both sides, with
  the supply-level detector.
- `layout/laidra_ncore.py`, `layout/laidra_pcore.py` the gdstk scripts of the drawn cores (GDS under
  build/, never committed; they also write `doc/laidra_ncore.png` and `doc/laidra_pcore.png`), and
  `layout/sky130_draw.py`, the kit's layers and the drawing primitives they share.
- `benches/` plain ngspice decks (`zap_ps`, `zap_nd`, `drive`, `codes`, `ramp`, `powerup`, `brownout`,
  `level`, `idle`, `held`, `func`, `padcap`, and the model's block runs `model_dfg`, `model_row`, `model_dfgp` and
  `model_nd`), the HBM source `hbm.inc`, the code ties `code_pins.inc`, the func stimulus
  `func_stim.inc` (generated by `python3 -m laidra.func_pattern`) and the mismatch run's rows
  `mc_rows.toml`.
- `laidra/` Python: device tables, sizing, the benches' post scripts and measurements, the func
  pattern, the mismatch summary, the netlist reader (`netlist.py`), the on-time model (`model/`:
  the equations in `equations.py`, its block runs in `runs.py`, the sweeps in `sweep.py`, the
  command line in `cli.py`), the flow's figures (`flowfig.py`) and the datasheet's plots
  (`plots.py`).
- `rtl/` the decode in SystemVerilog; `tb/` its self-checking bench, reference model and reset
  test; `flow/` the stock-flow script, its settings and constraints, and the slack report.
- `signoff/` the configurations `laidra.toml`, `laidra_ncore.toml` and `laidra_pcore.toml`, the
  locked limits (copies of the lock, never edited here) and `pending`.
- `tests/` pytest: measurements, posts, netlist reader, pattern, HBM source window, sizing,
  mismatch summary, the model and its runs through signoff;
  `tests/faults/` the planted faults (patches applied by signoff to a copy).
- `doc/` `datasheet.md`, `design_review.rst` (the review table), `design-notes.md` (each design
  failure, cause and fix), the plots `laidra_ncore.png`, `laidra_pcore.png`, `ps_gates.png`, `drive_codes.png`,
  `sweep_mr1.png`, `sweep_mc1.png`, and the sweeps' data `sweep_mr1.csv`, `sweep_mc1.csv`
  (generated by `make sweep-mr1` and `make sweep-mc1`).
