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
| tusvin_cmfb | spice/cmfb.spice | C1 and C2 (75 fF each per side) with their switches |
| tusvin_bias | spice/bias.spice | reference mirrors, drain-level references for the regulating amplifiers (vrp, vrn), replica of one OTA side for vbc |
| tusvin_tgate | spice/tgate.spice | one transmission gate (NMOS 10/0.3 um, PMOS 16/0.13 um) |
| tusvin_clkgen | spice/clkgen.spice | cross-coupled NOR latch, delay chains, drivers with aligned complements |
| tusvin_stage | spice/stage.spice | the top: eight gates, Cs, Cf and the four blocks above (not a listed cell) |

## Results

All figures below come from the schematic, in the CI run of commit d265f21 on
2026-12-25 (`.ci/run` on a clean clone, which ran `signoff run
signoff/tusvin.toml` whole and ended SIGNOFF OPEN). Mismatch rows give the
range over the 10 fixed seeds at tt. Noise is an estimate from .noise with
the integration phase held. Open rows are listed in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| integration_typical (settle.gain) | 0.95 to 1.05 | 0.996 | | | | met |
| integration (settle.gain) | 0.95 to 1.05 | 0.996 | 0.995 | 0.984 | 0.998 | met |
| settling, 50 MS/s (%) | at most 0.2 | 0.159 | 0.646 | 2.33 | 0.119 | open |
| settling_mismatch (%) | at most 0.2 | 0.119 to 0.877 | | | | open |
| dc_gain (dB) | at least 60 | 64.6 | 64.1 | 60.8 | 68.0 | met |
| phase_margin (deg) | at least 55 | 74.6 | 77.9 | 78.7 | 71.2 | met |
| output_cm (mV) | at most 20 | 18.7 | 36.9 | 22.9 | 9.5 | open |
| output_cm_mismatch (mV) | at most 20 | 16.3 to 48.9 | | | | open |
| cm_startup (cycles) | at most 20 | 11.0 | 16.5 | 9.0 | 11.0 | met |
| noise at 1 MHz (nV/rtHz) | at most 20 | 39.2 | 39.8 | 50.1 | 33.7 | open |
| power (mW) | at most 1.3 | 1.238 | | | | met |
| model_agreement (mV) | at most 2 | | | | | open, no model yet |
| settling_70, stretch (%) | at most 0.2 | 0.79 | 4.56 | 6.41 | 1.09 | printed |

Rows of the project's own, on the budgets of the plan and the stability of
every local loop:

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| tgate_ron, mid-supply (Ohm) | at most 1000 | 303 | 812 | 638 | 164 |
| tgate_ron_range, stretch (Ohm) | at most 1500 | 318 | 1325 | 702 | 169 |
| clkgen_nonoverlap (ps) | 150 to 500 | 269 | 404 | 417 | 184 |
| clkgen_early (ps) | at least 100 | 146 | 233 | 232 | 102 |
| cmfb_phase_margin, integration (deg) | at least 55 | 79.2 | 84.6 | 82.5 | 75.4 |
| cmfb_phase_margin_sampling (deg) | at least 55 | 107.7 | 120.5 | 116.2 | 101.6 |
| regulating_margin_p_sampling (deg) | at least 55 | 79.6 | 79.5 | 82.0 | 77.4 |
| regulating_margin_p_integration (deg) | at least 55 | 76.5 | 83.6 | 81.4 | 73.4 |
| regulating_margin_n_sampling (deg) | at least 55 | 79.9 | 80.1 | 82.1 | 78.5 |
| regulating_margin_n_integration (deg) | at least 55 | 79.4 | 78.0 | 80.9 | 78.6 |
| replica_margin_amplifier (deg) | at least 55 | 82.5 | 86.6 | 88.7 | 76.1 |
| replica_margin_diode (deg) | at least 55 | 70.0 | 75.2 | 76.8 | 61.6 |

Every row of the project's own is met. The noise row is held back by the
thermal noise of the folded cascode itself, about 24 nV/rtHz at the stage
input at tt, and the attempts at it are recorded in the design note Attempts
at unmet rows.
Settling and the output common mode are met at tt and missed at the slow
corners and under mismatch, which is the corner work that comes next.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: the step response of the whole stage at the typical corner, through `signoff sim`, printing its figures |
| `make test` | the measurement and layout tests (pytest), the own layout rules, then `signoff run` on every configuration in signoff/ (the stage and the drawn core), then the open items in signoff/pending |
| `make layout` | draws the OTA and CMFB core with layout/core.py into build/gds/tusvin_ota.gds and build/gds/tusvin_cmfb.gds |
| `make layout-png` | redraws doc/layout_tusvin_ota.png and doc/layout_tusvin_cmfb.png from those files |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core with layout/rules.py (see the design document Layout rules of our own) |
| `make devices` | the ota and noise benches on the schematic at the four corners with every device's operating point and noise printed |
| `make mc` | outside CI: the settle bench over 200 fixed seeds at tt (extracted core; `VIEW=--schematic` for the schematic) |
| `make crossings` | outside CI: each block's bench at the crossings of the specification's ranges (signoff/extra/crossings.toml) |
| `make tables` | remakes the sizing tables in sizing/tables/ |

`.ci/run` installs what CI uses and runs `make test`.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner of the locked specification, on the extracted core where a cell is drawn, and judges each row; on signoff/core.toml it runs KLayout's DRC, Magic's extraction and netgen's LVS on the drawn cells. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with the PSP OSDI model | every simulation |
| IHP SG13G2 PDK ($PDK_ROOT/ihp-sg13g2) | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, their corner libraries and the kit's DRC, extraction and LVS set-up that signoff uses |
| gdstk (PyPI) | layout/core.py, which draws the core |
| KLayout Python module (klayout.db, PyPI) | layout/rules.py, layout/plot.py and their tests |
| Python 3 with numpy, pytest | the measurement module benches/measure.py, the probe bench, the tests, the sizing scripts |
| GNU make | the targets above |
