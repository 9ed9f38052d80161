Design review
=============

The plan of the stage was reviewed before design work by readers who had no
part in it, working concrete cases by hand from the kit's process
specification and the PSP parameters. A second set of cases came later from
another reading of the plan and the specification. Nothing was simulated in
either review. The table keeps each finding, the fix taken, the test or run
that covers it, and that test's state at this landing. The states come from
the whole ``signoff run signoff/tusvin.toml`` on commit 118ec22 on
2026-12-25 (called the run of 118ec22 below), with the OTA and CMFB extracted
from their drawn layouts and the other blocks from their schematics.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R1
     - Plain cascodes give 43 to 49 dB with the sources at 70 mV at ss_cold.
     - high
     - Regulated cascodes: four single-transistor regulating amplifiers with
       shared source references vrp and vrn, each load copying a replica's
       current. Cascodes lengthened (PMOS 0.5 um, NMOS 0.8 um).
     - dc_gain row at every corner (ota bench); ota.gain_hi_db at +/-0.4 V a
       side; gds/ID and VDS of every source and sink printed by the ota bench;
       sizing/tables/gds_vds_*.txt.
     - Met at every corner, worst 61.2 dB at ss_hot (run of 118ec22).
   * - R2
     - At ss_hot the squeezed stacks fall short at the step's end and
       settle.gain nears 0.95.
     - medium
     - Headroom analysed at ss_hot: drain levels of sources and sinks come
       from PTAT references (VGS differences of dense and sparse devices), so
       they grow with temperature as weak inversion needs.
     - integration row at ss_hot (settle bench); ota.gain_hi_db at ss_hot;
       ``make crossings``.
     - integration met at every corner, worst 0.976 at ss_hot (run of
       118ec22). The crossings are in the design document Mismatch and
       crossings. The model's gain curve comes from a DC sweep with the CMFB
       active (model bench): 0.8 V needs 7.6 mV at the OTA input at ss_hot
       against 0.96 mV at tt (5041bd7, extracted).
   * - R3
     - CMFB start-up ignores the gate capacitance on vcmfb.
     - high
     - vcmfb drives a short device with 31 to 40% of the top current
       (100/0.2 um); C1 = C2 = 75 fF with switches wide enough for C2 to
       settle within a phase at ss_cold; the settle deck starts the CMFB at
       its steady state; the startup deck also starts from vcmfb at VDD.
     - cm_startup row at every corner (startup bench, prints vcmfb at each
       phase end and startup.cycles_vcmfb_high).
     - Met at every corner, worst 16.0 cycles at ss_cold (17.5 from vcmfb
       at VDD) (run of 118ec22).
   * - R4
     - Output common mode is only as good as the replica behind vbc.
     - medium
     - vbc comes from a 1/14 replica of one OTA side with its own regulating
       amplifier, cascode, pair (driven from VDD/2) and sink, each device at
       its OTA drain voltage.
     - output_cm and output_cm_mismatch rows (settle bench).
     - output_cm met at every corner, worst 17.7 mV at ss_cold;
       output_cm_mismatch met, 11.9 to 18.1 mV over the 10 seeds (run of
       118ec22).
   * - R5
     - Transmission gates barely conduct at mid-supply at ss_cold.
     - high
     - Long NMOS (10/0.3 um) with a 16/0.13 um PMOS in every gate, sized from
       sizing/tables/tgate_ron.txt; S2 and S4 are two gates in parallel.
     - tgate_ron row at every corner (tgate bench); settling row at ss_cold;
       power row at tt.
     - tgate_ron met at every corner, worst 812 Ohm at ss_cold; power met
       (1.140 mW); settling open at ss_cold, 0.83% (run of 118ec22).
   * - R6
     - Gigaohm DC paths cannot carry the PSP gate current.
     - high
     - The ota, loop and noise benches restore DC with 1 MH inductors across
       each Cf and each C1, in series with the voltage that a transient of the
       same deck measured; each prints its operating point beside the
       transient's and stops beyond 2 mV.
     - ota, loop, noise and the three probe benches at every corner (the
       probe benches hold each phase in turn).
     - Every held-phase bench ran at every corner with its operating
       point within 2 mV of the transient (run of 118ec22).
   * - R7
     - Noise referred to the OTA pins hides the 1/beta noise gain.
     - high
     - The noise bench refers the noise to a differential source in series
       with the S2 reference, and prints the OTA-pin noise beside it.
     - noise row at every corner; known case: 10 kOhm in series with the S2
       reference must read within 3% of 12.9 nV/rtHz at 27 C, or the bench
       stops.
     - Noise row open and listed, 36.3 nV/rtHz at tt and 43.4 at ss_hot;
       the known case read within 0.6% at every corner (run of 118ec22).
   * - R8
     - Input, output and folding-node capacitances were underestimated.
     - medium
     - Capacitances from the gm/ID tables (sizing/tables/gmid_*.txt, which
       add overlap to PSP's intrinsic cgg); the pair's Cgg is printed.
     - phase_margin row and loop.fc_mhz, loop.fold_pole_mhz at every corner;
       settling_70 (stretch); ota.pair_cgg_ff.
     - phase_margin met at every corner, worst 80.6 deg at ff_cold;
       settling_70 (stretch) printed at 0.80% at tt and 3.28% at ss_hot
       (run of 118ec22).
   * - R9
     - Two planted faults could not fail their rows.
     - medium
     - The fault table of the plan (tail bias halved, CMFB references
       swapped, early phases swapped, missing via).
     - ``signoff run signoff/core.toml --only faults`` for the missing via;
       ``signoff run signoff/tusvin.toml --only faults`` for the others.
     - The missing via is built and fails LVS as it must. In the whole run
       on 4c54514 the tail bias halved fails output_cm (455 to 509 mV), the
       swapped CMFB references fail output_cm (54 to 473 mV) and the swapped
       early phases turn the integrator gain to -0.976 to -0.998. The tail
       slip's second entry, on the model's slew rate, is a listed miss: the
       slip halves the sinks too and the model bench stops at its held
       operating point (design document Planted faults).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - C1
     - The planned pair (gm/ID 22, L 0.5 um) has 0.7 to 1.1 pF of gate, so
       beta falls to 0.23 and noise and settling fail.
     - high
     - The capacitance part does not hold in this kit: the pair is 128/0.4 um
       and its Cgg with overlap is about 0.24 pF a side, so beta is about
       0.33. The input common mode stays at VDD/2, because the tail keeps
       about 190 mV at ss_cold. The noise part holds for another reason: the
       OTA's own noise is 15 nV/rtHz at its pins at tt, led by the flicker
       noise of the small PMOS-side regulating amplifiers and the top
       sources.
     - ota.pair_cgg_ff; noise row; settling row.
     - Noise open and listed (36.3 nV/rtHz at tt); settling open at tt
       (0.49%) (run of 118ec22). The pair's Cgg of 238 fF a side comes
       from the CI run of d265f21; the pair has not changed since.
   * - C2
     - The tail exceeds the top sources, so a folding node collapses while
       the pair slews.
     - high
     - Top sources of about the tail a side (330 uA tail), whose vbp part
       alone carries 1.2 times the half tail, so the slewing side keeps
       current in its cascode. No clamp was needed. The recovery is part of
       every settle run.
     - settling row (settle bench).
     - Settling met at ff_cold (0.13%), open at tt (0.49%), ss_cold
       (0.83%) and ss_hot (1.27%), listed (run of 118ec22).
   * - C3
     - The stability of the regulating amplifiers and of the CMFB loop is
       never shown.
     - medium
     - Tian probes on every local loop. The loop bench cuts the CMFB at the
       vcmfb gate with the integration phase held. The probe bench puts
       probes into a copy of the netlists, extracted ones included, finds
       each cut by its nets, and cuts the cascode gate of one PMOS-side and
       one NMOS-side regulating amplifier in both held phases, the CMFB at
       the vcmfb gate in the sampling phase, and the two loops of the vbc
       replica in the bias generator. Each has a row of 55 deg.
     - cmfb_phase_margin (loop bench); regulating_margin_p_sampling,
       regulating_margin_p_integration, regulating_margin_n_sampling,
       regulating_margin_n_integration, cmfb_phase_margin_sampling,
       replica_margin_amplifier, replica_margin_diode (probe), at every
       corner.
     - All eight margin rows met at every corner, worst 62.6 deg
       (regulating_margin_p_sampling, ff_cold) (run of 118ec22).

Findings of the review of the first landing
-------------------------------------------

The first transistor cut was read again from its netlists and from the logs
and waveform tables of the CI run of d265f21 (schematic), and the revised
budgets were then recomputed by hand by a reader with no part in them (V9 to
V13). The states below come from the run of 118ec22.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - V1
     - The step slews for most of the integration phase: 10% error only
       4.4 ns (tt) and 5.8 ns (ss_hot) after p2 starts, of 9.4 ns.
     - high
     - Tail from 288 to 330 uA (26 fingers), smaller cascodes (PMOS
       180/0.3 um, NMOS 96/0.5 um) and their wiring drawn short, so the
       output load a side falls.
     - settle.slew_ns at every corner; settling row.
     - Open. Slewing to 10% takes 3.58 ns at tt and 4.65 ns at ss_hot against
       the 3.3 ns target; settling 0.49% at tt and 1.27% at ss_hot,
       listed.
   * - V2
     - The regulating loops cross unity below the differential loop and
       leave a doublet tail (3.1 ns at ss_hot, a zero crossing of a -0.95%
       overshoot at tt).
     - high
     - Smaller cascode gates and NMOS-side amplifiers at 17/0.8 um. The
       window of 1.5 fc was not reached, because a faster loop needs a
       smaller cascode and that costs the DC gain (V11).
     - regulating_bandwidth rows (probe bench, ratio to the differential
       crossover that the bench measures itself); settling_window row.
     - Open and listed. The regulating loops cross at 0.44 to 0.67 times the
       differential crossover; settling_window 0.53% at tt and 1.51%
       at ss_hot.
   * - V3
     - The top sources at 100 mV take signal current (gm_pole 159 MHz at
       ss_hot) and turn the regulating amplifiers' noise into current.
     - high
     - Tops' drain level raised to 0.11 to 0.14 V by the folding-node
       reference (xmpa); noise printed by device group.
     - loop.gm_pole_mhz; noise bench device groups (`make devices`) at
       every corner.
     - gm_pole 494 MHz at ss_hot (159 MHz in the first cut), 4.6 times fc.
       Noise 36.3 nV/rtHz at tt, below the first cut's 39.2.
   * - V4
     - The output common mode dips during the step and the CM loop
       (23.5 to 35 MHz) is too slow to recover by the phase end.
     - high
     - 31 to 40% of the top current on vcmfb (100/0.2 um a side).
     - output_cm row at every corner; loop.cm_fc_mhz printed beside fc.
     - output_cm met at every corner, worst 17.7 mV at ss_cold. The CM
       loop crosses at 0.56, 0.39, 0.55 and 0.54 times the differential
       loop at tt, ss_cold, ss_hot and ff_cold, short of half at ss_cold.
       The model bench (5041bd7, extracted) shows that this dip, acting on
       the gain near the end of the swing, leaves most of the settling error:
       about 0.6% at tt against 0.08% from the differential loop (design
       document Stage model). Still open through the settling rows.
   * - V5
     - About 17 mV rms of static common-mode error over the seeds.
     - high
     - Larger vcmfb share (V12 bounds it), CMFB switches that settle C2
       within a phase, and the replica top trimmed 2% so the common mode
       sits centred between its level before the step and its dip after.
     - output_cm_mismatch (10 seeds); `make mc` (200 seeds).
     - output_cm_mismatch met, 11.9 to 18.1 mV over the 10 seeds. Over
       200 seeds on the schematic 18 miss 20 mV, and the static part has
       7.9 mV rms against the 6 mV budget; listed (design document
       Mismatch and crossings).
   * - V6
     - settling_mismatch reads the integrated offset as settling error.
     - medium
     - The error compares the step's increment over its integration phase
       (end minus start) in both runs.
     - tests/test_measure.py cases with a known offset that must cancel;
       settling_mismatch.
     - Built; the offset cases pass in ``make test``. settling_mismatch
       now reads 0.35 to 0.60%, which follows the settling row at tt
       (0.49%), listed.
   * - V7
     - The bias generator draws about 140 uA, 14% of the power.
     - medium
     - Leaner generator (amplifier replicas at a sixth and a half of an
       amplifier), each branch printed at its current by the ota bench.
     - power row; ota.bias_* branch currents printed by the ota bench.
     - Power met, 1.140 mW at tt against 1.238 mW in the first cut. The bias
       branches printed by the ota bench add to about 105 uA at tt.
   * - V8
     - Loop margin and speed are taken only at zero output.
     - medium
     - The loop bench also holds the integration phase at 0.8 V
       differential.
     - phase_margin_full_output row (loop.hi_pm_deg) at every corner.
     - Met at every corner, worst 80.6 deg at ff_cold; the loop at full
       output crosses at 75.5 MHz with 9.6 dB of gain at ss_hot, which
       is what holds the settling row.
   * - V9
     - A 50 uA bias budget cannot hold the generator's branches and a
       larger replica.
     - high
     - Budget 100 uA with every branch listed; replica devices matched by
       gate area at low current.
     - power row; bias branch currents (ota bench).
     - Power met (1.140 mW). The generator draws about 105 uA at tt against
       the 100 uA budget, not a row of the specification.
   * - V10
     - 20 nV/rtHz at the stage input is below this core's thermal floor at
       1.3 mW.
     - high
     - None within the power row; the row carries out_of_reach in the lock
       with three recorded attempts, and the rework must not raise it.
     - noise row at every corner with its device groups.
     - Open and listed, 36.3 nV/rtHz at tt and 43.4 at ss_hot. signoff stops
       the row with an error on the lock's out_of_reach entries
       (signoff/pending).
   * - V11
     - A faster regulating window with smaller cascodes costs DC gain.
     - high
     - dc_gain checked with the smaller cascodes first (attempt 2 of the
       settling table gave 54.2 dB at ss_hot); the tops' drain level raised
       to keep the PMOS-side amplifier's drain voltage.
     - dc_gain and regulating_bandwidth rows at every corner.
     - dc_gain met, worst 61.2 dB at ss_hot; the regulating-bandwidth rows
       stay open.
   * - V12
     - A large vcmfb share brings back the starved-cascode state.
     - high
     - Share held below 45% (31 to 40% of the top current), the vbp part at
       1.2 times the half tail.
     - cm_startup from both starts; output_cm_mismatch; `make mc`.
     - cm_startup met from both starts, worst 16.0 (17.5) cycles at ss_cold;
       output_cm_mismatch met.
   * - V13
     - A higher source setpoint saturates the regulating amplifiers at full
       output.
     - medium
     - Sinks' level kept at 0.07 to 0.09 V and the tops' at 0.11 to 0.14 V,
       sized at full output.
     - phase_margin_full_output; integration at ss_hot; the crossings run.
     - Sinks at 70 to 94 mV and tops at 113 to 143 mV at the held operating
       point; integration met, worst 0.976 at ss_hot;
       phase_margin_full_output met.

Findings of the review of the second landing
--------------------------------------------

The extracted core of the second landing (the run of 118ec22) was read at tt
and ss_hot with its internal nodes saved, and diagnostic copies replaced the
four regulating amplifiers with ideal ones. Those copies were analysis only.
The revised plan was then recomputed by hand by a reader with no part in it
(V20 to V24). The committed circuit is still that of 606bf45, because the
revised amplifiers (attempts 1 to 5 of the attempts note, section Settling
with the OTA's own regulating amplifiers) were not kept. The states below
give the committed circuit's figures from the run of 118ec22 and from
``signoff sim`` of the settle and probe benches on 8a71d6d (extracted core),
and attempt 5's figures from the attempts note.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - V14
     - At tt the slow regulating loops, not the main loop, set the step's
       tail (0.5% against 0.029% with ideal amplifiers).
     - high
     - Regulating amplifiers of the OTA's own, the PMOS-side one folded, and
       cascodes of a third of the former gate area (90/0.3 um, 56/0.4 um).
     - probe ratio rows at zero and at full output; settling at every
       corner; ``make bound``.
     - Open. Attempt 5 gave 0.072% at tt on the extracted core, with the PMOS-side loop at 1.3 to 1.7 and the NMOS-side loop at 0.8 to 0.95 times fc, but was not kept. The committed circuit gives 0.49% at tt (run of 118ec22) and its loops stay at 0.44 to 0.67 fc, listed.
   * - V15
     - The regulating amplifiers share vrp and vrn with the bias replicas,
       so the step moves vbc.
     - high
     - rsp and rsn inside the OTA with their own current devices and level
       devices on vlp and vln; vrp is left to the replica's amplifier.
     - settling_vbc_step (settle.vbc_step_mv) at every corner; the bench
       prints rsp and rsn beside it.
     - Open and listed. 0.77, 1.16, 0.36 and 0.84 mV at tt, ss_cold, ss_hot and ff_cold (8a71d6d). Attempt 5 gave 0.04, 0.37, 1.26 and 0.001 mV.
   * - V16
     - The common mode at the step's end turns into differential error
       through the unequal stacks.
     - high
     - Drain levels from the full-output case tried (attempts 2 to 4 of the
       revised plan): they reach the bound at ss_hot but cost dc_gain,
       the common mode's tracking and noise, so the levels stay.
     - settling_cm_step (settle.cm_step_mv) at every corner; settling at
       ss_hot.
     - Open and listed. 7.8, 18.9, 8.2 and 2.0 mV (8a71d6d). Attempt 5 gave 0.12, 3.84, 1.19 and 0.41 mV, and at the levels of attempt 2 settling reached 0.33% at ss_hot.
   * - V17
     - A recycling folded cascode slews unequally on its two sides.
     - medium
     - Dropped.
     - None, not built.
     - Not built.
   * - V18
     - No slip of the tail bias leaves a working stage with a lower slew
       rate.
     - medium
     - The tail fault keeps its output_cm entry, and its slew entry stays a
       listed miss. A new fault, both cascode pairs drawn at 0.13 um, lowers
       the gain curve that the model bench takes, against a new project row
       model_gain (model.gain_db at least 60 at every corner).
     - [[fault]] entries of signoff/tusvin.toml.
     - Closed. cascodes_minimum_length takes model.gain_db to 55.1, 52.1, 50.2 and 58.3 dB at tt, ss_cold, ss_hot and ff_cold (``signoff run signoff/tusvin.toml --release`` on faf16f4, extracted core), where the clean core gives 64.4, 64.8, 61.4 and 67.3 dB. tail_bias_halved keeps its output_cm entry and tail_bias_halved_slew stays a listed miss.
   * - V19
     - The layout script is a small generator, and held_phase.inc copies the
       stage netlist.
     - medium
     - held_phase.inc instantiates tusvin_stage_caps, the stage's switches,
       Cs, Cf and loads in spice/stage.spice, with S2 on its own references.
       layout/core.py places each row, track, trunk and MIM unit at written
       coordinates and reads only w, l and ng from the netlists.
     - tests/test_stage_netlist.py (a Cf resize in a copy of stage.spice
       reaches the held-phase deck and the model's Cs/Cf);
       signoff/core.toml (DRC, LVS, dc_gain on the extracted OTA);
       tests/test_layout.py.
     - Closed. The rewritten script draws the same shapes as the old one (an XOR of the two GDS files is empty for both cells), so the extracted netlists and every extracted figure are unchanged (dc_gain 64.42, 64.38, 61.18 and 67.14 dB before and after, ``signoff run signoff/core.toml``, SIGNOFF PASS). The benches give the same figures to the last digit before and after the include change (settle, ota, loop, model, noise, probe and startup at tt on the schematic, settle also with three seeds).
   * - V20
     - A larger tail with the sinks unchanged turns off the slewing side's
       cascode.
     - high
     - Tail kept at 26 fingers. Sinks at 20 fingers with wider tops
       (attempt 3) slowed slewing to 5.2 ns at ss_hot and took dc_gain to
       58.4 dB, so they stay at 16.
     - settle.slew_ns and settling at ss_hot.
     - Open. Tail and sinks unchanged.
   * - V21
     - The spare power cannot pay for the tail and separate amplifier
       currents.
     - high
     - One source node per polarity for the OTA's two amplifiers, with a
       level device, budgeted before any tail change; the tail is unchanged.
     - power row; settling at ss_hot.
     - Attempt 5 drew 1.229 mW at tt with the tail unchanged. The committed circuit draws 1.140 mW (run of 118ec22).
   * - V22
     - Lower drain levels cost the DC gain at ss_hot.
     - high
     - Checked first: tops at 0.07 V and sinks at 0.08 V gave 57.7 dB at
       ss_hot (attempt 2), so the levels stay.
     - dc_gain at every corner; ``make bound``.
     - Confirmed by attempt 2 (57.7 dB at ss_hot). dc_gain of the committed circuit 61.2 dB at ss_hot.
   * - V23
     - A 150 to 300 ps non-overlap band is narrower than the clock
       generator's spread.
     - medium
     - Band 150 to 350 ps, and the phase gates wait for each other through
       a poly resistor, whose delay spreads less than a gate's.
     - clkgen_nonoverlap (max 350 ps) at every corner.
     - Open and listed (clkgen_nonoverlap, 150 to 350 ps). The NOR latch gives 184 to 417 ps. A generator that waits through poly resistors gave 169 to 290 ps, but its held operating points did not converge on the extracted core (design notes), so it was not kept.
   * - V24
     - Common-mode rows against the held value read an offset that the step
       does not see.
     - medium
     - settle.cm_step_mv against the stretched reference's phase end,
       settle.vbc_step_mv at the end of the phase 1 after the step.
     - the two rows at every corner.
     - Built as stated; states under V15 and V16.

Findings of the review of the regulating-amplifier change
---------------------------------------------------------

The change (amplifiers of the OTA's own, the PMOS-side one folded, smaller
cascodes) was given with the specification, the plan and the operating
points of the circuit of 606bf45 to a reader with no part in it, who worked
each case by hand and with single-device ngspice decks at the node voltages
of the ota bench's logs. Nothing of the changed stage was simulated in that
review. The change was then built as attempts 1 to 5 of the attempts note,
which give the states below, and was not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - A1
     - The sinks already carry less than half the tail (152 against 166 uA
       at tt, 143 against 147 uA at ss_hot), so meeting the 10% rule at a
       375 uA tail needs about 1.34 mW.
     - high
     - The tail is not grown. Sinks at 20 fingers (attempt 3) slowed the
       step, so the rule is not met.
     - settle.slew_ns and settling at ss_hot; power row.
     - Open. The tail is unchanged.
   * - A2
     - At ss_hot and full output the high side sits above vlp, so the
       PMOS-side amplifier hits its floor.
     - high
     - The folded amplifier's output can fall to about 0.3 V, and the
       levels from the full-output case were tried (attempt 2, dc_gain
       57.7 dB).
     - ota.gain_hi_db at every corner; probe rows at full output.
     - Attempt 5 kept 29.1 dB of gain at full output at ss_hot on the extracted core, against 21.3 dB for the committed circuit (schematic).
   * - A3
     - The regulating loop cannot reach 1.5 fc at full output and stay
       stable at zero output.
     - high
     - Rows at full output added as project rows and listed with their
       figures.
     - regulating_bandwidth_*_full_output and regulating_margin_*_full_output.
     - Open and listed. The committed circuit's PMOS-side loop at full output has no crossover at ss_cold and ss_hot, and its NMOS-side ratio is 0.33 to 0.74 (8a71d6d).
   * - A4
     - A shorter NMOS cascode leaves the common-source NMOS-side amplifier
       no drain room.
     - high
     - NMOS cascode at L 0.4 um, and the NMOS-side amplifier 17/0.8 um on
       long loads from vbnc.
     - dc_gain at every corner; regulating_margin_n rows.
     - Attempt 5 met dc_gain at every corner (60.97 dB at ss_hot, extracted), with the NMOS-side loop at 90 deg or more.
   * - A5
     - The cascode shrink costs more DC gain than the amplifiers return.
     - medium
     - Cascodes chosen by dc_gain at ss_hot (60/0.2 and 48/0.3 um gave
       56.0 dB in attempt 1, 90/0.3 and 56/0.4 um give the committed
       figure).
     - dc_gain at every corner.
     - As A4. Not kept for other reasons.
   * - A6
     - One saturated amplifier can switch off the shared level device.
     - medium
     - rsp's sink carries 83 to 96 uA at ss_hot and tt, of which the level
       device takes 29 to 42 uA, more than one input's 27 uA, so one input
       taking its whole source current (about 42 uA) still leaves it on.
       Held operating point of the ota bench, schematic (attempt 5).
     - regulating margins and dc_gain at full output (ota.gain_hi_db).
     - Holds at zero output in attempt 5. Not simulated with one side saturated.
   * - A7
     - The bias generator stays above its 80 uA budget.
     - medium
     - None in this landing. The vrp branch shrank to one finger, and vbnc
       and vbpg added one iref copy each.
     - bias branch currents printed by the ota bench with devices=1; power
       row.
     - Open. Attempt 5's bias generator drew 122 uA at tt, the committed one 115 uA (ota bench with devices=1 on 606bf45, schematic).
   * - A8
     - vbpc stays in the OTA's port list with no device on it.
     - low
     - Dropped. The OTA's ports are vbp, vbpg, vbn, vbnc, vlp and vln.
     - LVS of tusvin_ota.
     - Attempt 5 dropped vbpc and passed LVS. The committed OTA keeps vbpc, which its PMOS-side loads use.

Findings of the return run
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - V25
     - No bench returned the output from full scale, where output_cm reached
       36.3 mV at ss_hot.
     - high
     - Gate capacitors on vrp, vrn and vbc, a mirrored core, a recentred
       replica top.
     - The settle bench's return run.
     - Met, at most 14.8 mV (0524cbe).
   * - V26
     - Consecutive full-scale steps reached 23.2 mV at ff, 1.08 V, -20 C,
       untested.
     - high
     - vrp replica at four thirds, no gate on vrp, larger gate on vbc.
     - Return run's consecutive steps, eleven crossings.
     - Met, at most 16.7 mV (8b3f140).
