Planted faults
==============

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of
the project, as a [[fault]] entry of signoff/tusvin.toml or signoff/core.toml.
Each patch begins by saying that it is a deliberate test bug. The figures below
come from the whole ``signoff run signoff/tusvin.toml --release -j 3`` on
commit faf16f4, extracted core, except the missing via, which
signoff/core.toml runs. A fault reruns its row at every corner of the row.

.. list-table::
   :header-rows: 1
   :widths: 22 30 18 30

   * - fault
     - slip
     - row
     - result
   * - tail_bias_halved
     - the vbn diode in tusvin_bias drawn with two 6 um fingers, so every
       device on vbn (tail and sinks) carries half its current
     - output_cm
     - caught, 455 to 509 mV over the four corners
   * - tail_bias_halved_slew
     - the same patch
     - model_slew_rate
     - missed, listed in signoff/pending
   * - cascodes_minimum_length
     - both cascode pairs of tusvin_ota drawn at 0.13 um (0.3 um PMOS and
       0.5 um NMOS in the design), the layout drawn again from that netlist
     - model_gain
     - caught, 55.1, 52.1, 50.2 and 58.3 dB at tt, ss_cold, ss_hot and
       ff_cold (limit 60)
   * - cmfb_references_swapped
     - vcm and vbc exchanged at the CMFB instance in spice/stage.spice
     - output_cm
     - caught, 54 to 473 mV
   * - early_phases_swapped
     - p1e and p2e (and their complements) exchanged at the clock generator
       instance, so the stage integrates -vin
     - integration_typical
     - caught, gain -0.995 at tt; the gain was -0.976 to -0.998 at the four
       corners in an earlier run (4c54514), so the typical row alone, one
       settle run, shows it
   * - missing_via
     - a via dropped on the cascode bias line in layout/core.py
     - lvs
     - caught (signoff/core.toml)

Why the slew entry misses
-------------------------

The plan expected the halved tail to show as a halved slew rate. In this bias
generator the tail and the sinks mirror the same vbn diode, so the slip halves
both, while the top sources keep their current. The vcmfb devices cannot take
away enough current, and the outputs go to about 1.1 V. The model bench then
stops at the held operating point check of held_phase.inc (the operating point
lies 0.04 V from the end of the phase) before it measures a slew rate, and
signoff takes a bench that stops as no catch. We did not weaken that check or
the bench to let a broken stage through. The slip is caught by its output_cm
entry, and the slew entry stays in the configuration as a listed miss.

We also tried a slip that halves the tail alone: the OTA's tail drawn with 13
of its 26 fingers in spice/ota.spice, and the layout drawn again from it. With
the model bench at tt and at ss_hot on that copy (``signoff sim
signoff/tusvin.toml model --corner tt``, then ``--corner ss_hot``, tree of
commit de9a6f3 with the patch), the stage fails in the same way. The top
sources then carry 72 uA a side more than the tail and sinks take, which is
more than the vcmfb devices can give up, so the outputs sit 86 mV above VDD/2
at tt and 107 mV above it at ss_hot. At tt the held step's error grows instead
of decaying, and the bench stops at the slow-term fit. At ss_hot the held
operating point lies 2.6 mV from the end of the phase, and the bench stops at
that check. In this stage the tail current is tied to the common-mode balance,
so no slip of the tail alone leaves a working stage with a lower slew rate. The
trial was not added as an entry, because it misses for the same reason as the
listed one.

The model fault
---------------

The model bench takes its gain curve from a DC sweep of the stage with the
integration phase held, and the project row model_gain asks for 60 dB at the
first level of that curve (0.1 V differential) at every corner. The clean core
gives 61.4 dB at ss_hot and 64.4 to 67.3 dB elsewhere. A slip of the OTA's
devices has to take ff_cold, the corner with the most gain, under 60 dB while
leaving a stage that the bench can still measure at ss_hot, the corner with
the least.

Slips of the level devices in tusvin_bias move the folding nodes or the sink
drains, and they reach ss_hot long before ff_cold. With the load diode of the
PMOS-side amplifiers at 3 um instead of 1 um the tops keep 0.062 V at ff_cold
and the gain there falls to 58.6 dB (ota bench), but at tt and ss_hot the
model bench stops at its held operating point and at its slow-term fit. The
load diode of the NMOS-side amplifiers at 4 to 8 um does the same on the sinks
(ss_hot 57.3 dB at 4 um, ff_cold still 60.6 dB at 6 um). A slip of the
cascodes' length lowers each cascode's intrinsic gain instead, by about the
same number of dB at every corner. One pair at 0.13 um took about 6 dB off
(58.8 dB at tt, 61.3 dB at ff_cold), so the fault draws both pairs there.
These trials ran with `signoff sim signoff/tusvin.toml ota` and `model` on
patched copies, schematic and extracted, on 2026-12-26.

Two changes to the model bench came with the fault. Its zero-output point is
taken again with ngspice's default gmin stepping when it fails without, since
ten fixed gmin steps also failed on the faulty copy at ss_cold. And a held
step whose slow error stays within 1 mV now has no slow term, where the floor
was 0.1 mV: at ff_cold the faulty copy's error grew from 0.11 to 0.60 mV,
which the model cannot follow, and what is left below the floor shows in
model.error_mv. Neither change moves a clean figure. The clean core's
zero-output point converged without the retry at every corner, and its held
step starts with 1.5 mV (ff_cold) to 10.1 mV (ss_hot) of error (model bench
at the four corners on 2026-12-26, extracted core).
