Attempts at unmet rows
======================

This note keeps every attempt at a row of the specification that the stage
does not meet yet, with the figure that each attempt gave and what limits it.
Figures come from the schematic unless a line says extracted. Each attempt ran in a copy of the project
with ``signoff sim CONFIG noise ota loop --corner tt --samples 0`` (and, for
the third, the ota and noise benches at ss_hot and the settle bench at tt),
on 2026-12-25. Attempts that
were not kept are not in the committed circuit.

Noise at 1 MHz
--------------

The limit is 20 nV/rtHz at the stage input. The noise bench splits the OTA's
share by device, referred to the OTA pins, and the noise gain from the OTA
pins to the stage input is 2.59 at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 14 28

   * - #
     - change
     - tt noise (nV/rtHz)
     - OTA pins (nV/rtHz)
     - other figures, and why it was or was not kept
   * - 1
     - First cut: tops 273/0.3 um (75%) and 84/0.3 um (25%), PMOS-side
       regulating amplifiers 3.2/0.13 um.
     - 39.2
     - 14.9
     - dc_gain 64.6 dB, phase margin 74.6 deg. Kept. The largest parts per
       side are the PMOS-side regulating amplifier (6.1, flicker 5.8) and the
       75% top source (5.9, flicker 4.2).
   * - 2
     - Top sources (75%) in weak inversion, 720/0.3 um, with every vbp
       device of the bias generator scaled to the same density.
     - 35.8
     - 13.6
     - dc_gain 65.7 dB, phase margin 71.9 deg, folding-node pole down from
       784 to 534 MHz. The tops' flicker noise fell but their thermal noise
       rose with gm/ID, so their share stayed at 5.8. Not kept: the lower
       folding-node pole costs settling at ss_hot for 3 nV/rtHz.
   * - 3
     - PMOS-side regulating amplifiers four times the area at the same
       length, 12.8/0.13 um, with the replicas (vrp and vbc) scaled alike.
     - 33.2
     - 12.6
     - The amplifier's share fell from 6.1 to 3.2, but at a lower VGS it has
       less drain voltage, so dc_gain fell from 60.8 to 59.5 dB at ss_hot (a
       met row), noise was 40.9 at ss_hot, and the settle bench gave 0.29%
       at 50 MS/s at tt against 0.16%. Not kept. The same amplifier at
       8/0.3 um gave 34.3 nV/rtHz and 55.8 dB at tt.

With both changes together the noise was 31.6 nV/rtHz at tt.

What limits the row is the thermal noise. Taking the flicker part out of each
device's share in the first cut leaves 9.4 nV/rtHz at the OTA pins, which is
24.3 nV/rtHz at the stage input before the switches add theirs. The pair, the
top sources and the sinks carry comparable gm, so each adds about as much as
the pair, and the noise gain of 2.6 comes from Cs = Cf with the pair's 0.24 pF
per side. To bring the thermal part alone to 19 nV/rtHz every gm would have to
grow by about 1.7 times at the same gm/ID, which is about 1.9 mW against the
power row's 1.3 mW. Lowering the tops' and sinks' gm/ID needs saturation
voltages that a 1.08 V supply does not leave. We therefore take the row as out
of reach for this architecture and power, and it stays printed as unmet.

The speed and common-mode rework did not raise the noise. On the extracted
core the committed circuit gives 36.3, 32.2, 43.4 and 33.0 nV/rtHz at tt,
ss_cold, ss_hot and ff_cold (whole ``signoff run signoff/tusvin.toml`` on
118ec22), against 39.2 and 50.1 at tt and ss_hot for the first cut. ``make
devices`` on the schematic of the same commit gives 35.3 nV/rtHz at tt and
splits the OTA's share by device group, per side at the OTA pins (noise gain
2.59):

======================  =======  ========  ========  ========
Group                   tt       ss_cold   ss_hot    ff_cold
======================  =======  ========  ========  ========
top sources             9.33     8.35      11.28     7.86
PMOS-side amplifiers    5.93     5.83      7.42      5.04
pair                    4.40     3.92      5.19      3.92
sinks                   4.40     4.14      5.39      3.64
NMOS-side amplifiers    4.33     4.11      5.76      3.32
cascodes                0.20     0.16      0.27      0.15
======================  =======  ========  ========  ========

The top sources now lead (9.3 nV/rtHz a side at tt, against 5.9 for the
larger top source alone in the first cut), and the regulating amplifiers
together give 7.3 against 7.1. The top sources' share has not been split
into its flicker and thermal parts.

Settling and output common mode over corners
--------------------------------------------

The attempts below ran in copies of the project with ``signoff sim
signoff/tusvin.toml BENCH --corner CORNER --samples 0`` on 2026-12-25,
mostly at tt and ss_hot, the corners that decide the rows. A dash means that
the attempt was not run at that corner. The first line is the first cut from
the CI run of d265f21, and the last line is the committed circuit, run at all
four corners. The settling figures are the error at the end of the
integration phase at 50 MS/s (settle.error_50_pct), the worst error over its
last nanosecond (settle.error_50_window_pct) and the output common mode at
the phase ends (settle.cm_error_mv).

