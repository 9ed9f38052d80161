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
| tusvin_bias | spice/bias.spice | reference mirrors, drain-level references for the regulating amplifiers (vrp, vrn), replica of one OTA side for vbc |
| tusvin_tgate | spice/tgate.spice | one transmission gate (NMOS 10/0.3 um, PMOS 16/0.13 um) |
| tusvin_clkgen | spice/clkgen.spice | cross-coupled NOR latch, delay chains, drivers with aligned complements |
| tusvin_stage | spice/stage.spice | the top: the four blocks above and tusvin_stage_caps, which holds the switches, Cs, Cf and their loads and which the held-phase benches instantiate on their own S2 references (neither is a listed cell) |

## Results

All figures below come from one whole run, `signoff run signoff/tusvin.toml
--release -j 3` on commit faf16f4 on 2026-12-26, with the OTA and the CMFB
extracted from their drawn layouts (Magic, wiring capacitance) and the bias
generator, clock generator and switches from their schematics. It took
38 minutes for its rows on three cores, beside other runs. A release run
allows no open item, so it ended SIGNOFF FAIL, and every item that it failed
is one of signoff/pending. Its circuit is the one committed here. Note that
signoff's own table labels each row "on the schematic" although the cells it
simulated hold Magic's netlists of tusvin_ota and tusvin_cmfb. Mismatch rows give the range over the 10 fixed seeds at tt.
Noise is an estimate from .noise with the integration phase held. The
datasheet gives the same figures as minimum, typical and maximum. Open rows
are listed in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| integration_typical (settle.gain) | 0.95 to 1.05 | 0.995 | | | | met |
| integration (settle.gain) | 0.95 to 1.05 | 0.995 | 0.992 | 0.976 | 0.998 | met |
| settling, 50 MS/s (%) | at most 0.2 | 0.494 | 0.825 | 1.27 | 0.125 | open |
| settling_mismatch (%) | at most 0.2 | 0.350 to 0.603 | | | | open |
| dc_gain (dB) | at least 60 | 64.4 | 64.4 | 61.2 | 67.1 | met |
| phase_margin (deg) | at least 55 | 84.6 | 91.2 | 90.3 | 80.6 | met |
| output_cm (mV) | at most 20 | 11.3 | 17.7 | 13.5 | 9.0 | met |
| output_cm_mismatch (mV) | at most 20 | 11.9 to 20.7 | | | | open |
| cm_startup (cycles) | at most 20 | 10.5 | 16.0 | 11.0 | 9.0 | met |
| noise at 1 MHz (nV/rtHz) | at most 20 | 36.3 | 32.2 | 43.4 | 33.0 | open, out of reach (see signoff/pending) |
| power (mW) | at most 1.3 | 1.140 | | | | met |
| model_agreement (mV) | at most 2 | 0.98 | 0.55 | 0.80 | 0.36 | met |
| settling_70, stretch (%) | at most 0.2 | 0.805 | 2.22 | 3.29 | 0.276 | printed |

cm_startup from vcmfb at VDD takes 11.0, 17.5, 12.0 and 10.5 cycles.

output_cm_mismatch is open because the settle bench's 50 MS/s run now goes on
to the end of the phase 1 after the step, which settling_vbc_step needs, and
at that phase end the tenth seed at tt reaches +20.7 mV. The non-overlap band
of our own row is 150 to 350 ps, so clkgen_nonoverlap is open at ss_cold and
ss_hot.

