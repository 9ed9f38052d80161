Stage model
===========

model/tusvin_stage.sv is a real-number model of one stage for Icarus. A
second-order modulator will close its loop around two instances, so the model
has only the ports clk, vinp, vinn, outp and outn and keeps all of its state
in the instance. The clock is high in the sampling phase and low in the
integration phase, as the bench clock of the transistor stage.

How it works
------------

The differential input is taken T_SAMPLE_NS after clk falls. At the start of
the integration phase, T_INT_START_NS after that edge, the output v heads for
the charge-conservation target vt of the phase:

.. code-block:: text

   vt + vid(vt) / beta = v0 + vid(v0) (1 + Cp/Cf) + (Cs/Cf) s,   beta = 1 / (1 + Cs/Cf + Cp/Cf)

where v0 is the output at the start, s the sampled input and vid(v) the OTA
input that holds the output at v. vid comes from the gain table, so the static
error grows toward the ends of the swing. The output first moves at the slew
rate until the error is within SR tau, then settles as

.. code-block:: text

   v(t) = vt - e1 ((1 - a) exp(-(t - t1) / tau) + a exp(-(t - t1) / tau_slow))

from the end of slewing t1 and its error e1, and it freezes T_INT_END_NS after
clk rises. The outputs are VCM_V plus and minus v/2, and they sit at VCM_V
until the first integration.

Parameters and where they come from
-----------------------------------

The model bench (benches/model.py, a command bench in signoff/tusvin.toml)
takes every parameter from block runs at the corner that signoff gives it, on
the netlist that signoff supplies (the extracted OTA and CMFB). One ngspice run
of the stage's blocks with the integration phase held (benches/held_phase.inc
followed by benches/model_blocks.inc) gives all of them.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - parameter
     - block run
   * - T_SAMPLE_NS, T_INT_START_NS, T_INT_END_NS
     - the running clock of the held-phase transient: p1e falling through half
       the supply, p2e rising through half the supply, and p2e falling through
       90% of the supply, where the measurements take a phase end
   * - CS_OVER_CF, CP_OVER_CF
     - Cs over Cf from the plate areas in tusvin_stage_caps (spice/stage.spice),
       the cell that the held-phase run instantiates, and Cp from the
       feedback factor, the OTA input over the output at 10 MHz with the loop
       driven at the OTA outputs
   * - GAIN_VID_1 to GAIN_VID_12
     - a DC sweep with the CMFB active. The CMFB's C1 sources move the outputs
       in 0.1 V steps from 0.1 V to 0.9 V differential, and secant steps on
       the Cf sources trim the input until the C1 loop carries no differential
       current, so the OTA alone holds each level. A level that does not
       converge ends the table there. A level of -0.8 V is printed against its
       twin as gain_asymmetry.
   * - TAU_NS
     - the Tian loop gain with the outputs held at 0.8 V differential, where
       the last part of settling happens, turned into the closed loop
       T/(1+T), whose -3 dB frequency gives tau
   * - SLEW_V_PER_US
     - a held-phase step: the clock stays in the integration phase and the S2
       references step by 0.8 V and back. The slope between 20% and 50% of each
       transition, after the switch-edge kick, averaged over both directions.
   * - SLOW_SHARE, SLOW_TAU_NS
     - the same held-phase step, one integration phase after its edge and
       1 ns before it ends. The slow term decays between the two with
       tau_slow, and its share makes the model's output one phase after the
       edge equal that of the held step. The share is negative where the
       output overshoots and then returns (as at ss_hot in attempt 5 of the
       attempts note), and zero where both errors stay within 1 mV, half the model row.
       Where the stage's fast part settles sooner than the model's single
       pole, the part left for the slow term one phase after the edge can be
       smaller than the error 1 ns before the end, although the error itself
       decays (0.39 mV against 2.41 mV at ss_cold in attempt 7 of the attempts
       note, section Output common mode after a return from full scale).
       tau_slow then comes from the two errors themselves, so the slow term
       hardly decays within a phase. An error that grows between the two
       stops the bench.

The bench then runs the whole stage's step as the settle bench does (0.8 V
differential at 50 MS/s, benches/step_stage.inc and benches/model_step.inc),
runs the model with the same clock and input in Icarus through
model/tusvin_stage_step.sv, and prints the difference of the differential
output at every integration-phase end after the step as model.error_mv.
Nothing is taken from that stage step.

Agreement with the transistors
------------------------------

The model bench at the four corners, in the stage's sign-off inside
``.ci/run`` on a clean clone of commit 8b3f140 (the run that the README's
results come from), with the OTA and CMFB extracted from their layouts, gave:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - model.error_mv (limit 2 mV)
     - 0.41
     - 0.26
     - 0.68
     - 0.17
   * - transistor output at the phase end (V)
     - 0.79481
     - 0.78509
     - 0.76443
     - 0.79844
   * - model output at the phase end (V)
     - 0.79522
     - 0.78482
     - 0.76375
     - 0.79827
   * - gain at 0.1 V output (dB)
     - 64.4
     - 64.4
     - 61.2
     - 67.1
   * - OTA input that holds 0.8 V (mV)
     - 0.93
     - 2.12
     - 7.12
     - 0.43
   * - feedback factor
     - 0.268
     - 0.286
     - 0.288
     - 0.246
   * - tau at full output (ns)
     - 1.44
     - 1.36
     - 2.26
     - 0.83
   * - slew rate (V/us)
     - 272
     - 213
     - 209
     - 335
   * - slow share, slow tau (ns)
     - 0 (no slow term)
     - 0.052, 8.7
     - 0.0081, 37
     - 0 (no slow term)

