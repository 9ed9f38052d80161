Planted faults
==============

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of
the project, as a [[fault]] entry of signoff/tusvin.toml or signoff/core.toml.
Each patch begins by saying that it is a deliberate test bug. The figures below
come from the whole ``signoff run signoff/tusvin.toml -j 5`` on commit 4c54514,
extracted core, except the missing via, which signoff/core.toml runs.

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
   * - cmfb_references_swapped
     - vcm and vbc exchanged at the CMFB instance in spice/stage.spice
     - output_cm
     - caught, 54 to 473 mV
   * - early_phases_swapped
     - p1e and p2e (and their complements) exchanged at the clock generator
       instance, so the stage integrates -vin
     - integration_typical
     - caught; the gain is -0.976 to -0.998 at the four corners, so the
       typical row alone, one settle run, shows it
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
