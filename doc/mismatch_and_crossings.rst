Mismatch and crossings
======================

Two runs sit outside CI because they take too long for it. ``make mc`` runs
the settle bench over 200 fixed seeds at tt, and ``make crossings`` runs each
block's bench at the corners where the specification's ranges cross.
``make crossings`` ran again on 2026-12-27 on commit 0524cbe, whose settle
bench has the 50 MS/s run that takes the output to full scale of both signs
and back, and whose bias generator holds vrp, vrn and vbc on gate capacitors
(attempts note, Output common mode after a return from full scale).
``make mc`` was not run again on that commit: its 200-seed figures below are
from the tree of 8da9eb9, before the return run and before the change of the
bias generator, so they leave out the phase ends after a return.

Crossings
---------

``make crossings JOBS=8`` (19 minutes on eight cores, extracted OTA and
CMFB, commit 0524cbe) runs the tgate, clkgen, ota, loop, probe, startup and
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
that also miss at the locked corners, and settling_vbc_step, which is met at
the locked corners:

======================================  ============  ============  ============  ============
Figure                                  ff_low_hot    ss_high_cold  ss_bcs        ff_wcs
======================================  ============  ============  ============  ============
settling at 50 MS/s (%), limit 0.2      0.740         0.102         0.386         0.092
settling_window (%), limit 0.2          0.914         0.121         0.487         0.211
slewing to 10% (ns)                     3.77          3.54          4.18          3.02
integration (settle.gain)               0.972         0.997         0.991         0.998
output_cm (mV), limit 20                15.1          19.1          14.3          13.4
phase ends, lowest, highest (mV)        -13.5, 15.1   -7.4, 19.1    -13.8, 14.3   -10.8, 13.4
settling_cm_step (mV), limit 2          3.74          8.09          16.4          6.56
settling_vbc_step (mV), limit 1         0.87          1.33          0.62          1.09
cm_startup (cycles), limit 20           9.5           10.0          15.5          7.5
dc_gain (dB), limit 60                  60.5          67.9          64.4          67.1
phase_margin (deg)                      84.5          84.7          88.7          81.3
loop at full output, fc (MHz)           67.2          146           95.3          157
loop at full output, gain (dB)          8.4           49.1          15.7          47.1
phase_margin_full_output (deg)          115.2         83.1          97.7          81.1
cmfb_phase_margin (deg)                 86.9          80.7          68.0          87.2
======================================  ============  ============  ============  ============

output_cm is taken at every phase end of the 50 MS/s step run and of a
sequence that takes the output to full scale of both signs and back, as at
the locked corners. It is met at every crossing, with the least room at
ss_high_cold: 19.1 mV at the p1 end after the step from zero to -0.8 V and
18.5 mV at the one after the step to +0.8 V, where the phase ends after the
returns stay at 13.5 mV or less. At ff_low_hot, the crossing of ff, 1.08 V
and 85 C, the same return sequence on the circuit of 2dba973 gave 40.3 mV,
as reported with the fault; that run was not repeated with this bench.
The regulating loops keep
82.5 to 105.6 deg at zero output and the NMOS-side loop 76.7 to 88.4 deg at
full output, the CMFB in its sampling phase 86.0 to 96.5 deg, and the two
loops of the replica 78.9 to 86.6 deg. Their crossover ratios at zero output
(0.37 to 0.64) stay as short of 1.5 as at the locked corners. At full output
the NMOS-side loop crosses at 0.26 (ff_low_hot) to 0.71 times the main loop,
and the PMOS-side loop on the high output has no crossover at the two 1.08 V
crossings, as at ss_cold and ss_hot. The switches keep at most 812 Ohm at
mid-supply (1325 Ohm over the input range, ss_bcs), and the clock generator
gives 184 to 404 ps between phases and 102 to 233 ps of lead on each early
phase. The supply power is 1.41 mW at ff_wcs, where the specification does
not judge it.

The supply decides the settling. ff_low_hot, fast devices at 1.08 V and 85 C,
misses most, because at 1.08 V the outputs at the step's end leave the output
stacks near triode and the loop keeps 8.4 dB of gain at full output. At
1.32 V settling is met at both crossings (0.102 and 0.092%), and the
last-nanosecond window misses by 0.011% at ff_wcs. The same
cause is behind the settling rows in signoff/pending, and the crossings add
no new case. dc_gain has only 0.5 dB to spare at ff_low_hot. settling_vbc_step
misses at the two 1.32 V crossings (1.33 and 1.09 mV), as it did at ff_low_hot
and ff_wcs (1.08 and 1.11 mV) in the crossings run on faf16f4.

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