The held step's error falls from 17.2 mV one phase after the edge to 2.0 mV
1 ns before its end at ss_hot, and from 8.3 to 1.2 mV at ss_cold (the same
run).

For the CI time the gain sweep later moved to 0.1 V steps with one negative
level, and its operating points now go straight to source stepping, since gmin
stepping failed at every level. With the tree of commit 245bfd3 (``signoff sim
signoff/tusvin.toml model --corner tt``, and again with ``--corner ss_hot``, on
the same extracted core) the bench took 164 s at tt and 163 s at ss_hot on one
core each, against 383 s and 579 s in the CI run on ba2db92. model.error_mv
came out 0.98 mV at tt and 0.80 mV at ss_hot, as in the run of 5041bd7 before it. The gain
at zero output is now read at 0.1 V, which gives 61.4 dB at ss_hot against
61.7 dB at 0.05 V.

In the CI run on eb9ac3f (``.ci/run`` on a clean clone, 35 minutes) the bench
took 583 s at ss_cold against 314 to 343 s at the other corners, and 480 s
against 220 to 286 s on the cascodes_minimum_length copy. Its logs show why.
Two points of the gain sweep at ss_cold (0.1 V and 0.7 V) failed their
stepping, and ngspice then ran its transient operating point (10 us) before it
gave up: 76 s and 92 s in a copy of the deck timed point by point, where the
retry from a fresh netlist then took 4 s each. The sweep now deselects that
last fallback (``optran`` with a zero step) and keeps the rest of its stepping;
the retries and every run after the sweep keep ngspice's own settings. The
same logs show that a reset sets gmin stepping on again: at ss_cold the points
after the first retry came by dynamic gmin stepping, and at tt, where no point
was retried, by source stepping. With ``signoff sim signoff/tusvin.toml model
--corner ss_cold,tt`` on the same extracted core, clean and on the
cascodes_minimum_length copy (four runs side by side), every figure that the
bench prints came out as in the CI run to the last digit, and the bench took
400 s at ss_cold against 300 s at tt (362 s and 322 s on the faulty copy). The
other corners never reached the transient operating point in the CI run.
For a while (08b521e) the bench also ran the block runs and the transistor
step side by side, since neither reads the other: with ``signoff sim
signoff/tusvin.toml model --corner tt,ss_cold -j 2`` both corners took 3m55s
together, every figure as in the CI run on b90e09b. In CI it did harm. Where
the block runs stop the bench, as on the tail_bias_halved_slew copy, the step
ran on to its end, 263 to 290 s a corner against 44 to 61 s, and the extra
processes slowed the other faults' runs: faults took 850 s and ``.ci/run``
36m22s on a clean clone of 08b521e. The two run one after the other again.

Why the model has a slow term
-----------------------------

Slewing and one time constant alone put the model 3.6 mV above the
transistors at the end of the phase at tt on the schematic (0.7960 V against
0.7924 V), although the closed loop at full output settles with tau = 1.2 ns
and leaves only 0.45 mV after 8 ns. The stage's own final value, from the
settle bench's stretched reference, is 0.7961 V. The missing millivolts are the
output common mode. During slewing it falls by 14 mV (0.607 V to 0.592 V at
tt in the settle bench's reference run, extracted, run of 118ec22), and the
CMFB restores it over the next 10 to 20 ns. Near the end of the swing the gain
depends steeply on the common mode, because the low output sits at about
0.19 V, where the NMOS cascode stack is close to triode. As the common mode
comes back the differential output rises by another 4 mV, long after a
50 MS/s phase has ended. The held-phase step shows a common-mode dip below its
final value and the same slow rise of the differential output, so the slow
term is taken from it. At the slow corners the error of the held step even
grows for a while after the first phase, as the common mode overshoots, which
is why the slow time constants there are long.

This also says where the settling error goes. By the model's parameters, the
differential loop leaves about 0.08% of the step at the phase end at tt and
0.4% at ss_hot, while the slow term leaves about 0.6% and 0.85%, against the
DC target. Most of the settling error is therefore the common-mode dip of the
step acting on the gain near the end of the swing (design review finding V4),
and a faster or better-balanced common-mode loop is the lever that this points
to.

Known limits
------------

The target comes from the DC sweep, in which the CMFB holds the common mode
near its reference. In clocked operation the stage holds a lower value one
cycle after the step (0.1 mV lower at tt and 1.4 mV lower at ss_hot on the
schematic, in the model bench's transistor step run to 101 ns during its
development), because the common mode settles in a different place. The bench compares the phase ends within the settle
bench's window, which holds one integration phase after the step.

Failures on the way
-------------------

- An odd polynomial of the output up to the seventh power could not follow the
  gain curve's knee (vid grows 4 times from 0.8 V to 0.9 V at tt, and 10 times
  from 0.6 V to 0.8 V at ss_hot), and the least-squares fit came out with a
  negative slope at zero output. The model now takes the sweep as a table and
  interpolates vid / v in its logarithm.
- One secant step per level, as the ota bench uses at 0.8 V, left 0.43 uA in
  the C1 loop at 0.9 V at ss_hot. The sweep now iterates up to eight times.
- Icarus cannot hand a string parameter down to an instance, so the step top
  first took the gain table as a macro holding a string, which the model split
  into numbers itself. Icarus takes no array parameter either, so the table is
  now twelve real parameters, GAIN_VID_1 to GAIN_VID_12, the input that holds
  1 to 12 grid steps of output, with zero for an unused entry.