.. list-table:: Settling at 50 MS/s (%), end of phase and worst over the last nanosecond
   :header-rows: 1
   :widths: 4 40 10 10 10 10 30

   * - #
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - other figures, and why it was or was not kept
   * - 1
     - First cut: 288 uA tail, tops 336 uA nominal (286 uA at ss_hot), cascodes
       240/0.5 um and 192/0.8 um, 40 uA in each regulating amplifier.
     - 0.159 (window 0.577)
     - 0.646
     - 2.33
     - 0.119
     - Slewing ends 5.8 ns after p2 starts at ss_hot. The tt figure is a zero
       crossing of a +0.95% overshoot.
   * - 2
     - Budget targets: tail 26 fingers (331 uA at tt), sinks 22 fingers so
       that the tops carry the tail plus 19%, 40% of the top on vcmfb,
       cascodes 180/0.3 um and 96/0.5 um, NMOS-side amplifiers at 20 uA.
     - 0.298 (window 0.465)
     - \-
     - 2.82 (window 3.41)
     - \-
     - Slewing 5.3 ns at ss_hot, loop crossover 97 MHz, gm_pole 343 MHz, but
       dc_gain 54.2 dB at ss_hot against its 60 dB row. Not kept.
   * - 3
     - 2 with the tops' drain level at 0.14 V and the sinks' at 0.128 V,
       PMOS cascode wells on their sources, NMOS-side amplifiers 17/0.8 um
       with 6.4/2 um loads.
     - \-
     - \-
     - 2.88 (window 3.07)
     - \-
     - dc_gain 60.3 dB, crossover 117.5 MHz, PMOS-side regulating loop
       103 MHz, slewing 4.5 ns, but the loop at full output crosses at 34 MHz
       with 4.9 dB of gain. Not kept.
   * - 4
     - 3 without the wells on the sources, sinks 18 fingers, the vcmfb part
       100/0.2 um, C1 = C2 = 54 fF.
     - 0.342 (window 0.546)
     - \-
     - 2.33 (window 2.46)
     - \-
     - dc_gain 61.4 dB at ss_hot. The same OTA as 2 with 22, 18 and 16 sink
       fingers gave 2.82, 1.95 and 1.43% at ss_hot. Not kept: worse at tt
       than the first cut.
   * - 5
     - 4 with 16 sink fingers, the sinks' level at 0.08 to 0.09 V, the tops'
       at 0.14 to 0.15 V, and every amplifier replica at an eighth of an
       amplifier to bring the bias generator near 100 uA.
     - 0.374 (window 0.429)
     - 0.352 (window 0.387)
     - 0.411 (window 0.641)
     - 0.204 (window 0.342)
     - dc_gain 61.1 dB at ss_hot, but the regulating loops kept only 49 to
       56 deg at tt (rows at 55 deg) and the start-up took 20.5 cycles at
       ss_cold. Not kept.
   * - 6
     - 5 with the PMOS replicas at a quarter and the NMOS replica at half an
       amplifier, xmnb at 2.8 um for the same sinks' level (0.07 to 0.09 V),
       C1 = C2 = 75 fF (committed).
     - 0.556 (window 0.611)
     - 0.963 (window 1.000)
     - 1.66 (window 1.78)
     - 0.055 (window 0.202)
     - Slewing 3.5 ns at tt and 4.6 ns at ss_hot, crossover 110.8 MHz at
       ss_hot (81.6 MHz at full output, 10.5 dB), dc_gain 60.9 dB at
       ss_hot. Kept, because it is the best at ss_hot that keeps dc_gain,
       the regulating margins and the start-up; it misses at tt, where the
       first cut met the row. Not kept since 18.
   * - 7
     - 6 rebuilt as 5 from the record: xrap and xrbp 0.4 um, xmbpc and
       xrbl 7.2 um in 2 fingers, xran 2.125 um, xmbnc 0.8 um, xmnb 2 um,
       C1 and C2 at 6 by 6 um (about 55 fF).
     - 0.479 (window 0.544)
     - \-
     - 0.463 (window 0.554)
     - \-
     - Slewing 3.3 ns at tt and 4.2 ns at ss_hot. vrp 18 and 21 mV lower,
       vrn 13 and 14 mV higher, output common mode 15 mV above vcm before
       the step at ss_hot against 6 mV. It gives 5's figure at ss_hot but not
       at tt, so 5 differed in some detail that its record does not keep.
       Not kept (5's margins and output common mode).
   * - 8
     - 6 with C1 = C2 at 6 by 6 um only.
     - 0.482 (window 0.543)
     - \-
     - 1.50 (window 1.54)
     - \-
     - Not kept: 0.12% at ss_hot, and the start-up at ss_cold gets slower.
   * - 9
     - 6 with both PMOS replicas at an eighth only (xrap, xmbpc, xrbp,
       xrbl as in 7).
     - 0.453 (window 0.505)
     - \-
     - 1.01 (window 1.15)
     - \-
     - vrp at 0.402 and 0.275 V against 0.420 and 0.296 V, tops' drain at
       0.147 and 0.153 V against 0.135 and 0.137 V, PMOS-side amplifiers
       9% more current. At full output gcpp reaches 0.353 V against
       0.391 V at ss_hot. Not kept (5's PMOS-side margin).
   * - 10
     - 6 with the vrp replica (xrap, xmbpc) at an eighth only.
     - 0.424 (window 0.473)
     - \-
     - 1.17 (window 1.32)
     - \-
     - Output common mode 22.0 mV at ss_hot against its 20 mV row. Not
       kept.
   * - 11
     - 6 with the amplifier of the vbc replica (xrbp, xrbl) at an eighth
       only.
     - 0.584 (window 0.654)
     - \-
     - 1.44 (window 1.52)
     - \-
     - Output common mode 13 mV above vcm before the step at ss_hot
       against 6 mV. Not kept.
   * - 12
     - 6 with the NMOS replica at an eighth (xran, xmbnc as in 7) and xmnb
       2 um only.
     - 0.657 (window 0.728)
     - \-
     - 1.16 (window 1.22)
     - \-
     - vrn 13 and 14 mV higher, vbnc 19 and 22 mV higher, NMOS-side
       amplifiers 18% more current, sinks' level unchanged. Not kept: worse
       at tt, and 5's NMOS-side margin.
   * - 13
     - 6 with 5's amplifier currents through the sources instead: xrps
       54 um in 9 fingers, xrns 54 um in 6 fingers.
     - 0.536 (window 0.608)
     - \-
     - 1.73 (window 1.78)
     - \-
     - Not kept. The current alone does not help.
   * - 14
     - 6 with xrw at 13 um for a higher tops' drain level.
     - 0.601 (window 0.673)
     - \-
     - 1.55 (window 1.64)
     - \-
     - Not kept.
   * - 15
     - 6 with the finger widths of 7's replicas at the committed
       currents: xrap and xrbp in 2 fingers, xmbpc and xrbl in 4, xran and
       xmbnc in 4, xmnb 2 um.
     - 0.629 (window 0.708)
     - \-
     - 1.20 (window 1.28)
     - \-
     - Not kept: worse at tt.
   * - 16
     - 15 on the PMOS side only.
     - 0.613 (window 0.688)
     - \-
     - 1.37 (window 1.46)
     - \-
     - Not kept: worse at tt.
   * - 17
     - 16 with xrap and xrbp in 4 fingers of 0.2 um.
     - 0.533 (window 0.593)
     - \-
     - 1.49 (window 1.56)
     - \-
     - Not kept.
   * - 18
     - 6 with both PMOS replicas at about a sixth of an amplifier: xrap and
       xrbp 0.8 to 0.55 um, xmbpc and xrbl 14.4 um in 3 fingers to 9.6 um
       in 2.
     - 0.501 (window 0.550)
     - 0.789 (window 0.805)
     - 1.32 (window 1.44)
     - 0.093 (window 0.236)
     - Slewing 3.5 ns at tt and 4.4 ns at ss_hot, crossover 115.7 MHz at
       ss_hot (82.2 MHz at full output), dc_gain 61.2 dB at ss_hot,
       regulating margins 62 to 73 deg, output common mode 19.6 mV at
       ss_cold, 24.5 cycles of start-up at ss_cold and 52.8 deg on the
       replica's diode loop at ff_cold as in 6. Kept (committed): better
       than 6 at tt, ss_cold and ss_hot with every row of 6 still met.

Attempts 7 to 18 ran in the project itself with ``signoff sim
signoff/tusvin.toml settle --corner tt,ss_hot --schematic --samples 0 -j 2``,
and levels come from the ota bench with ``--at devices=1`` at the same
corners. Line 18 also ran with ``settle startup ota loop probe --corner
tt,ss_cold,ss_hot,ff_cold`` (build/signoff/e4_confirm), which gives its
ss_cold and ff_cold figures. The same command on the circuit of line 6 gave 0.539% (window
0.599%) at tt and 1.61% (window 1.71%) at ss_hot, a little under the figures
of line 6.

What 6 lost against 5 at ss_hot comes from two levels that the small
replicas moved, not from their currents or their finger widths (13, 15 to
17). The first is vrp. An eighth-size vrp replica sets it about 20 mV lower
(9, 10), so the PMOS-side amplifiers can pull the squeezed cascode's gate
further at full output, and this alone takes ss_hot from 1.61% to 1.17%.
The second is the output common mode at the end of the step. During slewing
the common mode falls about 20 mV below vcm at ss_hot and is still 14 mV low
at the phase end in 6, which takes room from the NMOS stack of the low
output (0.13 V). The eighth-size NMOS replica and vbc amplifier (11, 12)
start the step with a higher common mode and end it 5 to 9 mV low instead.
The capacitors give the last 0.12%. The common-mode part cannot be taken,
because the same offset puts the output common mode over its 20 mV row at
ss_cold (5 gave 29.2 mV), and the vrp part costs the PMOS-side margin at an
eighth, which leaves a replica between a quarter and an eighth (18).

The committed circuit is attempt 18 with attempt 8 of the start-up table
below and the replica trim of line 6 of the mismatch table. On the extracted
core (whole ``signoff run signoff/tusvin.toml`` on 118ec22) it gives 0.493%
(window 0.533%) at tt, 0.826% (0.891%) at ss_cold, 1.27% (1.51%) at ss_hot
and 0.125% (0.251%) at ff_cold, with slewing in 3.58 ns at tt and 4.65 ns at
ss_hot and 9.6 dB of loop gain at full output at ss_hot.

Every attempt since the first cut moves the slow corners a long way and the
typical corner a little the wrong way. What is left at ss_hot and tt is the
end of the step, where both output stacks sit near triode and the loop gain
at full output is 9.6 dB at ss_hot on the extracted core. The review's plan for the next step
is the recycling folded cascode, which doubles gm and the slewing current for
the same current. It changes the architecture, so it was not built.

.. list-table:: Output common mode at the phase ends (mV)
   :header-rows: 1
   :widths: 4 40 10 10 10 10 30

   * - #
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - other figures, and why it was or was not kept
   * - 1
     - First cut (25% of the top width on vcmfb, 13% of its current at tt).
     - 18.7
     - 36.9
     - 22.9
     - 9.5
     - CM loop 35 MHz at tt, 23.5 MHz at ss_hot.
   * - 2
     - Attempt 3 of the settling table (40% on vcmfb).
     - \-
     - \-
     - 18.3
     - \-
     - CM loop 52.5 MHz at ss_hot against a differential 117.5 MHz. Not
       kept, for the settling.
   * - 3
     - Attempt 4 of the settling table.
     - 10.5
     - \-
     - 17.2
     - \-
     - Not kept, for the settling.
   * - 4
     - Attempt 5 of the settling table.
     - 10.7
     - 29.2
     - 15.5
     - 8.4
     - The eighth-size replicas leave vbc 11 to 30 mV off. Not kept.
   * - 5
     - Committed circuit (attempt 6 of the settling table).
     - 8.2
     - 18.5
     - 17.9
     - 5.6
     - Static part 5.5 mV at tt and 13.6 mV at ss_cold. CM loop 53.8 MHz
       at ss_cold and 56.2 MHz at ss_hot against 145.5 and 110.8 MHz
       differential. Met at every corner.

.. list-table:: Rows with mismatch, 10 seeds at tt
   :header-rows: 1
   :widths: 4 40 20 20 16

   * - #
     - change
     - settling_mismatch (%)
     - output_cm_mismatch (mV)
     - why it was or was not kept
   * - 1
     - First cut.
     - 0.119 to 0.877
     - 16.3 to 48.9
     - vcmfb moves 13% of the top current, vbc comes from a 1/14 replica.
   * - 2
     - Attempt 6 of the settling table, extracted core (whole run of
       ``signoff run signoff/tusvin.toml`` on 528c690).
     - 0.475 to 0.854
     - 10.6 to 24.0
     - Two seeds over 20 mV. Not kept (start-up).
   * - 3
     - 2 with attempt 8 of the start-up table below (CMFB switches 1 and
       2 um, xcvbc).
     - 0.350 to 0.667 (extracted 0.463 to 0.827)
     - 8.0 to 17.3 (extracted 9.7 to 17.6)
     - Met. The static part (cm_start_mv) spans -1.8 to 13.0 mV. Kept.
   * - 4
     - 3 with the vbc replica at twice its scale (every replica device
       doubled, xrps 54 um in 9 fingers for the extra amplifier current).
     - 0.341 to 0.672
     - 6.1 to 17.8
     - The static part narrows to -3.8 to 7.7 mV, but the worst seed is
       set by the dip during the step and stays. Not kept: 45 uW more for
       the same worst figure.
   * - 5
     - 3 with attempt 18 of the settling table, extracted core (whole run
       of ``signoff run signoff/tusvin.toml`` on c6bb728).
     - 0.347 to 0.600
     - 11.4 to 20.3
     - One seed 0.27 mV over. The worst output common mode at every corner
       is the dip below vcm at a phase end (-13.3, -20.0, -15.3 and
       -10.7 mV at tt, ss_cold, ss_hot and ff_cold), while the level before
       the step is 3 to 13 mV above vcm.
   * - 6
     - 5 with the replica top xr75 2% under scale (13.15 um against
       13.4 um), which lowers vbc and raises the common mode before the step
       by 1.8 to 3.0 mV at the four corners, extracted core.
     - 0.350 to 0.604
     - 11.9 to 18.1
     - Met, and output_cm at the four corners 11.3, 17.7, 13.5 and 9.0 mV
       against 13.3, 20.0, 15.3 and 10.7 mV. Kept (committed).

Runs 3 and 4 used ``signoff sim signoff/tusvin.toml settle --corner tt
--samples 10`` on the schematic (``--schematic``) and, for the extracted
figures of 3 and the figures of 6, on the extracted core. settling_mismatch
follows the settling row at tt (0.50% without mismatch), so the attempts at
that row are those of the settling table.

Settling with the OTA's own regulating amplifiers
-------------------------------------------------

The 18 attempts above trimmed single-transistor regulating amplifiers whose
sources were shared with the bias generator's replicas (vrp, vrn). Their
loops crossed at 0.44 to 0.67 of the differential loop, and the step moved
vbc through vrp. The attempts below follow the revised plan: each
regulating amplifier has a source node of the OTA's own (rsp, rsn) with its
own current device and a level device whose gate sits on the bias
generator's reference (vlp, vln), the PMOS-side amplifier is folded so that
gcpp can fall at full output, and the cascodes are smaller. Every attempt
ran in a copy of the project with ``signoff sim signoff/tusvin.toml BENCH
--schematic --corner CORNERS --samples 0`` on 2026-12-26, so every figure
below is from the schematic unless it says extracted (the same command
without ``--schematic``, on the drawn core of each attempt). The bound is the same copy with the four
amplifiers replaced by ideal ones of gain 30 at the same drain levels (the
patch that ``make bound`` applies), run with the settle bench.

.. list-table:: Settling at 50 MS/s (%), end of phase (worst over the last nanosecond)
   :header-rows: 1
   :widths: 4 36 10 10 10 10 30

   * - #
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - other figures, bound, and why it was or was not kept
   * - 0
     - Circuit of 606bf45 (the 18 attempts' committed circuit).
     - 0.478 (0.528)
     - \-
     - 1.153 (1.272)
     - \-
     - dc_gain 64.4 and 61.2 dB at tt and ss_hot. Bound 0.029 and 0.89%
       (diagnostic copies of 606bf45, gain 10).
   * - 1
     - OTA-own sources rsp and rsn with level devices on vlp and vln;
       PMOS-side amplifier folded (NMOS input on foldp, PMOS source on vbp,
       PMOS common gate on vbn, NMOS load on vbn); NMOS-side amplifier
       common source (8/0.3 um on a vbn load); cascodes 60/0.2 um and
       48/0.3 um; the replica amplifiers alone on vrp.
     - 0.090 (0.150)
     - \-
     - 1.072 (1.437)
     - \-
     - Loops at 306 and 195 MHz at tt (1.82 and 1.16 fc), but dc_gain 60.7
       and 56.0 dB at tt and ss_hot. Not kept (dc_gain).
   * - 1a
     - 1 with cascodes 90/0.3 um and 56/0.4 um, amplifier inputs at
       L 0.3 um, NMOS-side amplifier 17/0.8 um on 6.4/2 um loads from a new
       long diode (vbnc).
     - 0.077 (0.127)
     - 0.788 (\-)
     - 1.476 (1.775)
     - \-
     - dc_gain 61.9 dB at ss_hot, output_cm 7.8 and 12.5 mV at tt and
       ss_hot. Bound 0.031 (0.220) and 0.870 (1.445). Best figure at tt
       from here on, but ss_hot is no better than 0.
   * - 2
     - 1a with the levels from the full-output case: the tops' drain at
       0.07 V and the sinks' at 0.08 V (xmpa 1 um, xmnb 4 um).
     - 0.102 (0.134)
     - \-
     - 0.331 (0.331)
     - \-
     - Bound 0.025 (0.090) and 0.330 (0.668), so at these levels the real
       amplifiers reach the bound at ss_hot. But dc_gain 57.7 dB at
       ss_hot, output_cm 19.9 mV. Not kept (dc_gain).
   * - 2a
     - 2 with more gain in the PMOS-side amplifier (load 3.2/2 um on vbnc,
       common gate at L 0.3 um), tops at 0.072 V (xmpa 1.3 um).
     - 0.200 (0.240)
     - 1.35 (1.40)
     - 0.668 (0.668)
     - 0.036 (0.179)
     - dc_gain 61.1 dB at ss_hot, but output_cm 57 mV at ss_cold: the
       common-gate devices on vbn left the PMOS sources 0.1 V at ss_cold,
       and the folding nodes moved 25 mV off vlp. Not kept.
   * - 3
     - 2a with the sinks at 20 fingers and the tops 10% wider, so that the
       sink current less half the tail grows.
     - 0.102 (0.139)
     - \-
     - 1.241 (1.435)
     - \-
     - Slewing slower (5.2 ns at ss_hot) and dc_gain 58.4 dB at ss_hot.
       Not kept.
   * - 4
     - Common-gate devices on their own PMOS diode (vbpg, one iref copy),
       the replica of one OTA side with its own copies of both regulating
       amplifiers at half scale, levels of 2 (tops 0.068 V at ss_hot).
     - 0.021 (0.029)
     - 0.447
     - 0.601 (0.601)
     - 0.001
     - dc_gain 62.4 dB at ss_hot and output_cm within 14.4 mV, but noise
       41, 54, 83 and 32 nV/rtHz at the four corners, cm_startup 20.03
       cycles at ss_cold, and the model bench's gain sweep found a second
       operating point at tt. Not kept.
   * - 5
     - 1a with the common-gate devices on vbpg and the levels of 0, run
       with the clock generator of 169 to 290 ps (design notes).
     - 0.106 (0.136)
     - 0.440 (0.601)
     - 1.141 (1.389)
     - 0.001 (0.066)
     - dc_gain 67.1, 63.5, 61.0 and 71.8 dB, output_cm within 14.4 mV.
       Extracted with xr75 at 12.6 um: 0.072, 0.426, 1.095 and 0.002%,
       settling_mismatch 0.058 to 0.132%, output_cm 19.0 mV at ss_hot.
       That clock generator's held operating points did not converge, and
       with the NOR latch the extracted stage gave 0.092, 0.441, 1.132 and
       0.007%, but output_cm 21.3 mV at ss_hot and cm_startup 20.5 cycles
       at ss_cold. Bound 0.013 (0.055) and 0.905 (1.356). Not kept.
   * - 6
     - The circuit of 0 with the NOR latch (committed).
     - 0.478 (0.528)
     - \-
     - 1.153 (1.272)
     - \-
     - Bound of ``make bound`` (gain 30 at VDD - 0.14 V and 0.09 V):
       0.030 (0.180) and 1.465 (2.073). Kept, because it keeps every row
       that it met.

What stops ss_hot is headroom, not the amplifiers. With the levels of 0 the
ideal amplifiers leave 0.87% at ss_hot (bound of 1a) and 1.47% in the
committed circuit, where a stiff amplifier holds the high side's folding
node at its level at full output, and the real ones 1.14%. Moving the tops to 0.07 V and the sinks to 0.08 V takes the
bound to 0.33% and the real stage with it (attempt 2), but the tops' output
resistance then falls so far that dc_gain drops below its 60 dB row, and the
regulating amplifiers' noise, which the folding node's conductance turns
into output current, nearly doubles at ss_hot (attempt 4). Even the ideal
amplifiers at those levels leave 0.33%, against 0.2%, and the spare power
at tt is about 60 uA (1.229 mW of 1.3 mW, attempt 5), which the sinks'
rule (V20) turns into about 30 uA of tail. We therefore take settling at
ss_cold and ss_hot as out of reach for this architecture at 1.3 mW and ask
for its out_of_reach, with attempts 1, 2 and 4 as its records. The
committed circuit stays that of 606bf45 (attempt 6), which misses at tt as
well, because attempt 5, which meets at tt, could not keep output_cm and
cm_startup with the committed clock generator.

Common-mode start-up and the replica's diode loop
-------------------------------------------------

The committed circuit of the settling table (attempt 6) missed two rows that
the first cut met: cm_startup at ss_cold and replica_margin_diode at ff_cold.
Attempts 1 and 6 below ran with ``signoff sim signoff/tusvin.toml startup``
and ``probe`` at one corner (``--schematic --samples 0``), and attempts 7 and
8 with ``signoff sim signoff/tusvin.toml settle startup ota loop probe
--corner tt,ss_cold,ss_hot,ff_cold --schematic --samples 0 -j 2``. Attempts 2
to 5 ran ngspice on the deck that signoff had written for one of those runs
at the corner named, with only the cells changed, and ``benches/measure.py``
on its output. Start-up is given in cycles from the supply ramp, with the
start from vcmfb at VDD in parentheses. The CMFB switches are given as the
width of the NMOS and the PMOS of each switch, all at L = 0.13 um. Where
four figures are given, they are at tt, ss_cold, ss_hot and ff_cold.

.. list-table:: Start-up, diode loop margin and output common mode
   :header-rows: 1
   :widths: 4 34 16 14 32

   * - #
     - change
     - startup.cycles
     - rd2_pm_deg
     - other figures, and why it was or was not kept
   * - 1
     - Committed circuit, switches 0.5 and 1 um.
     - 25.5 (26.5) at ss_cold
     - 53.0 at ff_cold
     - The diode loop crosses at 430 MHz, the replica's regulating loop
       (rb2) at 532 MHz with 63.5 deg. C2 does not settle within a phase
       at ss_cold (design notes).
   * - 2
     - Switches 2 and 2 um.
     - 13.5 (15.5) at ss_cold
     - \-
     - Kept for attempt 7.
   * - 3
     - Switches 2 and 4 um.
     - 13.0 (15.0) at ss_cold
     - \-
     - Little gain over 2 for twice the PMOS. Not kept.
   * - 4
     - Switches 1 and 2 um.
     - 16.0 (18.0) at ss_cold
     - \-
     - Kept for attempt 8, once attempt 7 had shown the cost of equal
       widths.
   * - 5
     - PMOS gate of 4/2 um from vbc to VDD (xcvbc).
     - \-
     - 76.0 at ff_cold
     - Diode loop at 177 MHz, rb2 76.0 deg. Kept.
   * - 6
     - 2 and 5.
     - 13.5 (15.0) at ss_cold
     - \-
     - Kept for the run at every corner.
   * - 7
     - 2 and 5 at every corner.
     - 10.5, 13.5 (15.0), 11.5, 9.5
     - 77.9, 79.6, 79.2, 76.5
     - output_cm 14.6, 12.4, 12.8 and 16.5 mV against 8.2, 18.5, 17.9 and
       5.6 mV for attempt 1 (tt, ss_cold, ss_hot, ff_cold). Settling 0.527%
       (window 0.575%) at tt and 1.51% (1.60%) at ss_hot. Not kept: with
       equal widths the NMOS channel charge is no longer cancelled, and the
       margin of output_cm at ff_cold falls to 3.5 mV.
   * - 8
     - 4 and 5 (committed).
     - 10.5 (11.0), 16.0 (17.5), 11.5 (12.0), 9.5 (10.0)
     - 77.7, 79.5, 79.0, 76.3
     - Diode loop at 144, 119, 116 and 175 MHz. output_cm 7.5, 16.4, 13.0
       and 3.5 mV. Settling 0.518% (window 0.576%) at tt and 1.52% (1.62%)
       at ss_hot. Every row that attempt 1 met is still met. Kept.

The settle bench at ff_cold with the switches of attempt 4 and the cap of
attempt 5 (ngspice on the deck of attempt 7) gave an output common mode of
-3.5 mV and a settling error of 0.050%, against +16.5 mV and 0.062% with the
switches of attempt 2.

Output common mode after a return from full scale
-------------------------------------------------

The sections above call committed the circuit of 2dba973. Its bias
generator and its drawn core have changed since, as this section and the
next record.

The settle bench's return run (50 MS/s, the output taken from zero to
+0.8 V, back to zero, to -0.8 V and back, with holds between) showed the
output common mode of that circuit at 18.6, 21.9, 36.3 and 13.1 mV at tt,
ss_cold, ss_hot and ff_cold, against the 20 mV of output_cm. The worst phase
end was always the p1 end just after a return. The step that brings the
output back is a slewing step like any other. The regulating amplifiers then
pull their cascode gates across several hundred millivolts, and the charge of
those large gates flows through the amplifiers into vrp and vrn, the source
nodes that they share with the replicas of the bias generator. At ss_hot vrp
first fell by 58 mV and then rang up by 32 mV with a period of about 20 ns,
because vrp and the load diode vbpc form a loop of their own, and vrn, vbpc,
vbnc and vbc followed it. The folding nodes sit one VGS above vrp, so the top
sources, which keep only 0.11 to 0.14 V across them, changed their current
with it. In the next phase 1 only C1 ties vcmfb to the outputs, and the
common mode had to move by about five times the vcmfb change that the new
balance needed (vcmfb up 6.2 mV, the common mode up 31.1 mV over the phase 1
after the first return at ss_hot). It was still 20.8 mV high at the second
p1 end after the last return. Holding full scale also moved the p1 ends at
tt by +0.4 mV for +0.8 V and by +10 mV for -0.8 V, because the drawn core was
not symmetric. The CMFB, for example, coupled outp to vcmfb with 2.98 fF and
outn with 0.78 fF.

Every attempt below ran on the extracted core. Attempts 0 to 2, 7 and 8 ran
the settle bench with ``signoff sim signoff/tusvin.toml settle --corner
tt,ss_cold,ss_hot,ff_cold --samples 0`` on the tree named. Attempts 3 to 6
ran ngspice on copies of the deck that signoff had written for attempt 2,
with the bias generator changed as their patch says and only the 50 MS/s
step run and the return run kept. Those two runs are the ones that
settle.cm_error_mv reads. The figure is output_cm, the worst phase end of
both runs.

.. list-table:: Output common mode after a return from full scale (mV), extracted core
   :header-rows: 1
   :widths: 4 36 8 8 8 8 28

   * - #
     - change, and the commit or analysis patch that holds the circuit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - other figures, and why it was or was not kept
   * - 0
     - Circuit of 2dba973 with the return run (commit 5fd1c0b).
     - 18.6
     - 21.9
     - 36.3
     - 13.1
     - Settling 0.494, 0.825, 1.27 and 0.125%. The step run alone gives
       11.3, 17.7, 13.5 and 9.0 mV.
   * - 1
     - Drawn core mirrored about its axis, every net and its mirror within
       0.07 fF (commit 7d2e7ba).
     - 19.5
     - 23.8
     - 37.9
     - 11.3
     - Holding full scale now moves the p1 ends at tt by about +5 mV for
       either sign. Settling 0.500, 0.756, 1.14 and 0.128%. Kept, but ss_hot is
       unchanged.
   * - 2
     - 1 with a 0.5 pF gate from vrp to VDD (return_cm_attempt_2.patch).
     - 22.0
     - 19.4
     - 17.7
     - 13.8
     - Settling 0.267, 0.530, 0.985 and 0.091%, but settling_vbc_step
       1.03 mV at tt. The phase ends span -7.0 to +22.0 mV at tt.
   * - 3
     - 2 with 2 pF from vbpc to VDD and from vbnc to VSS
       (return_cm_attempt_3.patch).
     - 11.5
     - 22.2
     - 24.3
     - 13.3
     - tt spans only -0.5 to +11.5 mV, but at the slow corners the load
       lines now ring with vrp for longer (+24.3 mV two p1 ends after the
       return at ss_hot). The same gates as PMOS and NMOS of 40/5 um left
       cm_startup at 16.5 cycles at ss_cold. Not kept.
   * - 4
     - 2 with about 0.75 pF on vrp, and with 1 pF
       (return_cm_attempt_4.patch).
     - 20.0, 17.5
     - 16.3, 16.2
     - 18.1, 21.5
     - 16.0, 17.1
     - The phase ends span 24 to 30 mV at every corner with 0.75 pF, and
       1 pF leaves 21.5 mV at ss_hot. 0.75 pF kept.
   * - 5
     - 4 (0.75 pF) with 0.5 pF from vrn to VSS, and instead with 2 pF from
       vbp to VDD (return_cm_attempt_5.patch).
     - 18.0, 17.5
     - 16.4, 16.5
     - 17.8, 16.2
     - 16.0, 15.1
     - Both narrow the span at tt (22.1 and 22.9 mV). The gate on vrn was
       kept, because vrn is driven by the 45 um source xrns, while a gate on
       vbp would be charged through the 10 uA mirror at start-up. The vbp
       variant did not run the start-up bench.
   * - 6
     - 5 with the gates drawn as MOS (vrp 30/2 um, vrn 20/2 um) and the
       replica top xr75 at 13.45 um, and at 13.6 um
       (return_cm_attempt_6.patch).
     - 15.3, 13.8
     - 14.6, 15.2
     - 14.1, 12.3
     - 13.9, 12.8
     - The wider top lowers the phase ends by about 2.6 and 3.9 mV at tt.
       13.5 um centres the worst corners.
   * - 7
     - 6 with xr75 at 13.5 um (return_cm_attempt_7.patch).
     - 14.8
     - 14.3
     - 13.5
     - 13.5
     - Every other row that 0 met is still met, but settling_vbc_step rose to
       1.14 mV at tt, where it was met, and the model bench stopped at ss_cold and
       ss_hot (below). Not kept.
   * - 8
     - 7 with the gate on vbc at 20/4 um, 20/2 um, 10/2 um and 8/2 um
       (return_cm_attempt_8.patch).
     - 15.1
     - 14.7
     - 11.9
     - 13.0
     - settling_vbc_step 0.34, 0.10, 1.24 and 0.54 mV at 20/4 um. At tt and
       ss_hot it gave 0.72 and 1.10 mV at 20/2 um, 1.00 and 0.67 mV at
       10/2 um, 1.05 and 0.53 mV at 8/2 um. Not kept.
   * - 9
     - 8 with the gate on vbc at 14/2 um in two fingers (commit 0524cbe).
     - 14.8
     - 14.5
     - 13.4
     - 13.1
     - settling_vbc_step 0.89, 0.86, 0.89 and 0.75 mV. 14/2 um in one finger
       gave the same figures, but the model bench's gain sweep found no
       operating point at ss_cold with it. Kept (committed).

Attempt 9 was committed as 0524cbe. Its phase ends spanned -7.3 to +14.8 mV
at tt, -14.5 to +14.3 mV at ss_cold, -11.6 to +13.4 mV at ss_hot and -9.1 to
+13.1 mV at ff_cold, over the step run and the return run of that bench. The
gates on vrp and vrn held the folding nodes and the sinks' level through the
return, and the mirrored core made the two signs of full scale alike. The
gate on vrp also took settling at 50 MS/s from 0.494, 0.825, 1.27 and 0.125%
to 0.206, 0.503, 1.00 and 0.077% at tt, ss_cold, ss_hot and ff_cold. The
next section explains that gain and why the gate on vrp went again.
Attempts 7 and 8 ran ``signoff sim signoff/tusvin.toml settle ota loop noise
startup probe model --corner tt,ss_cold,ss_hot,ff_cold --samples 0`` and
attempt 9 the same with tgate and clkgen, whose figures the README and the
datasheet give. The model bench of attempt 7 stopped at ss_cold and ss_hot,
because its held step then left less slow error one phase after the edge
than 1 ns before its end. The model now takes that case as a slow term that
hardly decays within a phase (design document Stage model).

The listed rows before and after the change, on the same bench (extracted
core; before: signoff sim on 5fd1c0b, the circuit of 2dba973 with the return
run; after: signoff sim on 0524cbe):

.. list-table:: Listed rows before and after, extracted core
   :header-rows: 1
   :widths: 30 35 35

   * - row
     - before (5fd1c0b)
     - after (0524cbe)
   * - settling (%), tt, ss_cold, ss_hot, ff_cold
     - 0.494, 0.825, 1.27, 0.125
     - 0.206, 0.503, 1.00, 0.077
   * - settling_window (%)
     - 0.534, 0.891, 1.51, 0.251
     - 0.250, 0.704, 1.47, 0.203
   * - noise (nV/rtHz)
     - 36.3, 32.2, 43.4, 33.0 (faf16f4, the same circuit)
     - 36.3, 32.1, 43.4, 33.0
   * - settling_mismatch (%), 10 seeds at tt
     - 0.350 to 0.603, 10 over 0.2
     - 0.181 to 0.336, 8 over 0.2
   * - output_cm_mismatch (mV), 10 seeds at tt
     - 12.9 to 35.8, 7 over 20
     - 10.9 to 36.6, 4 over 20

Seed by seed the two mismatch runs do not follow each other (seed 9 gave
35.8 mV before and 11.6 mV after, seed 10 17.1 and 36.6 mV), so they compare
as two samples of ten. The four seeds over 20 mV after the change sit 17 to
23 mV above vcm before the step, and their worst phase end is a p1 end after
a return.

Output common mode after consecutive full-scale steps
-----------------------------------------------------

The settle bench's return run ends with four consecutive full-scale steps
(+0.8, -0.8, -0.8 and +0.8 V of input in consecutive periods, so the output
goes to +0.8 V, 0, -0.8 V and 0 with no hold between), and the crossings
take every corner of the supply and temperature ranges with tt, ss and ff
devices (commit b6eb52b). On the circuit of 0524cbe that bench gave
output_cm 16.7, 14.5, 13.5 and 14.3 mV at tt, ss_cold, ss_hot and ff_cold,
23.2 mV at ff_low_cold (ff, 1.08 V, -20 C) and 21.4 mV at ss_high_cold
(ss, 1.32 V, -20 C), both at a p1 end after a return in the consecutive
steps, and 12.1 to 18.9 mV at the other crossings.

vrp is the common source of the PMOS-side regulating amplifiers and of the
replica xrap, whose current feeds the load diode vbpc, and vbpc sets every
amplifier's load. vrp, xrap, vbpc and the loads therefore form a loop whose
gain is the loads' current over the replica's, 13 with the replica at a
sixth of an amplifier. Its two poles, vrp on its gate capacitor and vbpc on
the loads' gates, lay within a factor of two of each other by a rough
estimate from the small-signal gm of xrap and xmbpc. A second-order loop
with a gain of 13 needs its poles about 12 times apart for a damping factor
of 0.5, so this one rang. At ff_low_cold each slewing step left vrp
7 to 11 mV high at the step's phase end and below its rest level through
the next phase 1, where the output common mode rose by up to 30 mV.

Attempts 0, 1, 5 and 7 ran ``signoff sim signoff/tusvin.toml settle ota
loop noise startup probe model tgate clkgen --corner tt,ss_cold,ss_hot,ff_cold
--samples 0`` on the commit named (for attempt 0 the settle bench at every
corner of signoff/extra/crossings.toml instead, and for attempt 7 the whole
of ``.ci/run``). Attempts 1 to 6 also ran ngspice on copies of the deck that
signoff had written for attempt 0, with the bias generator changed as the
line says and only the warm-up and the runs named in the table kept: the
return run, or the 50 MS/s step run measured against attempt 1's stretched
reference, which moves the settling figure by less than 0.01% against the
attempt's own. Extracted core throughout.

.. list-table:: Output common mode after consecutive full-scale steps, extracted core
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - change, and the commit or analysis patch that holds the circuit
     - output_cm (mV) and settling at 50 MS/s (%)
     - other figures, and why it was or was not kept
   * - 0
     - Circuit of 0524cbe with the consecutive steps (commit b6eb52b).
     - output_cm 23.2 at ff_low_cold, 21.4 at ss_high_cold, 16.7 at tt.
       Settling 0.206, 0.503, 1.00 and 0.077 at tt, ss_cold, ss_hot and
       ff_cold.
     - settling_vbc_step 0.89 mV at tt and ss_hot.
   * - 1
     - vrp replica at two thirds of an amplifier: xrap in four 0.55 um
       fingers, xmbpc 38.4 um in 8 fingers at the same density, xrps in 10
       fingers (commit 97b970a).
     - output_cm 8.1, 15.5, 15.5 and 8.5 at the four corners, 8.5 at
       ff_low_cold, 9.7 at ss_high_cold, 16.2 at ss_bcs (return run).
       Settling 0.459, 1.015, 1.750 and 0.008.
     - vrp stays within 1 mV at every phase end at ff_low_cold, but it now
       recovers within the step's own integration phase, and the common mode
       moves through the settling tail. Not kept.
   * - 2
     - 1 with the replica top xr75 at 13.65 um
       (consecutive_cm_attempt_2.patch).
     - 15.0 at ss_bcs, 14.4 at ss_cold, 13.6 at ss_hot, -10.4 at ff_low_hot
       (return run).
     - Lowers the phase ends by only 1.2 to 1.9 mV. Not kept.
   * - 3
     - 1 with the vrp replica in eight fingers, and instead 1 without its
       gate on vrp or with a 15/2 um one (consecutive_cm_attempt_3.patch).
     - Settling at tt and ss_hot 0.273 and 1.931, 0.416 and 2.042, 0.476 and
       1.884 (step run).
     - None brings settling back to attempt 0's. Not kept.
   * - 4
     - 1 with the vrp replica in two fingers (consecutive_cm_attempt_4.patch).
     - output_cm 22.1 at ss_hot (return run). Settling 0.411 at tt and 1.338
       at ss_hot.
     - With a loop gain of 6.5 the return run still passes 20 mV at ss_hot.
       Not kept.
   * - 5
     - vrp replica in eight fingers (four thirds of an amplifier), xmbpc
       76.8 um in 16 fingers, xrps in 12 fingers, no gate on vrp (commit
       c8e763a).
     - output_cm 8.4, 14.9, 17.5 and 9.2, and 7.8 at ff_low_cold, 10.8 at
       ss_high_cold, 15.6 at ss_bcs, 10.8 at ff_low_hot (return run).
       Settling 0.161, 1.039, 2.016 and 0.016.
     - settling_vbc_step 1.145 mV at ss_hot, where 0524cbe met it. Not kept.
   * - 6
     - 5 with the gate on vbc at 30/2 um in three fingers, and instead at
       4/2, 8/2, 10/2 (two fingers) and 20/2 um, or the vrp replica in 6 or
       12 fingers, or 5 with a 10/2 um gate on vrp
       (consecutive_cm_attempt_6.patch).
     - settling_vbc_step at ss_hot 0.817 mV at 30/2 um, 1.24 to 1.02 mV for
       the smaller gates, 1.09 and 1.19 mV with 6 and 12 fingers, 1.14 mV
       with the gate on vrp (step run).
     - 12 fingers gave 0.143% at tt but cost 24 uA more. 30/2 um kept only
       0.18 mV of room. Not kept.
   * - 7
     - 5 with the gate on vbc at 40/2 um in four fingers (commit 8b3f140).
     - output_cm 8.2, 14.7, 16.7 and 9.0, and 7.7 at ff_low_cold, 10.6 at ss_high_cold and at most 15.4 (ss_bcs) at the crossings.
       Settling 0.162, 1.04, 2.01 and 0.013.
     - settling_vbc_step 0.02, 0.35, 0.66 and 0.06 mV. Every row that
       attempt 0 met at the four corners is still met (dc_gain 61.2 dB at
       ss_hot, cm_startup 16.5 cycles at ss_cold, power 1.207 mW at tt).
       Kept (committed).

The committed circuit is attempt 7. With a loop gain of 1.6 vrp and vbpc no
longer ring, and vrp is back at its level while the output still slews, so
the phase ends after a return or between consecutive steps stay close to
those at rest. What is left is the static offset of the replica behind vbc
(+11.6 mV before the step at ss_cold, +4.0 to +6.6 mV at the other corners)
and the 5 to 10 mV by which the p1 ends sit above the p2 ends at rest.

Settling moved the other way at the 1.08 V corners. With the sixth-size
replica vrp stayed 7 to 10 mV high and vrn about as far low through the
step's settling tail, which raised the folding nodes and lowered the sinks'
drains, so both output stacks kept that much more room at full output. A
fast vrp gives that room back, and settling at ss_cold and ss_hot about
doubles, while at tt and at 1.32 V it improves (0.161% at tt, within the
limit there). The 1.08 V corners are the case of the settling row's
out-of-reach analysis, where drain levels that give the stacks more room
cost the 60 dB DC gain (``make bound``). Holding full output also moves vbc
by about 1.4 mV at ss_hot, because C2 shares its charge with vbc in every
phase 1 while vcmfb sits away from vbc, and the faster bias generator let
most of that move arrive by the first p1 end after the step. The 40/2 um
gate on vbc spreads it over several cycles.

The listed rows before and after the change, on the same bench (extracted
core; before: ``signoff sim`` on b6eb52b, the circuit of 0524cbe with the
consecutive steps, and the noise bench on 0524cbe itself; after: the
sign-off inside ``.ci/run`` on a clean clone of 8b3f140):

.. list-table:: Listed rows before and after the change of the vrp replica, extracted core
   :header-rows: 1
   :widths: 30 35 35

   * - row
     - before (b6eb52b)
     - after (8b3f140)
   * - settling (%), tt, ss_cold, ss_hot, ff_cold
     - 0.206, 0.503, 1.00, 0.077
     - 0.162, 1.04, 2.01, 0.013
   * - settling_window (%)
     - 0.250, 0.704, 1.47, 0.203
     - 0.454, 1.47, 2.55, 0.113
   * - noise (nV/rtHz)
     - 36.3, 32.1, 43.4, 33.0 (0524cbe)
     - 36.3, 32.2, 43.4, 33.0
   * - settling_mismatch (%), 10 seeds at tt
     - 0.181 to 0.336, 8 over 0.2
     - 0.003 to 0.419, 4 over 0.2
   * - output_cm_mismatch (mV), 10 seeds at tt
     - 13.1 to 38.3, 4 over 20
     - 5.9 to 20.7, 1 over 20

The one seed over 20 mV after the change (seed 9, 20.7 mV) sits 17.2 mV
above vcm before the step, and its worst phase end is the p1 end after the
return from -0.8 V.
