# Tusvin integrator stage, datasheet

Tusvin is the first integrator stage of a wideband discrete-time sigma-delta
modulator on IHP SG13G2, built from sg13_lv devices only and running from
1.2 V. It samples the differential input on Cs in phase 1 and moves that charge
into Cf in phase 2, at a unity integrator gain (Cs = Cf = 300 fF, MIM). The
amplifier is a fully differential NMOS-input folded-cascode OTA with
regulated cascodes and a switched-capacitor CMFB. A cascode bias generator
runs from a 10 uA reference, and a non-overlapping clock generator makes
every switch phase from one bench clock. The IP comes as hand-written SPICE,
a drawn OTA and CMFB core, and a real-number SystemVerilog model of the stage.

## Block diagram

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

| block | cell | view |
|---|---|---|
| OTA | tusvin_ota | spice/ota.spice, drawn by layout/core.py |
| SC CMFB | tusvin_cmfb | spice/cmfb.spice, drawn by layout/core.py |
| cascode bias generator | tusvin_bias | spice/bias.spice |
| transmission gate | tusvin_tgate | spice/tgate.spice |
| clock generator | tusvin_clkgen | spice/clkgen.spice |
| stage top | tusvin_stage | spice/stage.spice |
| stage model | tusvin_stage | model/tusvin_stage.sv |

## Pins of tusvin_stage

| pin | direction | description |
|---|---|---|
| vinp, vinn | input | differential input, sampled at the end of phase 1 (clk high) |
| outp, outn | output | differential output, valid at the end of phase 2; loaded by the next stage's switch and Cs |
| vcm | input | common-mode reference, VDD/2, also the S2 and S3 reference |
| clk | input | bench clock, 50 MHz; high is phase 1 (sampling), low is phase 2 (integration) |
| iref | input | bias reference, 10 uA into the pin |
| vdd, vss | supply | 1.08 to 1.32 V |

The model has only clk, vinp, vinn, outp and outn, as reals.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency | | 50 | 70 (stretch) | MHz |
| reference current iref | | 10 | | uA |
| vcm | | VDD/2 | | V |
| differential input step, unity gain | | | 0.8 | V |

The corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C), with the kit's
resistor, capacitor and bipolar corners worst-case at ss and best-case at ff.

## Electrical characteristics

Every figure below is at the four corners, with min and max taken over them and
typ at tt. The source column names the run:

- **R1** is the stage's sign-off inside `.ci/run` on a clean clone of commit
  8b3f140 (2026-12-27), `signoff run signoff/tusvin.toml`, whose spec check
  ran every bench at the four corners and the settle bench over 10 fixed
  seeds at tt: the whole stage with the OTA and the CMFB extracted from their
  drawn layouts (Magic, wiring capacitance) and the other cells from their
  schematics. The rows that it misses are listed in signoff/pending.
- **R2** is `make plots JOBS=8` on commit b7a963f, whose circuit and benches are those
  of 8b3f140, extracted core, for the plots.

| characteristic | condition | min | typ | max | limit | state | source |
|---|---|---|---|---|---|---|---|
| integrator gain (settle.gain) | 0.8 V step, stretched period | 0.976 | 0.995 | 0.998 | 0.95 to 1.05 | met | R1, extracted |
| settling error at 50 MS/s (%) | end of phase 2 | 0.013 | 0.162 | 2.01 | at most 0.2 | **unmet** at ss_cold and ss_hot | R1, extracted |
| settling error, last 1 ns (%) | 50 MS/s | 0.113 | 0.454 | 2.55 | at most 0.2 (own row) | **unmet** | R1, extracted |
| settling error at 70 MS/s (%) | stretch row | 0.102 | 1.29 | 4.16 | at most 0.2 | printed | R1, extracted |
| settling with mismatch (%) | 10 seeds at tt | 0.003 | | 0.419 | at most 0.2 | **unmet** | R1, extracted |
| slewing to 10% error (ns) | after p2 starts | 2.82 | 3.57 | 4.62 | | | R1, extracted |
| OTA DC gain (dB) | held phase 2, zero output | 61.2 | 64.4 | 67.1 | at least 60 | met | R1, extracted |
| loop phase margin (deg) | phase 2, next stage as load | 80.5 | 84.5 | 91.0 | at least 55 | met | R1, extracted |
| loop crossover (MHz) | zero output | 108 | 132 | 163 | | | R1, extracted |
| loop phase margin at full output (deg) | 0.8 V differential | 80.9 | 93.9 | 129.0 | at least 55 (own row) | met | R1, extracted |
| output common mode error (mV) | every phase end of the step run and of a sequence of held and consecutive full-scale steps of both signs | 8.2 | 8.2 | 16.7 | at most 20 | met | R1, extracted |
| output common mode with mismatch (mV) | 10 seeds at tt, the same phase ends | 5.9 | | 20.7 | at most 20 | **unmet** | R1, extracted |
| common-mode start-up (cycles) | supply ramp, capacitors discharged | 10.5 | 11.0 | 16.5 | at most 20 | met | R1, extracted |
| input-referred noise at 1 MHz (nV/rtHz) | .noise estimate, phase 2 held | 32.2 | 36.3 | 43.4 | at most 20 | **unmet, out of reach** | R1, extracted |
| supply power (mW) | 50 MS/s, bias and clock included | | 1.207 | | at most 1.3 at tt | met | R1, extracted |
| switch on-resistance at mid-supply (Ohm) | one gate | 164 | 303 | 812 | at most 1000 (own row) | met | R1, schematic switch |
| clock non-overlap (ps) | | 184 | 269 | 417 | 150 to 350 (own row) | **unmet** | R1, schematic clock generator |
| model agreement (mV) | end of phase 2 after the step | 0.17 | 0.41 | 0.68 | at most 2 | met | R1, extracted |
| slew rate, phase 2 held (V/us) | model bench | 209 | 272 | 335 | at least 170 (own row) | met | R1, extracted |
| OTA gain at 0.1 V output in the stage (dB) | model bench, phase 2 held | 61.2 | 64.4 | 67.1 | at least 60 (own row) | met | R1, extracted |
| OTA input that holds 0.8 V of output (mV) | model bench, phase 2 held | 0.43 | 0.93 | 7.12 | | | R1, extracted |
| closed-loop time constant at full output (ns) | model bench | 0.83 | 1.44 | 2.26 | | | R1, extracted |
| feedback factor in phase 2 | model bench | 0.246 | 0.268 | 0.288 | | | R1, extracted |

