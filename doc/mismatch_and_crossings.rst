Mismatch and crossings
======================

Two runs sit outside CI because they take too long for it. ``make mc`` runs
the settle bench over 200 fixed seeds at tt, and ``make crossings`` runs each
block's bench at the corners where the specification's ranges cross. Both
ran again on 2026-12-26 on commit faf16f4, whose circuit is the committed one
(the same as on 118ec22, the last time they ran). Since then the settle bench
goes on to the end of the phase 1 after the step, so its common-mode figures
take one more phase end, and it has two more rows (settling_cm_step and
settling_vbc_step).

Crossings
---------

``make crossings JOBS=2`` (30 minutes on two cores, beside other runs,
extracted OTA and CMFB) runs the tgate, clkgen, ota, loop, probe, startup and
settle benches at the four corners of signoff/extra/crossings.toml:

============  =======  ======  =====  =========
Corner        Devices  VDD     Temp   Passives
============  =======  ======  =====  =========
ff_low_hot    ff       1.08 V  85 C   bcs
ss_high_cold  ss       1.32 V  -20 C  wcs
ss_bcs        ss       1.08 V  -20 C  bcs
ff_wcs        ff       1.32 V  -20 C  wcs
============  =======  ======  =====  =========

Every block keeps working at every crossing. The rows that miss are those
that also miss at the locked corners, and the figures follow the supply and
temperature more than the process:

======================================  ============  ============  ========  ========
Figure                                  ff_low_hot    ss_high_cold  ss_bcs    ff_wcs
======================================  ============  ============  ========  ========
settling at 50 MS/s (%), limit 0.2      1.29          0.203         0.725     0.168
settling_window (%), limit 0.2          1.37          0.222         0.725     0.288
slewing to 10% (ns)                     3.72          3.54          4.16      3.00
integration (settle.gain)               0.972         0.997         0.991     0.998
output_cm (mV), limit 20                15.6          9.9           17.4      9.9
settling_cm_step (mV), limit 2          4.24          8.44          17.7      3.39
settling_vbc_step (mV), limit 1         1.08          0.92          0.70      1.11
cm_startup (cycles), limit 20           10.0          10.0          15.0      8.5
dc_gain (dB), limit 60                  60.5          67.9          64.4      67.1
phase_margin (deg)                      84.6          84.9          88.9      81.4
loop at full output, fc (MHz)           80.4          146           103       157
loop at full output, gain (dB)          8.2           48.8          14.4      46.8
phase_margin_full_output (deg)          111.4         83.2          95.7      81.1
cmfb_phase_margin (deg)                 71.0          63.0          62.0      67.7
======================================  ============  ============  ========  ========

The regulating loops keep 62.0 to 69.4 deg at zero output and 62.5 to
70.4 deg at full output, the CMFB in its sampling phase 72.5 to 75.2 deg,
and the two loops of the replica 74.8 to 81.8 deg. Their crossover ratios at
zero output (0.44 to 0.67) stay as short of 1.5 as at the locked corners. At
full output the NMOS-side loop crosses at 0.23 (ff_low_hot) to 0.74 times
the main loop, and the PMOS-side loop on the high output has no crossover at
the two 1.08 V crossings, as at ss_cold and ss_hot. The switches keep at most
812 Ohm at mid-supply (1325 Ohm over the input range, ss_bcs), and the clock
generator gives 184 to 404 ps between phases and 102 to 233 ps of lead on
each early phase. The supply power is 1.41 mW at ff_wcs, where the
specification does not judge it.

The supply decides the settling. ff_low_hot, fast devices at 1.08 V and 85 C,
misses about as far as ss_hot (1.27%), because at 1.08 V the outputs at the
step's end leave the output stacks near triode and the loop keeps 8.2 dB of
gain at full output. At 1.32 V even slow devices at -20 C come within 0.003%
of the limit. The same cause is behind the settling rows in signoff/pending,
and the crossings add no new case. dc_gain has only 0.5 dB to spare at
ff_low_hot.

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
