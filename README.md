# Tusvin

Tusvin is the first integrator stage of a wideband discrete-time sigma-delta
modulator, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V,
-20 to 85 C). Each clock period the stage samples the differential input on Cs
in phase 1 and moves that charge into Cf in phase 2, so the differential
output grows by the sampled input (Cs = Cf = 300 fF, MIM). The amplifier is a
fully differential NMOS-input folded-cascode OTA with regulated cascodes. Its
output common mode is held by a switched-capacitor CMFB whose reference vbc
comes from a scaled replica of one OTA side in the bias generator. A cascode
bias generator runs from a 10 uA bench reference, and a non-overlapping clock
generator makes every switch phase from the bench clock.

```
             p1         p2e                          Cf
  vinp --100R--[S1]--+--||Cs||--+--[S4]--+----------||-----------+--- outp --[next stage: TG + Cs]
                     |          |        |  +---------------+    |
        vcm --[S2]---+   vcm--[S3]       +--| tusvin_ota    |----+
                     p2         p1e         | FC, regulated |
  (mirror image for vinn, outn)             +---------------+
                                               |  vcmfb   | vbp vbpc vbnc vbn vrp vrn
  clk -> tusvin_clkgen -> p1 p1e p2 p2e      tusvin_cmfb   tusvin_bias <- iref (10 uA)
         (and complements)                   (C1, C2, vcm, vbc)
```

| cell | file | contents |
|---|---|---|
| tusvin_ota | spice/ota.spice | NMOS pair (128/0.4 um), 330 uA tail, top sources of about the tail each (31 to 40% on vcmfb), PMOS and NMOS cascodes, four single-transistor regulating amplifiers |
| tusvin_cmfb | spice/cmfb.spice | C1 and C2 (75 fF each per side) with their switches (NMOS 1/0.13 um, PMOS 2/0.13 um) |
| tusvin_bias | spice/bias.spice | reference mirrors, drain-level references for the regulating amplifiers (vrp, vrn), replica of one OTA side for vbc, MOS gate capacitors that hold vrn and vbc while the output slews |
| tusvin_tgate | spice/tgate.spice | one transmission gate (NMOS 10/0.3 um, PMOS 16/0.13 um) |
| tusvin_clkgen | spice/clkgen.spice | cross-coupled NOR latch, delay chains, drivers with aligned complements |
| tusvin_stage | spice/stage.spice | the top: the four blocks above and tusvin_stage_caps, which holds the switches, Cs, Cf and their loads and which the held-phase benches instantiate on their own S2 references (neither is a listed cell) |

## Results

All figures below come from the stage's sign-off inside `.ci/run` on a clean
clone of commit 8b3f140 on 2026-12-27 (`signoff run signoff/tusvin.toml`,
whose spec check ran every bench at the four corners and the settle bench
over the 10 fixed seeds at tt), with the OTA and the CMFB extracted from
their drawn layouts (Magic, wiring capacitance) and the bias generator, clock
generator and switches from their schematics. Note that signoff's own table
labels each row "on the schematic" although the cells it simulated hold
Magic's netlists of tusvin_ota and tusvin_cmfb. Mismatch rows give the range
over the 10 seeds. Noise is an estimate from .noise with the integration
phase held. The datasheet gives the same figures as minimum, typical and
maximum. Open rows are listed in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| integration_typical (settle.gain) | 0.95 to 1.05 | 0.995 | | | | met |
| integration (settle.gain) | 0.95 to 1.05 | 0.995 | 0.992 | 0.976 | 0.998 | met |
| settling, 50 MS/s (%) | at most 0.2 | 0.162 | 1.04 | 2.01 | 0.013 | open |
| settling_mismatch (%) | at most 0.2 | 0.003 to 0.419 | | | | open |
| dc_gain (dB) | at least 60 | 64.4 | 64.4 | 61.2 | 67.1 | met |
| phase_margin (deg) | at least 55 | 84.5 | 91.0 | 90.1 | 80.5 | met |
| output_cm (mV) | at most 20 | 8.2 | 14.7 | 16.7 | 9.0 | met |
| output_cm_mismatch (mV) | at most 20 | 5.9 to 20.7 | | | | open |
| cm_startup (cycles) | at most 20 | 11.0 | 16.5 | 12.5 | 10.5 | met |
| noise at 1 MHz (nV/rtHz) | at most 20 | 36.3 | 32.2 | 43.4 | 33.0 | open, out of reach (see signoff/pending) |
| power (mW) | at most 1.3 | 1.207 | | | | met |
| model_agreement (mV) | at most 2 | 0.41 | 0.26 | 0.68 | 0.17 | met |
| settling_70, stretch (%) | at most 0.2 | 1.29 | 2.75 | 4.16 | 0.102 | printed |

