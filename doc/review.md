# Laidra: review table

Each finding of the plan's design review (DR-1 to DR-9) and each case of its second review, with
the test or run that shows it and its status today. "Run" names a bench of `signoff/laidra.toml`
(`signoff sim signoff/laidra.toml BENCH --corner CORNER`) or a make target; figures are from the
schematic. Status words: **met** (shown by the named run at the corners named), **open** (run, and
not met everywhere: the miss is in `signoff/pending`), **not built** (the part does not exist yet).

| id | finding, in short | test or run | status today |
|---|---|---|---|
| DR-1 | Power-up ramp at ff_hot: keepers off, gates float, the pfet fingers leak into the pad | `ramp` at all five corners, run until both keepers are on; rows ramp_clamp, ramp_glitch; poly bleeders on every gate net | met on the schematic at all five corners (stand-in): glitch 129 mV at tt, 145 mV at ff_hot; clamp peak at most 73 nA; every PG net lags the ramp by at most 0.25 V, at least 0.5 V short of threshold. The rows themselves are refused by `signoff run` (deck without {vdd}; pending, 'tool:') |
| DR-2 | A MOS resistor's hold and release differ by 60-250 times | `ramp` prints ready_n_us and ready_p_us at every corner; drive, codes, idle and func start after the ready time and check the keepers first (func's post refuses a cell not ready at the pattern's start) | met: ready_n_us 3.07 and ready_p_us 1.53 at tt, at most 3.45 and 1.76 (ss_hot); drive, codes, idle and func measure after 11 us or later, and each prints NDF and PDF first |
| DR-3 | The shortest hold is at the highest stress rail; rail <= 3 V | `zap_ps` and `zap_nd` print rail_peak_v, pad_peak_v, ipk_a, hold_n_ns / hold_p_ns over a 1 us run; rows ps_ton, nd_ton at all five corners | met on the schematic at all five corners (stand-in): rail peak at most 2.04 V (PS) and 2.13 V (ND) over the whole microsecond; NDF and PDF stay under threshold for the whole run; a 3 V rail held steady gives holds of 90-135 ns (PDF) and 128-169 ns (NDF) in one-off plain-ngspice keeper decks that are not kept in the repository, against the 40 ns budget |
| DR-4 | ND zap: pfet overlap alone couples PG to 0.18 of the pad; a coupling capacitor lowers PG in the ramp | `zap_nd` and `ramp` at all corners; the sweep of the PMOS coupling capacitor and bleeder is in the design notes | met on the schematic: nd_ton 44.9 ns at tt, least 32.3 ns at ff_cold; the coupling capacitor goes from PG to VSS (design notes, departures) so that the ramp glitch stays at 145 mV or less; the junctions' ramp coupling is about 45 mV (measured by removing them in a copy) |
| DR-5 | Share needs the groups' coupling matched within 3% | `zap_ps` share at every corner (and 30 mismatch samples at tt); `make cases`: both zaps with A = OE = 1 and with A = 0, OE = 1 | met on the schematic: share 0.903 at tt, least 0.885 at ss_cold; least 0.843 over the 30 fixed-seed mismatch samples at tt (CI, not a row); run cases below |
| DR-6 | Finger widths for 2.2 mA at ss_hot | `drive` at every corner, `codes` at tt; `make sizes` prints the least widths from the device tables | met on the schematic at all five corners: sink at least 2.76 mA (ss_hot), source at least 2.46 mA (ss_cold); codes worst_ratio 1.446 at tt; nfet fingers 20/0.15 um, pfet fingers 86/0.18 um (design notes 12) |
| DR-7 | Static current at ff_hot | `idle` at every corner (stretch row idd_ff_hot at ff_hot) | met: idd 0.61 nA at tt, 60.9 nA at ff_hot (stretch 1 uA); the pad-at-VDD current 0.33 nA at tt |
| DR-8 | No bench exercised tristate or OE switching | `func` at every corner: OE low for three bits with A at both levels, pad into 10 pF and 10 kOhm to VDD/2; `idle` also prints the current with the pad at VDD | met on the schematic at all five corners: func errors 0; idle prints idd_pad_vdd_na |
| DR-9 | Devices outside the model bins void a run | `tests/test_sizing.py` plants out-of-bin sizes (and the 0.42/20 um size that aborts at ss) and checks every transistor in ip/; every deck runs at every corner in CI | met: the sizing refuses each planted size; no deck has a device outside the bins |
| R2-1 | Second review, case 1: the power clamp releases mid-discharge | `zap_ps` and `zap_nd` run 1 us and print rail_peak_v over the whole run; the clamp's last pull-down is a switched poly resistor (design notes 8-10) | fixed: the first cut took the rail to 7.35 V at tt within the microsecond; now at most 2.13 V over the whole run at every corner; the project rows ps_rail and nd_rail (at most 3 V, in `signoff/laidra.toml`) keep the case; ramp_clamp still met (73 nA at most) |
| R2-2 | Second review, case 2: func fails a perfect cell unless the pattern never releases a driven pad | the func pattern keeps OE low for an unjudged 400 ns after a driven bit, from both pad levels (`laidra/func_pattern.py`); `tests/test_func_pattern.py` and `tests/test_post.py` check the rule, a perfect pad (0 errors) and a pad that never releases (3 errors a code) | fixed: the pattern was built with the rule; func errors 0 at every corner with OE falling after a driven 1 and after a driven 0, and tristate bits with A at both levels |

The second review's cases were entered here, in the project's review table, in place of a separate
review file.

## Run cases (not rows)

Both zaps at tt with A = OE = 1 and with A = 0, OE = 1 (`make cases`; DR-5): every gate must still
float, since the dynamic nodes force every last stage off until they settle.

Results of `make cases` (tt, schematic; G1..G4 on-times are the least of the unused groups; share
over all 12 NMOS fingers, including the used G0 finger):

| case | zap_ps ton_ns | zap_ps share | zap_nd ton_ns | rail peaks PS / ND |
|---|---|---|---|---|
| A = OE = 0 (the rows' case, for reference) | 110.5 | 0.903 | 44.9 | 1.98 V / 2.07 V |
| A = OE = 1 | 110.9 | 0.911 | 44.9 | 1.98 V / 2.07 V |
| A = 0, OE = 1 | 110.6 | 0.904 | 45.0 | 1.98 V / 2.07 V |

Every gate floats in every case: the on-times and share move by less than 1%.
