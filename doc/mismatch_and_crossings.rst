Mismatch and crossings
======================

Two runs sit outside CI because they take too long for it. ``make mc`` runs
the settle bench over 200 fixed seeds at tt, and ``make crossings`` runs each
block's bench at the corners where the specification's ranges cross.
``make crossings`` ran on 2026-12-27 on commit 8b3f140, whose settle bench
takes the output through held and consecutive full-scale steps of both signs
and whose vrp replica sits at four thirds of an amplifier (attempts note,
Output common mode after consecutive full-scale steps). ``make mc`` was not
run again: its 200-seed figures below are from the tree of 8da9eb9, before
the return run and before every change of the bias generator since, so they
leave out the phase ends after a return.

Crossings
---------

``make crossings JOBS=8`` (19 minutes on eight cores, extracted OTA and
CMFB, commit 8b3f140) runs the tgate, clkgen, ota, loop, probe, startup and
settle benches at the eleven corners of signoff/extra/crossings.toml. With
the four locked corners they take every corner of the supply and temperature
ranges with tt, ss and ff devices, each with its own passives, and ss and ff
at -20 C with the other side's passives:

============  =======  ======  =====  =========
Corner        Devices  VDD     Temp   Passives
============  =======  ======  =====  =========
ff_low_hot    ff       1.08 V  85 C   bcs
ff_low_cold   ff       1.08 V  -20 C  bcs
ff_high_hot   ff       1.32 V  85 C   bcs
ff_wcs        ff       1.32 V  -20 C  wcs
ss_bcs        ss       1.08 V  -20 C  bcs
ss_high_cold  ss       1.32 V  -20 C  wcs
ss_high_hot   ss       1.32 V  85 C   wcs
tt_low_cold   tt       1.08 V  -20 C  typical
tt_low_hot    tt       1.08 V  85 C   typical
tt_high_cold  tt       1.32 V  -20 C  typical
tt_high_hot   tt       1.32 V  85 C   typical
============  =======  ======  =====  =========

Every block keeps working at every crossing, and output_cm and
settling_vbc_step are met at all of them. The rows that miss are those that
also miss at the locked corners:

============  ========  =======  =========  ================  =======  =======  =======  ======  =====
Corner        settling  window   output_cm  phase ends        cm_step  vbc      start-up dc_gain PM
              (%)       (%)      (mV)       (mV)              (mV)     (mV)     (cycles) (dB)    (deg)
============  ========  =======  =========  ================  =======  =======  =======  ======  =====
ff_low_hot    1.42      1.87     10.5       -9.0, +10.5       1.94     0.12     10.5     60.5    84.5
ff_low_cold   0.504     0.824    7.7        -5.4, +7.7        1.27     0.04     11.0     63.8    83.7
ff_high_hot   0.013     0.255    7.4        -6.1, +7.4        0.53     0.01     10.0     63.8    82.4
ff_wcs        0.028     0.092    8.3        -7.4, +8.3        2.94     0.08     10.5     67.1    81.3
ss_bcs        0.868     1.20     15.4       -4.5, +15.4       7.11     0.24     16.0     64.4    88.7
ss_high_cold  0.027     0.129    10.6       -0.6, +10.6       1.23     0.12     12.0     67.9    84.7
ss_high_hot   0.156     0.454    9.5        -1.6, +9.5        1.44     0.05     11.5     64.6    85.5
tt_low_cold   0.786     1.14     9.0        -3.0, +9.0        1.72     0.44     12.0     64.0    86.6
tt_low_hot    1.62      2.08     13.4       -6.9, +13.4       1.66     0.20     11.0     60.8    86.7
tt_high_cold  0.021     0.077    9.8        -4.1, +9.8        2.42     0.06     11.0     67.4    82.2
tt_high_hot   0.057     0.309    8.6        -3.5, +8.6        0.27     0.01     10.5     64.1    83.6
============  ========  =======  =========  ================  =======  =======  =======  ======  =====

The columns are settling at 50 MS/s and settling_window (limit 0.2%),
output_cm (limit 20 mV) with the lowest and highest phase end, taken at
every phase end of the 50 MS/s step run and of the sequence of held and
consecutive full-scale steps as at the locked corners, settling_cm_step
(limit 2 mV), settling_vbc_step (limit 1 mV), cm_startup (limit 20 cycles),
dc_gain (limit 60 dB) and phase_margin (limit 55 deg). output_cm has the
least room at ss_bcs, 15.4 mV at the second p1 end after the held return
from -0.8 V, on a common mode that sits 11.4 mV high before the step, as at
ss_cold. At
ff_low_cold and ss_high_cold, where the circuit of 0524cbe gave 23.2 and
21.4 mV on this bench, the phase ends now stay within 7.7 and 10.6 mV.