The output common mode is taken at every phase end of the 50 MS/s step run
and at every phase end of a sequence of held and consecutive full-scale steps
of both signs (50 MS/s: from zero to +0.8 V, held three periods, back to
zero, held two, to -0.8 V, held two, back to zero, held two, then +0.8, 0,
-0.8 V and 0 in four consecutive periods). The phase ends span -1.3 to
+8.2 mV at tt, -4.1 to +14.7 mV at ss_cold, -5.2 to +16.7 mV at ss_hot and
-6.7 to +9.0 mV at ff_cold. cm_startup from vcmfb at VDD takes 11.5, 17.5,
12.5 and 11.0 cycles. At the eleven crossings of the specification's ranges
(`make crossings`) output_cm is met at every one, at most 15.4 mV (ss_bcs), with 7.7 mV at ff_low_cold and 10.6 mV at ss_high_cold.

output_cm_mismatch is open: over the 10 seeds each seed's worst phase end
lies at 5.9 to 20.7 mV, and one seed passes 20 mV (seed 9, 20.7 mV at the p1
end after the return from -0.8 V), from a common mode that already sits
17.2 mV above vcm before the step. That static part comes from the replica
behind vbc (design document Mismatch and crossings). The circuit of 0524cbe
gave 13.1 to 38.3 mV with four seeds over 20 mV on the same bench
(`signoff sim signoff/tusvin.toml settle --corner tt --samples 10` on
b6eb52b), and settling_mismatch 0.181 to 0.336% with eight seeds over.

The non-overlap band of our own row is 150 to 350 ps, so clkgen_nonoverlap is
open at ss_cold and ss_hot.

Rows of the project's own, on the budgets of the plan and the stability of
every local loop:

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| settling_window (%) | at most 0.2 | 0.454 | 1.47 | 2.55 | 0.113 | open |
| phase_margin_full_output (deg) | at least 55 | 93.9 | 105.2 | 129.0 | 80.9 | met |
| tgate_ron, mid-supply (Ohm) | at most 1000 | 303 | 812 | 638 | 164 | met |
| tgate_ron_range, stretch (Ohm) | at most 1500 | 318 | 1325 | 702 | 169 | met |
| clkgen_nonoverlap (ps) | 150 to 350 (was 150 to 500) | 269 | 404 | 417 | 184 | open |
| clkgen_early (ps) | at least 100 | 146 | 233 | 232 | 102 | met |
| cmfb_phase_margin, integration (deg) | at least 55 | 80.8 | 85.3 | 84.7 | 78.6 | met |
| cmfb_phase_margin_sampling (deg) | at least 55 | 94.6 | 101.3 | 97.2 | 92.5 | met |
| regulating_margin_p_sampling (deg) | at least 55 | 80.0 | 78.8 | 80.9 | 79.1 | met |
| regulating_margin_p_integration (deg) | at least 55 | 76.1 | 79.8 | 78.9 | 74.9 | met |
| regulating_margin_n_sampling (deg) | at least 55 | 82.1 | 81.9 | 82.0 | 82.5 | met |
| regulating_margin_n_integration (deg) | at least 55 | 82.0 | 83.3 | 82.2 | 82.2 | met |
| regulating_bandwidth_p_sampling (ratio) | at least 1.5 | 1.20 | 1.01 | 1.26 | 1.09 | open |
| regulating_bandwidth_p_integration (ratio) | at least 1.5 | 1.19 | 0.97 | 1.20 | 1.12 | open |
| regulating_bandwidth_n_sampling (ratio) | at least 1.5 | 0.63 | 0.59 | 0.62 | 0.61 | open |
| regulating_bandwidth_n_integration (ratio) | at least 1.5 | 0.64 | 0.61 | 0.63 | 0.61 | open |
| replica_margin_amplifier (deg) | at least 55 | 82.7 | 83.1 | 83.8 | 82.1 | met |
| replica_margin_diode (deg) | at least 55 | 87.9 | 88.0 | 88.1 | 87.7 | met |
| settling_cm_step (mV) | at most 2 | 0.24 | 6.74 | 0.19 | 2.53 | open |
| settling_vbc_step (mV) | at most 1 | 0.02 | 0.35 | 0.66 | 0.06 | met |
| regulating_margin_p_full_output (deg) | at least 55 | 80.0 | none | none | 76.7 | open |
| regulating_margin_n_full_output (deg) | at least 55 | 78.4 | 79.1 | 84.1 | 79.9 | met |
| regulating_bandwidth_p_full_output (ratio) | at least 1.5 | 0.56 | none | none | 0.99 | open |
| regulating_bandwidth_n_full_output (ratio) | at least 1.5 | 0.66 | 0.63 | 0.44 | 0.58 | open |
| model_slew_rate (V/us) | at least 170 | 272 | 213 | 209 | 335 | met |
| model_gain, OTA gain at 0.1 V output in the stage (dB) | at least 60 | 64.4 | 64.4 | 61.2 | 67.1 | met |