Rows of the project's own, on the budgets of the plan and the stability of
every local loop:

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| settling_window (%) | at most 0.2 | 0.534 | 0.891 | 1.51 | 0.251 | open |
| phase_margin_full_output (deg) | at least 55 | 88.2 | 96.5 | 110.5 | 80.6 | met |
| tgate_ron, mid-supply (Ohm) | at most 1000 | 303 | 812 | 638 | 164 | met |
| tgate_ron_range, stretch (Ohm) | at most 1500 | 318 | 1325 | 702 | 169 | met |
| clkgen_nonoverlap (ps) | 150 to 350 (was 150 to 500) | 269 | 404 | 417 | 184 | open |
| clkgen_early (ps) | at least 100 | 146 | 233 | 232 | 102 | met |
| cmfb_phase_margin, integration (deg) | at least 55 | 67.2 | 64.4 | 64.5 | 67.1 | met |
| cmfb_phase_margin_sampling (deg) | at least 55 | 74.0 | 73.7 | 77.6 | 70.5 | met |
| regulating_margin_p_sampling (deg) | at least 55 | 66.4 | 66.1 | 69.8 | 62.6 | met |
| regulating_margin_p_integration (deg) | at least 55 | 65.5 | 68.0 | 68.0 | 63.2 | met |
| regulating_margin_n_sampling (deg) | at least 55 | 64.9 | 67.1 | 67.0 | 63.3 | met |
| regulating_margin_n_integration (deg) | at least 55 | 65.6 | 67.1 | 67.4 | 64.1 | met |
| regulating_bandwidth_p_sampling (ratio) | at least 1.5 | 0.52 | 0.44 | 0.54 | 0.48 | open |
| regulating_bandwidth_p_integration (ratio) | at least 1.5 | 0.54 | 0.44 | 0.55 | 0.51 | open |
| regulating_bandwidth_n_sampling (ratio) | at least 1.5 | 0.65 | 0.62 | 0.65 | 0.63 | open |
| regulating_bandwidth_n_integration (ratio) | at least 1.5 | 0.66 | 0.64 | 0.67 | 0.63 | open |
| replica_margin_amplifier (deg) | at least 55 | 77.3 | 78.3 | 78.6 | 76.6 | met |
| replica_margin_diode (deg) | at least 55 | 77.1 | 79.0 | 78.4 | 75.7 | met |
| settling_cm_step (mV) | at most 2 | 7.83 | 18.9 | 8.24 | 1.97 | open |
| settling_vbc_step (mV) | at most 1 | 0.77 | 1.16 | 0.36 | 0.84 | open |
| regulating_margin_p_full_output (deg) | at least 55 | 89.1 | none | none | 63.1 | open |
| regulating_margin_n_full_output (deg) | at least 55 | 64.5 | 65.5 | 70.5 | 63.6 | met |
| regulating_bandwidth_p_full_output (ratio) | at least 1.5 | 0.34 | none | none | 0.48 | open |
| regulating_bandwidth_n_full_output (ratio) | at least 1.5 | 0.70 | 0.74 | 0.33 | 0.61 | open |
| model_slew_rate (V/us) | at least 170 | 278 | 217 | 215 | 345 | met |
| model_gain, OTA gain at 0.1 V output in the stage (dB) | at least 60 | 64.4 | 64.8 | 61.4 | 67.3 | met |

The full-output rows take the worse of the two outputs. At ss_cold and ss_hot the PMOS-side
loop on the high output has a loop gain below 1 at every frequency, so it has no crossover and
no figure ("none" above), and the row is open.

Figures printed beside the rows in the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| slewing to 10% error after p2 starts (settle.slew_ns) | 3.58 | 4.50 | 4.65 | 2.78 |
| loop crossover at zero output (loop.fc_mhz) | 131 | 145 | 108 | 162 |
| loop crossover and gain at full output (loop.hi_fc_mhz, hi_t0_db) | 112, 27.9 dB | 105, 15.2 dB | 75.5, 9.6 dB | 158, 45.8 dB |
| common-mode loop crossover (loop.cm_fc_mhz) | 73.6 | 56.0 | 58.9 | 87.0 |
| OTA transconductance pole (loop.gm_pole_mhz) | 576 | 536 | 494 | 658 |
| OTA input that holds 0.8 V of output (model.gain_vid_full_mv) | 0.96 mV | 2.53 mV | 7.63 mV | 0.42 mV |
| integrator leakage per cycle while holding 0.8 V | 0.12% | 0.32% | 0.95% | 0.053% |

The leakage follows from the finite gain at full output. With no input, each
integration phase moves the held output by the OTA input that holds it times
Cs/Cf (1.0 here, model.cs_over_cf), so the integrator loses that share of
0.8 V every cycle, as a pole at 1 minus the share.

