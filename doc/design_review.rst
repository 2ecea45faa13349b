Laidra: design review table
===========================

Each finding of the plan's review (DR-1 to DR-9), of its second round (R2-1, R2-2) and of the
review of the first build (B-1 to B-11), with the test or run that shows it and its status.
"Run" names a bench of ``signoff/laidra.toml`` (``signoff sim signoff/laidra.toml BENCH --corner
CORNER``) or a make target. "Schematic" means every block as kit transistors; "extracted" means
the NMOS core (``laidra_ncore``) as its C-only extraction with the rest schematic. Status words:
**met** (shown by the named run at the corners named), **fixed** (a case found and mended, kept as
a row), **open** (run, not met everywhere; in ``signoff/pending``), **not built**.

.. list-table::
   :header-rows: 1
   :widths: 6 28 33 33

   * - id
     - finding, in short
     - test or run
     - status
   * - DR-1
     - Power-up ramp: keepers off, gates float, the pfet fingers leak into the pad
     - ``ramp`` at all five corners and at ff_hot_rc_high, run until both keepers are on; rows
       ramp_clamp, ramp_glitch, ramp_glitch_rc_high
     - met (schematic, extracted core): glitch 133.6 mV at tt, at most 152.1 mV (ff_hot);
       clamp peak at most 7.4e-5 mA
   * - DR-2
     - A MOS resistor's hold and release differ by 60-250 times
     - ``ramp`` prints ready_n_us and ready_p_us; ``drive`` prints ready_n_s and ready_p_s at the
       corner's own supply; drive, codes, idle, held and func measure after the ready time
     - met: ready 3.11 / 1.53 us at tt, at most 3.49 / 1.76 us (ss_hot) in the ramp bench; the
       datasheet states the drive bench's ready times at each corner's own supply
   * - DR-3
     - The shortest hold is at the highest stress rail; rail at most 3 V
     - ``zap_ps`` and ``zap_nd`` print rail_peak_v, pad_peak_v, ipk_a, hold_n_ns, hold_p_ns;
       rows ps_ton, nd_ton, ps_rail, nd_rail; ``make sweep-mr1`` and ``make sweep-mc1`` give
       the NMOS keeper's hold under the 3 V budget rail (model, block runs on the extracted core)
     - met at every corner: rail at most 2.04 V (PS) and 2.23 V (ND); both keepers held for the
       whole 1 us run (hold 1000 ns); NMOS hold under a 3 V rail 139.7 ns (ff_cold) to 198.1 ns
       (ss_hot), model, against the 40 ns budget
   * - DR-4
     - ND zap: the pfet overlap alone couples PG too little; a coupling capacitor lowers PG in
       the ramp
     - ``zap_nd`` and ``ramp`` at every corner; the capacitor sweep in the design notes (notes 14,
       20)
     - met: nd_ton 49.2 ns at tt, least 38.3 ns (ff_cold) and 32.1 ns at the slowest crossing;
       coupling now an nfet MOS capacitor from PG to VSS
   * - DR-5
     - Share needs the groups' coupling matched
     - ``zap_ps`` share at every corner on the extracted core; ``make mc``; ``make cases``
     - met (extracted): share 0.936 at tt, at least 0.927 (ff_cold) over the five corners; least 0.882 over 30
       mismatch samples
   * - DR-6
     - Finger widths for 2.2 mA at ss_hot
     - ``drive`` at every corner, ``codes`` at tt, ``make sizes``
     - met: sink at least 2.77 mA (ss_hot), source at least 2.46 mA (ss_cold); codes 1.447 at tt
   * - DR-7
     - Static current at ff_hot
     - ``idle`` at every corner; stretch row idd_ff_hot
     - met: 0.69 nA at tt, 66.8 nA at ff_hot (stretch 1 uA)
   * - DR-8
     - No bench exercised tristate or OE switching
     - ``func`` at every corner (OE low bits, A at both levels, 10 kOhm to VDD/2)
     - met: 0 errors at every corner and crossing
   * - DR-9
     - Devices outside the model bins void a run
     - ``tests/test_sizing.py`` plants out-of-bin sizes; every deck runs in CI; the model's sweeps
       (``make sweep-mr1``) step MR1 by whole 20 um segments, and their transistor spot checks at
       1, 2 and 6 segments run
     - met
   * - R2-1
     - The power clamp released mid-discharge
     - ``zap_ps`` and ``zap_nd`` over 1 us; project rows ps_rail, nd_rail
     - fixed (design notes 8-10); rail at most 2.23 V over the whole run
   * - R2-2
     - func judged a tristate bit before the pad could settle
     - the func pattern's unjudged 400 ns slot; ``tests/test_func_pattern.py``, ``tests/test_post.py``
     - fixed; func 0 errors at every corner
   * - B-1
     - Held pad: fixed bleeders draw 1.8-48 uA while a finger is on
     - ``held`` bench (codes 2 and 24, A at both levels, OE = 1, unloaded pad, settled transient);
       rows held_idd (tt) and held_idd_ff_hot (stretch)
     - fixed: 0.80 nA at tt, 68 nA at ff_hot (first build 48 uA at tt); NMOS bleeders switched
       from a buffered PDF, PMOS bleeders from a NOR of NDF and the clamp gate (notes 17-21)
   * - B-2
     - Crossing: ramp at ff, 70 C, high res and cap: 239 mV
     - every bench at six crossings (design notes, "Crossings"); project corner ff_hot_rc_high with
       row ramp_glitch_rc_high, where every row without its own corners also runs
     - fixed: 150.3 mV at that crossing; every row met at all six crossings (share at least 0.899)
   * - B-3
     - Five locked rows refused for want of a reason; judged by a stand-in
     - ``signoff run signoff/laidra.toml`` judges every row itself; the stand-in is removed
     - met: the lock gives the reasons; the project's rows have theirs
   * - B-4
     - Gate kick on pad edges
     - ``func`` prints ng_kick_v and pg_kick_v
     - met (printed): 0.094 V and 7.5 mV at tt; 0.25 V at ff_cold with 2 pF pads (scratch run,
       not kept), under the 0.5 V threshold
   * - B-5
     - A figure far under its unit refused as "not measured"
     - the ramp bench declares ``as_printed = ["clamp_peak_ma"]``
     - met
   * - B-6
     - Switch gates on NDF and PDF would couple them across the keepers' thresholds
     - NMOS switches from PDF through two minimum inverters; PMOS switches from a minimum NOR
       input on NDF; ``zap_ps`` and ``zap_nd`` print hold_n_ns and hold_p_ns
     - met: both keepers held for the whole 1 us run at every corner
   * - B-7
     - A long-channel switch passes too little in the ramp
     - ``ramp`` at every corner and at the crossing
     - met: switches at L 0.15 (NMOS) and 0.18 um (PMOS)
   * - B-8
     - The ramp bench's ready time is not the 1.62 V corner's
     - ``drive`` prints ready_n_s and ready_p_s at every corner (it ramps to the corner's supply)
     - met (printed); the datasheet quotes it ("Ready time and power-up")
   * - B-9
     - A switched bleeder needs the other side's node as a port
     - PDF is a port of laidra_nout and laidra_ncore, NDF and CG of laidra_pout; LVS of the
       drawn core (``signoff run signoff/laidra_ncore.toml``)
     - met: LVS match, PDF labelled on metal 1
   * - B-10
     - Twelve MIMs do not fit over the finger row
     - the MIMs in a chevron with equal met2 routes; ``zap_ps`` share on the extracted core
     - met: share 0.927-0.960 at the five corners and the project corner (extracted, CI)
   * - B-11
     - The func inverter's parameter named m
     - ``benches/func.sp``: the parameter is ``size``
     - fixed; func 0 errors

Run cases (not rows)
--------------------

Both zaps with A = OE = 1 and with A = 0, OE = 1 (``make cases``, DR-5) must still float every
gate. On the repaired cell (scratch runs through ``signoff sim ... --at ain=.. --at oein=..``):
zap_nd at ss_cold 40.7 ns in both cases (40.6 ns with A = OE = 0); zap_ps with A = OE = 1 at
ss_cold 118.5 ns, share 0.943; with A = 0, OE = 1 at ff_hot 106.3 ns, share 0.944.