The full-output rows take the worse of the two outputs. At ss_cold and ss_hot the PMOS-side
loop on the high output has a loop gain below 1 at every frequency, so it has no crossover and
no figure ("none" above), and the row is open.

Figures printed beside the rows in the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| slewing to 10% error after p2 starts (settle.slew_ns) | 3.57 | 4.47 | 4.62 | 2.82 |
| loop crossover at zero output (loop.fc_mhz) | 132 | 145 | 108 | 163 |
| loop crossover and gain at full output (loop.hi_fc_mhz, hi_t0_db) | 110, 28.6 dB | 109, 16.7 dB | 51.9, 9.9 dB | 158, 46.1 dB |
| common-mode loop crossover (loop.cm_fc_mhz) | 110 | 61.1 | 75.8 | 137 |
| OTA transconductance pole (loop.gm_pole_mhz) | 577 | 537 | 495 | 659 |
| OTA input that holds 0.8 V of output (model.gain_vid_full_mv) | 0.93 mV | 2.12 mV | 7.12 mV | 0.43 mV |
| integrator leakage per cycle while holding 0.8 V | 0.12% | 0.27% | 0.89% | 0.053% |

The leakage follows from the finite gain at full output. With no input, each
integration phase moves the held output by the OTA input that holds it times
Cs/Cf (1.0 here, model.cs_over_cf), so the integrator loses that share of
0.8 V every cycle, as a pole at 1 minus the share.

The drawn core passes DRC with no error and matches its schematic in LVS
(`signoff run signoff/core.toml`, see the design document Drawn core). Both
cells are drawn as mirror images about their axes, so every net and its
mirror carry the same wiring capacitance within 0.07 fF. The runs over 200
seeds and at the crossings of the specification's ranges, which sit outside
CI, are in the design document Mismatch and crossings.