The regulating loops keep 73.5 to 83.8 deg at zero output and the NMOS-side
loop 79.1 to 84.3 deg at full output, the CMFB 77.5 to 82.4 deg in its
integration phase and 88.3 to 102.2 deg in its sampling phase, and the two
loops of the replica 79.8 to 88.0 deg. In the sampling phase the PMOS-side
regulating loop crosses at 1.01 to 1.33 times the main loop at zero output
and the NMOS-side loop at 0.59 to 0.64, and at full output the NMOS-side
loop crosses at 0.39 (ff_low_hot) to 0.64. At full output the PMOS-side loop
on the high output keeps 75.0 to 80.6 deg at the six 1.32 V crossings and has
no crossover at the five 1.08 V crossings, as at ss_cold and ss_hot. The loop at full output keeps 8.4 dB of gain at ff_low_hot and 9.1 dB
at tt_low_hot. The switches keep at most 812 Ohm at mid-supply (1325 Ohm
over the input range, ss_bcs), and the clock generator gives 184 to 404 ps
between phases and 102 to 233 ps of lead on each early phase. The supply
power is 1.58 mW at ff_high_hot, where the specification does not judge it.

The supply decides the settling. Every 1.08 V crossing misses, most at
tt_low_hot (1.62%) and ff_low_hot (1.42%), because at 1.08 V the outputs at
the step's end leave the output stacks near triode. At 1.32 V settling is
met at all six crossings (0.013 to 0.156%), and settling_window at ff_wcs,
ss_high_cold and tt_high_cold. The same cause is behind the settling rows in
signoff/pending, and the crossings add no new case. dc_gain has only 0.5 dB
to spare at ff_low_hot and 0.8 dB at tt_low_hot.

Mismatch over 200 seeds
-----------------------

``make mc VIEW=--schematic JOBS=3`` ran the settle bench over its 200 fixed
seeds at tt on the schematic, in 126 minutes on three cores beside other
runs (tree of commit 8da9eb9). The same seeds on the extracted core would
take about two hours on eight cores and were not run. The locked rows keep
their 10 seeds, run on the extracted core in CI.

==========================================  =======  =====  ======  ======  ==============
Figure over 200 seeds                       mean     sd     least   most    over the limit
==========================================  =======  =====  ======  ======  ==============
settling at 50 MS/s (%), limit 0.2          0.481    0.072  0.309   0.652   200
settling_window (%), limit 0.2              0.551    0.099  0.342   0.820   200
output_cm, worst phase end (mV), limit 20   16.6     5.8    8.4     49.4    45
output common mode before the step (mV)     10.1     7.9    -9.3    45.5
settling_cm_step (mV), limit 2              9.49     1.42   5.46    15.4    200
settling_vbc_step (mV), limit 1             0.76     0.28   0.03    2.05    34
integration (settle.gain)                   0.995    0.003  0.986   1.005
slewing to 10% (ns)                         3.49     0.12   3.21    3.95
power (mW)                                  1.142    0.040  1.036   1.278
==========================================  =======  =====  ======  ======  ==============

The settling figures follow the nominal 0.48% and miss on every seed, as the
settling row does without mismatch. The output common mode misses its 20 mV
on 45 seeds of 200 (22.5%), 36 above vcm and 9 below, up to 49.4 mV on
seed 152. On 118ec22 the same seeds missed on 18 (9%), because the settle
bench then stopped at the step's phase end. It now goes on to the end of
the phase 1 after the step, which adds one more phase end to each seed.
The static part, the common mode before the step, is unchanged at 7.9 mV rms
about a mean of +10.1 mV, against the plan's 6 mV rms. It still comes from
the 1/14.3 replica behind vbc, whose devices mismatch independently of the
OTA's, and seed 152 has both the largest static part (45.5 mV) and the
largest vbc step (2.05 mV). In CI the tenth of the locked seeds reaches
20.7 mV on the extracted core, so output_cm_mismatch is open, and
output_cm_200_seeds stays in signoff/pending. A larger replica narrowed the
static spread in the 10-seed attempt (attempts note, mismatch table, line 4)
but did not move the worst of those seeds, so it was not kept. It has not
been run over the 200 seeds.