The drawn core passes DRC with no error and matches its schematic in LVS
(`signoff run signoff/core.toml`, see the design document Drawn core), and
its DC gain row on the extracted OTA is the dc_gain row above. The runs over
200 seeds and at the crossings of the specification's ranges, which sit
outside CI, are in the design document Mismatch and crossings.

Settling at 50 MS/s is the open row that matters. It misses at every corner
but ff_cold, because the end of the step finds both output stacks near
triode, where the loop keeps only 9.6 dB of gain at ss_hot. The attempts at
it are recorded in the design note Attempts at unmet rows. The last five
gave the regulating amplifiers source nodes of the OTA's own and folded the
PMOS-side ones. They met the row at tt (0.09% on the extracted core) but not
at ss_cold and ss_hot, and with the committed clock generator they left the
output common mode and the common-mode start-up past their rows, so they are
not in the committed circuit. With ideal regulating amplifiers (`make
bound`) the committed circuit still leaves 1.46% at ss_hot (0.030% at
tt, schematic), more than its own 1.15%, because a stiff amplifier holds the
high side's folding node at its level at full output where the real one lets
it rise. The drain levels that bring the bound to 0.33% cost the
60 dB DC gain row, so we take the row as out of reach at 1.3 mW for this
architecture. The noise row is held back by the thermal noise of the folded
cascode itself, about 24 nV/rtHz at the stage input at tt.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: installs the Python packages that it needs (gdstk, numpy, klayout) if they are missing, draws the core, then runs the step response of the whole stage at the typical corner on the extracted core through `signoff sim`, printing its figures (it exits 0 when the run finished, with the missed rows printed) |
| `make bound` | outside CI: the settle bench at tt and ss_hot on a copy whose regulating amplifiers are ideal (gain 30), from analysis/ideal_amplifiers.patch, which analysis/ideal_amplifiers.py writes from spice/ota.spice |
| `make test` | draws the core, then runs side by side the measurement, plot and layout tests (pytest), the model's testbench, the own layout rules and `signoff run` on every configuration in signoff/ (the stage and the drawn core), each into its own log in build/logs; prints each log whole with its exit code, then the open items in signoff/pending, and fails if any part failed |
| `make model` | compiles the stage model (model/tusvin_stage.sv) with its self-checking testbench in Icarus and runs it, failing on any failed check |
| `make layout` | draws the OTA and CMFB core with layout/core.py into build/gds/tusvin_ota.gds and build/gds/tusvin_cmfb.gds |
| `make layout-png` | redraws doc/layout_tusvin_ota.png and doc/layout_tusvin_cmfb.png from those files |
| `make plots` | outside CI: runs the settle (four corners), loop (tt, ss_hot), noise and startup (tt) benches on the extracted core into build/signoff/plots, then redraws the datasheet plots doc/plot_step.png, doc/plot_loop.png, doc/plot_noise.png and doc/plot_startup.png with doc/plots.py, about 19 minutes with `JOBS=2` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core with layout/rules.py (see the design document Layout rules of our own) |
| `make devices` | the ota and noise benches on the schematic at the four corners with every device's operating point and noise printed |
| `make mc` | outside CI: the settle bench over 200 fixed seeds at tt (extracted core; `VIEW=--schematic` for the schematic) |
| `make crossings` | outside CI: each block's bench at the crossings of the specification's ranges (signoff/extra/crossings.toml) |
| `make tables` | remakes the sizing tables in sizing/tables/ |

`.ci/run` installs what CI uses and runs `make test`.

CI time follows the host. On clean clones of this machine (eight cores, empty HOME) `.ci/run`
took 35m06s on eb9ac3f, 29m26s on 53e30ff, 34m58s on b90e09b and 36m22s on 08b521e. A
one-core Python loop that took 1.9 to 2.2 s on the idle host at most times of the session took
3.1 to 3.3 s just after the run on b90e09b. The commits since eb9ac3f change no circuit and no figure: the model bench's gain
sweep no longer falls back to ngspice's transient operating point (be2635c), the parts of
`make test` run side by side (53e30ff), and the probe bench runs its sampling phase, its
integration phase and its full-output loops as three ngspice runs side by side (b90e09b,
08b521e). The model bench's two decks ran side by side in 08b521e only (see the design
document Stage model).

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