Settling at 50 MS/s is the open row that matters. It is within its limit at
tt (0.162%) and ff_cold, and misses at ss_cold and most at ss_hot (2.01%),
because at 1.08 V the end of the step finds both output stacks near triode,
where the loop keeps only 9.9 dB of gain at ss_hot. The vrp replica at four
thirds of an amplifier, which keeps the output common mode in its band after
consecutive full-scale steps, took the row from 0.206, 0.503, 1.00 and
0.077% to the figures above. With the old replica vrp stayed about 10 mV
high through the settling tail, which gave the stacks some room at 1.08 V
(attempts note, Output common mode after consecutive full-scale steps). The
earlier attempts at the row are recorded in the same note. Regulating
amplifiers of the OTA's own met it at tt (0.09% on the extracted core of
that attempt) but not at ss_cold and ss_hot, and they left the output common
mode and the common-mode start-up past their rows. With ideal regulating
amplifiers (`make bound`) the circuit of 2dba973 still left 1.46% at ss_hot
(schematic), and the drain levels that bring that bound to 0.33% cost the
60 dB DC gain row, so we take the row as out of reach at 1.3 mW for this
architecture at ss_cold and ss_hot. `make bound` was not run on the
committed circuit. The noise row is held back by the thermal noise of
the folded cascode itself, about 24 nV/rtHz at the stage input at tt.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: installs the Python packages that it needs (gdstk, numpy, klayout) if they are missing, draws the core, then runs the step response of the whole stage at the typical corner on the extracted core through `signoff sim`, printing its figures (it exits 0 when the run finished, with the missed rows printed) |
| `make bound` | outside CI: the settle bench at tt and ss_hot on a copy whose regulating amplifiers are ideal (gain 30), from analysis/ideal_amplifiers.patch, which analysis/ideal_amplifiers.py writes from spice/ota.spice |
| `make test` | draws the core, then runs side by side the measurement, plot and layout tests (pytest), the model's testbench, the own layout rules and `signoff run` on every configuration in signoff/ (the stage and the drawn core), each into its own log in build/logs; prints each log whole with its exit code, then the open items in signoff/pending, and fails if any part failed |
| `make model` | compiles the stage model (model/tusvin_stage.sv) with its self-checking testbench in Icarus and runs it, failing on any failed check |
| `make layout` | draws the OTA and CMFB core with layout/core.py into build/gds/tusvin_ota.gds and build/gds/tusvin_cmfb.gds |
| `make layout-png` | redraws doc/layout_tusvin_ota.png and doc/layout_tusvin_cmfb.png from those files |
| `make plots` | outside CI: runs the settle (four corners), loop (tt, ss_hot), noise and startup (tt) benches on the extracted core into build/signoff/plots, then redraws the datasheet plots doc/plot_step.png, doc/plot_loop.png, doc/plot_noise.png and doc/plot_startup.png with doc/plots.py, about 10 minutes with `JOBS=8` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core with layout/rules.py (see the design document Layout rules of our own) |
| `make devices` | the ota and noise benches on the schematic at the four corners with every device's operating point and noise printed |
| `make mc` | outside CI: the settle bench over 200 fixed seeds at tt (extracted core; `VIEW=--schematic` for the schematic) |
| `make crossings` | outside CI: each block's bench at the crossings of the specification's ranges (signoff/extra/crossings.toml) |
| `make tables` | remakes the sizing tables in sizing/tables/ |

`.ci/run` installs what CI uses and runs `make test`.

CI time follows the host. On a clean clone of 8b3f140 on this machine (eight
cores, empty HOME) `.ci/run` took 25m49s and exited 0: the stage's spec check
took 16 minutes and its planted faults 10 minutes, with the tests, the model
testbench, the layout rules and the drawn core's sign-off beside them. The
longest benches of that run, each beside the others under `signoff run -j 10`:
settle about 6 to 6.5 minutes a run (at four corners and over ten seeds, and
again in the fault runs), model 4 to 5.5 and startup 4 to 4.5. No bench work
was dropped for time. In an earlier session the same command took 88m31s on a
clean clone of 2a4f1e4, with 20 to 23 minutes for each settle run.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner of the locked specification, on the extracted core where a cell is drawn, and judges each row; on signoff/core.toml it runs KLayout's DRC, Magic's extraction and netgen's LVS on the drawn cells. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with the PSP OSDI model | every simulation |
| Icarus Verilog 13 (iverilog, vvp) | the real-number model of the stage and its testbench |
| IHP SG13G2 PDK ($PDK_ROOT/ihp-sg13g2) | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, their corner libraries and the kit's DRC, extraction and LVS set-up that signoff uses |
| gdstk (PyPI) | layout/core.py, which draws the core |
| KLayout Python module (klayout.db, PyPI) | layout/rules.py, layout/plot.py and their tests |
| Python 3 with numpy, pytest | the measurement module benches/measure.py, the probe bench, the tests, the sizing scripts |
| matplotlib (PyPI) | doc/plots.py and its tests |
| GNU make | the targets above |