The output common mode error holds at the eleven crossings of the
specification's ranges too: at most 15.4 mV (ss, 1.08 V, -20 C with best-case
passives), and 7.7 and 10.6 mV at ff, 1.08 V, -20 C and ss, 1.32 V, -20 C
(`make crossings` on 8b3f140, extracted core).

### Integrator leakage

With a finite gain the integrator is slightly lossy. With no input, each
integration phase moves a held output by the OTA input that holds it times
Cs/Cf (1.0 here), so while the stage holds 0.8 V it loses that share every
cycle, a pole at 1 minus the share. From the model bench's gain curve in R1
(extracted core):

| corner | OTA input at 0.8 V | leakage per cycle at 0.8 V | pole |
|---|---|---|---|
| tt | 0.93 mV | 0.12% | 0.9988 |
| ss_cold | 2.12 mV | 0.27% | 0.9973 |
| ss_hot | 7.12 mV | 0.89% | 0.9911 |
| ff_cold | 0.43 mV | 0.053% | 0.9995 |

At smaller outputs the gain is higher and the loss smaller (0.1 V needs
0.06 mV of input at tt, about 64 dB).

### Open rows

The noise row is out of reach at 1.3 mW. The thermal noise of the pair, the top
sources and the sinks of the folded cascode alone comes to about 24 nV/rtHz at
the stage input, because the 1.08 V supply leaves the sources in weak
inversion and the noise gain from the OTA pins to the input is about 2.6. Its
best figure is 32.1 nV/rtHz (ss_cold, on 0524cbe, and 32.2 in R1), and the
three attempts at it are in the design note Attempts at unmet rows. The
settling row is open at ss_cold and ss_hot, and settling_window at every
corner but ff_cold: at 1.08 V the common mode dips during the step and the
gain near the end of the swing depends on it (see the design note Stage
model), and the next step is a change of the architecture. The open rows
with their reasons are listed in signoff/pending.

## Plots

The plots below are generated files, redrawn by `make plots` with doc/plots.py
from the runs named in each caption (R2).

![step response](plot_step.png)

![loop gain](plot_loop.png)

![noise](plot_noise.png)

![start-up](plot_startup.png)

The drawn core (`make layout-png`):

![OTA layout](layout_tusvin_ota.png)

![CMFB layout](layout_tusvin_cmfb.png)

## Porting note

The stage ports the SC CMFB folded-cascode OTA of H. Daoud, S. Bennour,
S. BenSalem and M. Loulou, "Low Power SC CMFB Folded Cascode OTA
Optimization" (IEEE, 2008), a 0.35 um design at 1.8 V with 82.9 dB of DC
gain, 526 MHz unity-gain frequency into 0.1 pF, 560 V/us and 1.19 mW (its
Tables II to IV), and its SC integrator with Cs = 0.5 pF and Cf = 1 pF
(Section III).

Headroom is what the port costs most. At 1.08 V, with each output 0.4 V from
a 0.54 V common mode, every stack of the folded cascode has about 0.14 V left
per device. The top sources and sinks must stay saturated with about 0.1 V
across them, so they run at high gm/ID, in weak inversion, where a small
overdrive is enough. A plain cascode would then lose its gain as soon as the
output moves. We regulate every cascode with a single-transistor
amplifier instead, which holds the DC gain above 60 dB at ss_hot. The price is
that the regulating loops are slower than the main loop (0.37 to 0.63 of its
crossover), which leaves slow settling components.

Every device was sized from gm/ID tables that sizing/gmid.py makes from the
kit's own models at each corner (see the sizing tables' README), not from
square-law hand formulas. The tables also showed that the sg13_lv NMOS threshold moves
with finger width, so every NMOS on one bias line has the same finger width.

The capacitors are smaller. Cs = Cf = 300 fF of MIM (14.1 x 14.1 um) against
the reference's 0.5 and 1 pF, with a unity integrator gain instead of 0.5. Smaller capacitors
make the OTA's own input capacitance count: the summing node carries about
1.5 to 2.1 times Cf, so the feedback factor is only 0.25 to 0.29 (R1).
