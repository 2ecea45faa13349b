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
             |          |          |          |                    |   12 nfet fingers, each    |
            NDF        PDF       NFOOT      PHEAD                  |   with a coupling cap to   |
             |          |          |          |                    |   the pad and a bleeder    +-- PAD
    [laidra_dfgn: MR1, MC1, Mdn1]  [laidra_dfgp: MR2, MC2, Mdp1]   +-- PG0..4 --[laidra_pout]--+
                                                                       12 pfet fingers, each
                                                                       with a coupling cap and
                                                                       a bleeder
   VDD ======================[laidra_clamp: poly R, MOS C, 3 inverters, big nfet]============= VSS
```

Top cell `laidra_pad PAD A OE DS0 DS1 DS2 VDD VSS` (`ip/laidra_pad.spice`); `laidra_ncore` is the
NMOS half (fingers and keeper) that is to be drawn.

## Results

All figures are from the schematic (every block as SKY130 transistors, kit resistors and
capacitors, estimated wire loads); nothing is drawn or extracted yet. "CI" is `signoff run
signoff/laidra.toml` (SIGNOFF OPEN: what it refuses or lacks is in `signoff/pending`); "stand-in" is
`make standin`, which runs the unpowered-bench rows through `signoff sim` one corner at a time (the
whole run refuses them, see the pending list). Corners: tt 1.8 V 27 C; ss_cold 1.62 V 0 C; ss_hot
1.62 V 70 C; ff_cold 1.98 V 0 C; ff_hot 1.98 V 70 C. Worst corner in brackets.

| row | limit | tt | worst over the five corners | run | view |
|---|---|---|---|---|---|
| ps_ton (PS zap, code 2 mA, least unused NMOS gate on-time) | >= 25 ns | 110.5 ns | 106.2 ns (ff_hot) | stand-in | schematic |
| ps_share (least/most NMOS finger current per um at the peak) | >= 0.6 | 0.903 | 0.885 (ss_cold) | stand-in | schematic |
| nd_ton (ND zap, code 2 mA, least unused PMOS gate on-time) | >= 25 ns | 44.9 ns | 32.3 ns (ff_cold) | stand-in | schematic |
| sink (code 2 mA, pad at 10% of VDD) | >= 2.2 mA | 4.15 mA | 2.76 mA (ss_hot) | CI | schematic |
| source (code 2 mA, pad at 90% of VDD) | >= 2.2 mA | 3.53 mA | 2.46 mA (ss_cold) | CI | schematic |
| ramp_clamp (clamp peak in the 1 us supply ramp) | <= 1 mA | 8.5 nA | 73 nA (ff_hot) | stand-in | schematic |
| ramp_glitch (pad glitch in the ramp, 10 pF and 1 MOhm) | <= 180 mV | 129 mV | 145 mV (ff_hot) | stand-in | schematic |
| idd (static current, tristate, pad at VSS) | <= 150 nA (tt) | 0.61 nA | - | CI | schematic |
| codes_typ (least measured/rated current over ten cases) | >= 1.1 (tt) | 1.446 (source, 24 mA) | - | CI | schematic |
| func (bit errors, PRBS-7 at 20 Mb/s with OE low bits) | 0 | 0 | 0 (all five) | CI | schematic |
| ps_ton_mismatch (stretch: mean - 3 sigma, 30 samples) | >= 20 ns | 108.8 ns | - | CI | schematic |
| idd_ff_hot (stretch) | <= 1 uA | - | 60.9 nA (ff_hot) | CI | schematic |
| ps_rail, nd_rail (project rows: stress rail over the whole 1 us) | <= 3 V | 1.98 V, 2.07 V | 2.04 V (ss_hot), 2.13 V (ss_cold) | stand-in | schematic |
| model_ton | <= 15% | not built | | | |
| logic and flow rows | | not built | | | |

Printed beside the rows (same runs, tt): HBM peak 0.310 A in the PS zap; pad peak 2.65 V (PS) and
3.40 V (ND); the keepers NDF and PDF stay off for the whole 1 us of each zap; ready times after the
ramp 3.07 us (NMOS side) and 1.53 us (PMOS side), the longest 3.45 us and 1.76 us at ss_hot; A to
pad at code 2 mA into 10 pF and 10 kOhm 3.6 ns (rise and fall); OE to pad enabled 1.5 ns (code 2) and
1.0 ns (code 24); NFOOT bounce 95 mV and PHEAD bounce 97 mV on a 24 mA edge (121 mV and 126 mV at ff_hot). The HBM source into a
short (plain ngspice, `tests/test_hbm.py`): peak 0.312 A, rise 6.1 ns, decay 150 ns, inside
JS-001's window at 500 V (0.30-0.37 A, 2-10 ns, 130-170 ns).

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make typ     # the whole cell at typical: codes, drive, both zaps, ramp, idle, func, one table
    make test    # pytest, then `signoff run` on every configuration in signoff/, then the pending list

Other targets: `make zap MODE=PS|ND CODE=2|4|8|12|24 CORNER=tt|ss|ff TEMP=0|27|70` (one stress case
at one of the five locked corners: tt 27, ss 0, ss 70, ff 0, ff 70), `make drive CODE=n`,
`make tables` (device tables of every corner under build/tables), `make sizes` (first-cut sizes with
their reasons, and the model-bin check of every transistor), `make cases` (both zaps with A = OE = 1
and with A = 0, OE = 1). A bad argument stops with one line naming the allowed values. `.ci/run` is
the CI entry: it installs what the project uses and runs `make test`.

Required tools: **`signoff`**, the project's sign-off command, which is installed and tested on the
machine and is not part of this repository; ngspice (45); Python 3.11 with pytest; the SKY130 kit
under `$PDK_ROOT`. `signoff run`'s last line decides: only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which
`make test` prints.

## Repository

- `ip/` one block a file, hand-written SPICE with the reason for each size beside the device.
- `benches/` plain ngspice decks (`zap_ps`, `zap_nd`, `drive`, `codes`, `ramp`, `idle`, `func`), the
  HBM source `hbm.inc`, and the func stimulus `func_stim.inc` (generated by
  `python3 -m laidra.func_pattern`).
- `laidra/` Python: device tables, sizing, the benches' post scripts and measurements, the func
  pattern.
- `signoff/` the configuration `laidra.toml`, the locked limits `laidra.limits.toml` (a copy of the
  lock, never edited here) and `pending`.
- `tests/` pytest: measurements, posts, pattern, HBM source window, sizing.
- `docs/` `review.md` (the review table), `design-notes.md` (each design failure, cause and fix).
