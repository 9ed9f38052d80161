Design notes
============

Each note records something that did not work on the way to the first cut of
the stage, why, and what we changed. Figures come from the schematic, run with
``signoff sim`` at the corner named, unless a note says otherwise.

Bias mirrors and finger width
-----------------------------

The first bias generator mirrored the 10 uA reference into a 5 um diode and
the tail into 12 um fingers. The tail then carried 419 uA instead of 288 uA at
tt. The sg13_lv NMOS threshold at L = 0.5 um falls from 0.29 V to 0.25 V as
the finger widens from 1 um to 12 um, which is 45% of current in weak
inversion. Every NMOS on vbn now has 6 um fingers, the width of the diode, and
the reference copies use L = 2 um so their drain voltage hardly matters.

A held-phase operating point with the cascodes starved
------------------------------------------------------

With inductors across Cf the input common mode follows the output common
mode. The first operating point settled with the outputs at 0.8 V, the tail
at 0.46 V carrying 473 uA and both cascodes cut off. The tail had more current
than the top sources, a second stable state. The fix was the mirror above
plus a top current well above the tail (336 uA against 288 uA), and the
held-phase benches give ngspice a nodeset at VDD/2.

Regulating amplifiers sharing a source node
-------------------------------------------

The regulating amplifiers of one polarity share a source node (vrp, vrn) with
a half-size replica in the bias generator, whose gate sits at the wanted drain
level. At first the amplifiers' loads came from a separate mirror, so a 20%
mirror error moved the share of current between amplifiers and replica, and
the sinks settled at 45 mV instead of 130 mV. Now the replica's own current
feeds the load diode, so each amplifier runs at the replica's density whatever
the feed current is.

Common-mode error from the replica
----------------------------------

The output common mode is only as good as vbc (vout_cm - vcm = vcmfb - vbc).
The first replica had its tail and sink devices at 0.1 V while the OTA tail
sits at 0.27 V, which gave -32 mV at tt. A second version added a pair
replica driven from VDD/2 and held the replica's folding node with a PMOS
follower, still -17 mV at ss_hot because the follower and the regulating
amplifiers had different drain voltages. The replica is now a scaled copy of
one OTA side with its own regulating amplifier, cascode, pair and sink, and
the static error is within 6 mV at all four corners (held-phase operating
point of a development bench, schematic).

Slow settling after slewing
---------------------------

With 306 uA top sources and a 288 uA tail, the slewing side kept only 18 uA in
its cascode. After the step the folding node and its regulating amplifier
took several nanoseconds to recover, and the output common mode dipped by
35 mV. Raising the top sources to 336 uA (sinks 192 uA) and the regulating
amplifiers from 25 uA to 40 uA took the 50 MS/s settling error at tt from
0.45% to 0.009% (first stage run, before the gain changes below).

Glitch at the phase end
-----------------------

The first settle runs took the outputs where p2 falls through VDD/2. The
switches that open on that edge kick the outputs by up to 30 mV, so settle.gain
read 1.034 at tt. A phase now ends where its early phase starts to fall (90%
of VDD), which is where the first switch of the phase begins to open and the
charge on Cf is fixed.

DC gain at ss_hot
-----------------

The OTA first gave 52.8 dB at tt with short cascodes. The PMOS-side regulating
amplifier has only VGS - VSG of its cascode as drain voltage, about 150 mV, so
at L = 0.2 um it sat in triode with a gain of 3.7 at ss_hot. A 0.13 um device
has a higher threshold, which buys it drain voltage, and its gain rose to 6.6.
Longer cascodes (PMOS 240/0.5 um, NMOS 192/0.8 um), a 0.5 um PMOS in the
NMOS-side amplifier and a wider input pair (128/0.4 um) then gave 60.8 dB at
ss_hot, 64.6 dB at tt, 64.1 dB at ss_cold and 68.1 dB at ff_cold in the
development bench.

Loop probes inside the cells
----------------------------

The regulating amplifiers and the replica loops close inside tusvin_ota and
tusvin_bias, where a bench cannot insert a probe. The probe bench therefore
copies the netlist and moves one gate to a new net, with the Tian source pair
between the two. The first run of the replica's diode loop stopped because it
read v(xbias.vbc), which does not exist. vbc is a port of the bias generator,
so its node takes the outer name. Each cut now names the net as seen from the
top. The held-phase include also takes the held phase as a parameter, so the
same deck holds the sampling phase by starting the clock high.

The first whole ``signoff run`` with the probes failed the CMFB and replica
margin rows, because signoff holds a command bench to one cell and all
probes ran under tusvin_ota. The probes are now split into three benches
(probe, probe_cmfb, probe_bias), each run as a command of the cell that
holds its loops, with the other cells taken from their schematics.

With the integration phase held, the probe bench then moves the outputs to the
step's end (benches/full_output.inc) and probes each regulating loop again on
both outputs. The high output squeezes the PMOS stack and the low output the
NMOS stack, and the two sides differ: on the extracted core at ss_hot the
NMOS-side loop crosses at 24.9 MHz on the low output and at 78.4 MHz on the
high one. The full-output rows therefore take the worse output. The PMOS-side
loop on the high output has a loop gain below 1 at every frequency at ss_cold
and ss_hot, so it has no crossover. The bench then prints its low-frequency
gain with a note and leaves out that loop's ratio and margin, so their rows
find no value while every other probe row is still judged.

Transmission gate and clock generator
-------------------------------------

- A single 24 um PMOS finger gave 1377 Ohm at ss_cold, worse than a 16 um
  finger at 651 Ohm. Conductance per um collapses above about 12 um per finger
  in this model, so PMOS fingers are kept to 8 um.
- Narrow NMOS fingers conduct much worse per um (16.5 kOhm um at 1 um against
  7.3 kOhm um at 16 um, ss_cold, L = 0.3 um), so the length sweep uses real
  finger widths.
- S1's worst resistance lies at 0.6 to 0.75 V at ss_cold, not at mid-supply.
  A 4 um PMOS gave 2.6 kOhm there and a 16 um PMOS gives 1.3 kOhm.
- The first clock generator gave 401 ps of non-overlap at tt and 508 ps at
  ss_hot, because the phase NOR drove the large driver gate through a pass
  gate. The NOR and pre-drivers now scale with each driver (269 ps at tt,
  417 ps at ss_hot).
- A complement skew of 37 ps came from the pass gate's slow rising edge. A
  wider pass PMOS and a weaker complement NMOS give 13 ps at tt.
- An ngspice ``meas ... integ`` whose window lies outside the run returns 0
  instead of failing, so the tgate bench treats a zero charge as an error.

Sizing tables
-------------

- The system's ngspice start-up file does not load the PSP model, and the
  kit's own start-up file builds its paths from $PDK, which names another kit
  on this machine. The sizing scripts write their own start-up file with the
  kit's OSDI models.
- PSP's cgg is intrinsic only. At 0.13 um the overlap and fringe terms are
  most of the gate load, so the tables add cgsol and cgdol.
- For the PMOS at L of 0.5 um and more, a sweep that starts at VGS = -0.2 V
  gave a gm/ID of 34 to 210 /V at 1e-13 A. The sweep starts at 0 V and the
  script rejects a peak on the first point.

Layout rule script
------------------

- The first clean LU.b case placed a 1 um N+ square with its near corner
  19 um from a tie on the diagonal, and the script flagged it. The script was
  right: LU.b covers every part of the N+ area, and the far corner of that
  square lies 20.4 um from the tie. The square stays in the tests as a
  violation case, and the clean diagonal case is now a 0.4 um square whose far
  corner is 19 um away.
- The kit's stream layer map lists only the metal layers. Activ, pSD, NWell,
  Cont and the block layers are taken from the kit's KLayout layer
  properties.
- KLayout's sizing cuts corners outside the true circle, so a tie grown by
  20 um with it reaches a little further than 20 um and could hide a far N+
  corner. The script grows each tie by a 64-gon inscribed in the circle
  instead, with its vertices rounded toward the centre.

Drawn core
----------

Figures in this section come from ``signoff run signoff/core.toml --only
drc,lvs`` on the GDS that ``make layout`` writes.

- A Metal2 track that only one via dropped onto came out 0.4 um long, which
  is 0.12 um2 against the 0.144 um2 minimum area (M2.d). Every track is now at
  least 0.6 um long.
- The substrate ties beside the CMFB switches were as tall as the 0.5 um
  NMOS fingers, which left the tie's pSD at 0.2 um2 against the 0.25 um2
  minimum (pSD.k). Ties are now at least 0.78 um tall, the kit's smallest
  ptap1.
- The ota bench reads the operating point of xtp75p, xsnp and the other
  sources by instance name. On the extracted OTA those devices are split
  into fingers and renumbered (X0, X1, ...), so ngspice stops with "no such
  device or model name n.xota.xtp75p.nsg13_lv_pmos" and the run gives no
  dc_gain. The probes need a schematic-only bench of their own (``signoff
  sim ... --schematic``) before the gain row can be judged on the layout.
  This is not fixed in the drawn core.

Wells, track levels and wiring of the folding nodes
---------------------------------------------------

Figures in this section come from ``signoff run signoff/core.toml --only
drc,lvs,pex`` and ``signoff extract``, on extracted layout.

- A first pex figure of the unchanged OTA read 574.6 fF instead of 585 fF.
  The run had judged a GDS that a trial of the generator had left in
  ``build/gds``, because signoff takes whatever lies at the layout path. We
  now write trial layouts to their own folder with their own configuration
  and run ``make layout`` before every run on ``signoff/core.toml``.
- The netlists of the faster sizing still carry the wire load capacitors
  (cwop, cwon, cwfp, cwfn, cwip, cwin, and cwfb in the CMFB), so the
  generator stopped with "cwop is not a kit device". The trial copy had them
  removed. They have to leave those files before the files replace the drawn
  ones, because extraction now gives those loads.
- Spreading every track to a 1.2 um pitch took only 12 fF off foldp. Most of
  the folding node's wiring is in the devices' own columns, and in columns
  of neighbouring nets that run side by side down to a deep track. Shared
  track levels cut that second part (outn from 46.5 fF to 40.3 fF), and the
  p and n halves now match within 2.4 fF.
- The first version of shared levels stopped on foldn, whose trunk had to
  land inside two track stretches that do not overlap. A net that finds no
  room now gets a level of its own in the channel where its track is
  shortest, and the cell is drawn again.

Smaller cascodes and the DC gain
--------------------------------

The first speed cut shrank the cascodes to 180/0.3 um (PMOS) and 96/0.5 um
(NMOS), put 40% of the top current on vcmfb and ran the sinks at 22 fingers,
so the tops carried the tail plus 19%. The DC gain fell from 60.8 dB to
54.2 dB at ss_hot. Two things cost it. The PMOS-side amplifier had only 0.16
to 0.18 V of drain voltage against a vdsat of 0.19 V, so its gain was 5 to 6.
The tops at 0.1 V have a gds/ID of 3.3 /V, and length does not help there,
because 0.1 V is below their vdsat: the gm/ID tables give 2.75 /V at
L = 0.3 um and 2.58 /V at L = 1 um (gm/ID 16, 0.1 V, ss_hot). A wider top in
weak inversion would help, but it adds the folding-node load that the second
noise attempt already showed. What worked was a higher drain level for the
tops. A narrower xmpa moves it from 0.10 V to about 0.14 V, where gds/ID
falls to about 1.5 /V, and a longer NMOS-side amplifier (17/0.8 um with a
6.4/2 um load) adds about 1.4 dB.

Settling at ss_hot is decided at full output
--------------------------------------------

A faster loop at zero output did not settle faster. With the crossover at
117.5 MHz instead of 81 MHz, the PMOS-side regulating loop at 103 MHz instead
of 52 MHz and slewing done in 4.5 ns instead of 5.8 ns, the 50 MS/s error at
ss_hot rose from 2.33% to 2.88%. The loop bench at full output showed why. At
0.93 and 0.13 V each output stack has about 0.14 V, both cascodes of the
squeezed sides sit in triode (gds of 5.8 and 8.3 mS), each regulating
amplifier is left with 0.10 to 0.12 V of drain, and the loop crosses unity at
34 MHz with 4.9 dB of gain. The error then creeps over the last nanoseconds
with a time constant near 8 ns.

Two changes relieve the squeezed stacks. The sinks went from 22 to 16
fingers, which took the same OTA from 2.82% through 1.95% (18 fingers) to
1.43% at ss_hot, because the squeezed NMOS cascode carries less current in
triode. A sink level of about 0.09 V instead of 0.11 V gives that cascode
more room. One version with both reached 0.41% at ss_hot and 0.37% at tt,
but it also had eighth-size amplifier replicas and 54 fF CMFB capacitors,
which cost the regulating margins and the start-up (next notes). The
committed circuit gives 1.66% at ss_hot and 0.56% at tt. Which part of that
difference comes from the replicas, the capacitors or the 6 to 9 mV higher
static common mode of that version has not been separated. Both changes work
against the DC gain, which is why the tops' level stays high (previous note).
The price of 16 sink fingers is that the tops carry about the tail, not the
tail plus 15%, so the slewing side's cascode has almost no current while the
pair slews.

Half-width copies of the reference
----------------------------------

To save 5 uA the vpl branch (xmi3 and xmpl) was halved to 2/2 um and 4/2 um
at the same density. The tail fell from 331 uA to 294 uA at tt, because the
narrow copies do not hold the ratio. The branch stays at 4/2 and 8/2 um, and
the savings come from the amplifier replicas (one eighth of an amplifier
each) and the two level branches (half current each) instead.

Regulating-amplifier replicas and the loop margin
-------------------------------------------------

With each amplifier replica cut to an eighth of an amplifier to save bias
current, both regulating loops crossed unity near 53 MHz with 49 to 56 deg of
margin at tt (54 deg PMOS side, 49 deg NMOS side, integration phase), against
80 deg with half-size replicas. The replica's load diode (vbpc, vbnc) drives
the gates of every amplifier load, and at 5 uA its pole falls inside the
loops, which reach it through the shared source nodes vrp and vrn. The PMOS
replicas then went to a quarter of an amplifier and the NMOS replica to half
of one, which gave 67 to 71 deg and 61 to 62 deg at tt (probe bench). The
PMOS replicas went to a sixth later, and the vrp replica has since grown to
four thirds at that density (the two sections below).

The narrow NMOS replica had also moved the sinks' level, to 0.084 V instead
of 0.100 V at tt, and that lower level was what had brought the settling
error down. With the half-size replica the error went back up to 0.52% at tt
and 1.82% at ss_hot, so xmnb went from 2 um to 2.8 um to lower the level
again.

Smaller CMFB capacitors and the start-up
----------------------------------------

C1 = C2 = 54 fF instead of 75 fF took about 0.16% off the settling error at
ss_hot, but the common-mode start-up at ss_cold then took 21.5 cycles (23.5
from vcmfb at VDD) against the limit of 20. The output common mode recovered
by only about a fifth of its error per cycle. C1 and C2 stay at 75 fF. We
first put the slow recovery down to the larger vcmfb gate, but the next note
shows that the narrow CMFB switches were the cause.

Common-mode start-up at ss_cold
-------------------------------

The speed rework took the common-mode start-up at ss_cold from 16.5 cycles to
25.5 (26.5 from vcmfb at VDD, ``signoff sim signoff/tusvin.toml startup
--corner ss_cold --schematic``), against a limit of 20. The OTA was not what
held the common mode down. From 140 ns on, vcmfb sits within 10 mV of vbc,
the folding nodes, cascodes and sinks sit at their operating levels, and the
CM loop is in its linear range. What was slow is the SC CMFB itself. Each
cycle C2 should carry vcm - vbc onto C1 and remove about half of C1's error,
but it removed only about a fifth (the error at the p2 ends went -303, -235,
-190, -155 mV).

C2 did not settle within a phase. Every CMFB switch passes a level near
VDD/2: vcm at 0.54 V, the outputs near it, and vbc and vcmfb at 0.56 V at
ss_cold (0.75 V at tt, 0.88 V at ff_cold). At 1.08 V and -20 C the
0.5/0.13 um NMOS and 1/0.13 um PMOS of each switch then have about 0.5 V of
gate drive, close to their thresholds. In one phase 1 of that run C2's top
plate reached only 0.470 V against vcm at 0.540 V, and its bottom plate
0.613 V against vbc at 0.571 V, so C2 kept most of the charge that the
previous phase 2 had left on it. The level of vbc and vcmfb follows the OTA's
vcmfb device, which is why ss_cold is the corner that misses. Neither candidate
named before (the smaller vbp share with 16 sink fingers, the shorter vcmfb
devices) holds the common mode down, and the vcmfb gate capacitance does not
enter while the CM loop holds vcmfb.

The dip to about -300 mV that the recovery starts from comes from the bias
generator. vbn reaches its level only about 40 ns after the supply ramp
(0.13 V at 100 ns, 0.39 V at 140 ns), so the replica's sink is weak and vbc
rises to 0.84 V. The cycles of phase 1 in that time sample vcm - vbc about
0.3 V too low onto C2.

Every CMFB switch is now twice its first width, a 1/0.13 um NMOS and a
2/0.13 um PMOS. The same bench gives 16.0 cycles at ss_cold (17.5 from vcmfb
at VDD), and the error falls by about 30% a cycle (-231, -155, -108, -77 mV
at the p2 ends). Equal widths of 2 um were faster (13.5 cycles), but the
NMOS channel charge was then no longer cancelled by the PMOS, and the output
common mode at ff_cold moved from 5.6 mV to 16.5 mV against its 20 mV row.

The replica's diode loop
------------------------

The diode loop of the vbc replica runs from vbc through xrc, the regulated
folding-node replica xr1 and the cascode xrcas back to vbc. vbc was loaded
only by the small devices of the 1/14.3 replica (the gate of xrc at 7/0.2 um
and a few junctions), so the loop crossed at 430 MHz at ff_cold. That is
close to the crossover of the replica's own regulating loop (532 MHz), whose
closed-loop response the diode loop passes through, and the margin was
53.0 deg against 55 deg. A 4/2 um PMOS gate from vbc to VDD (xcvbc) made
itself the loop's dominant pole. It is tied to VDD because vbc is a gate
voltage referred to VDD. The loop then crossed at 175 MHz with 76.3 deg at
ff_cold, and kept 77.7 to 79.5 deg at the other corners (probe bench,
schematic). The gate is now 40/2 um in four fingers, because holding full
output moves vbc by about 1.4 mV at ss_hot and the larger gate spreads that
move over several cycles (attempts note, Output common mode after
consecutive full-scale steps). The diode loop keeps 87.7 to 88.1 deg (probe
bench in the sign-off inside ``.ci/run`` on 8b3f140, extracted core).

Replica size and the end of the step
------------------------------------

Figures in this note come from ``signoff sim signoff/tusvin.toml settle
--corner tt,ss_hot --schematic --samples 0``, with the levels from the ota
bench at ``--at devices=1``. The settling attempts 7 to 18 of the attempts
note give every figure.

The eighth-size replicas of attempt 5 looked like a current change, because
they move a larger share of xrps and xrns into the OTA's amplifiers. Giving
the amplifiers that current through wider sources with the committed
replicas (attempt 13) made ss_hot worse, 1.73% against 1.61%. Copying only
the replicas' narrow fingers at the committed currents (15 to 17) did not
move vrp far enough either. What the smaller replica really does is run its
load diode at a lower current and set vrp about 20 mV lower, and a smaller
vbc amplifier lifts the output common mode.

The vrp replica alone at an eighth (attempt 10) reached 1.17% at ss_hot, but
its output common mode read 22.0 mV there, against the 20 mV row. The vbc
amplifier has to shrink with it, so both PMOS replicas always move
together. The common-mode lift of the NMOS replica helps ss_hot too, but
the same lift is what left attempt 5 at 29.2 mV at ss_cold, so it stays out.
The fix is both PMOS replicas at about a sixth of an amplifier (xrap and
xrbp 0.55 um, xmbpc and xrbl 9.6 um in 2 fingers). The four-corner run
(``settle startup ota loop probe``, build/signoff/e4_confirm) gives 0.50%
at tt and 1.32% at ss_hot against 0.54% and 1.61%, with the regulating
margins at 62 to 73 deg and the output common mode at 19.6 mV at ss_cold.

The vrp replica and the loop through vbpc
-----------------------------------------

The vrp replica is now eight fingers of 0.55 um, four thirds of an
amplifier, at the density of the sixth-size replica above, and xmbpc is
scaled with it, so each amplifier still runs at its replica's density. The
vbc replica keeps its sixth-size amplifier. vrp, xrap, vbpc and the amplifier
loads form a loop whose gain is the loads' current over the replica's. At a
sixth that gain was 13, the loop rang after every slewing step, and the
output common mode rose by up to 30 mV in the next phase 1 (ff_low_cold).
At four thirds the gain is 1.6 and vrp needs no gate capacitor. The
PMOS-side regulating loops now cross at 0.97 to 1.26 times the main loop
instead of 0.37 to 0.47 (the same run).
The price is 48 uA more in xrps and the settling at 1.08 V, where the slow
vrp had given the output stacks room during the settling tail (attempts
note, Output common mode after consecutive full-scale steps).

Several benches in one signoff sim call
---------------------------------------

``signoff sim CONFIG A B C`` runs its benches at the same time, so one call
with six benches at four corners started 24 ngspice runs. Each call now takes
``-j 1`` when it names more than one bench.

Output common mode centred on its dip
-------------------------------------

With the start-up and settling changes together the extracted core gave
19.96 mV of output common mode at ss_cold and 20.3 mV on one seed of ten at
tt (``signoff run signoff/tusvin.toml`` on c6bb728). The worst phase end at
every corner was below vcm (-10.7 to -20.0 mV), where the common mode dips
after the step, while the level before the step was 3 to 13 mV above vcm.
The replica top xr75 then went 2% under its scale (13.15 um against
13.4 um), which lowers vbc and moved both levels up by 1.7 to 3.0 mV. The
worst phase end became 11.3, 17.7, 13.5 and 9.0 mV at tt, ss_cold, ss_hot and
ff_cold, and the ten seeds at tt stayed within 18.1 mV (settle bench,
extracted core). Once the settle bench also returned the output from full
scale, the worst phase ends lay above vcm after a return, and xr75 went to
13.5 um, 1% over its scale, which centres the phase ends between the dip and
the rise (attempts note, Output common mode after a return from full scale).

Non-overlap band across the corners
-----------------------------------

The non-overlap row asks for 150 to 350 ps, because a wider gap shortens the
integration window at ss_hot. The committed clock generator is still the NOR
latch (184 to 417 ps), and the row is listed in signoff/pending. The design
below met the band on the clkgen bench but was not kept, for the reason at
the end of this note. The NOR latch gave 184 ps at ff_cold and
417 ps at ss_hot, a spread of 2.27 against the 2.33 that the band allows, and
every resize spreads alike. In trial netlists run in the clkgen bench's deck,
larger latches and drivers gave 156 ps at ff_cold and 362 ps at ss_hot, and
merging each latch into its phase gates, which takes one gate out of the loop,
gave 126 and 307 ps. Each phase gate then combined its clock, its lag and the
other phase's main gate output, which reaches it through a poly resistor
(rppd, 2.5 and 3.7 kOhm) instead of coming from the other phase's driver. The
resistor's own crossing takes 79 to 84 ps at every corner
(sizing/tables/clkgen_delay.txt), and the gap now spreads by 1.7 from
ff_cold to ss_cold. The price is that a phase no longer waits for the other
phase's switch gates themselves, so the gap relies on the two phases' drivers
keeping step. Figures from ``signoff sim signoff/tusvin.toml clkgen --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2`` on the schematic:

=================  ======  =======  ======  =======
figure (ps)        tt      ss_cold  ss_hot  ff_cold
=================  ======  =======  ======  =======
nonoverlap before  269.0   404.2    416.8   183.6
nonoverlap after   214.8   290.4    274.9   169.4
early before       146.4   233.1    232.0   102.3
early after        155.2   243.0    247.3   105.2
=================  ======  =======  ======  =======

The first version kept the 0.5/1 um clock inverters, which now drive 16 and
26 um of gate inputs, and phase 2 ended 228 ps later after its clock edge
than phase 1 did (83 ps before). The next stage's generator runs on the
inverted clock, so its p1 switches opened before our p2e fell and kicked the
outputs by about 30 mV before the phase end, and the settle bench read a gain
of 1.031 at tt. With 1.5/3 um clock inverters the difference is 66 ps, and
``signoff sim signoff/tusvin.toml settle --corner tt --samples 0
--schematic -j 1`` gives a gain of 0.9951, a settling error of 0.440% and a
common-mode error of 5.21 mV, against 0.9953, 0.478% and 7.68 mV before.

The held-phase benches (ota, loop, noise, probe and the model bench) hold the
clock at one level and take an operating point of the whole stage. With
this clock generator that operating point failed to converge on the
extracted core ("trouble with node xclk.on1"): the ota and loop benches at
tt with phase 2 held, the probe bench at tt and ss_cold with phase 1 held
and at ss_hot with phase 2 held, and the noise bench at ss_cold. Nodesets on the phase gates'
outputs, the tracking resistors' far ends and the lag inverters fixed some
of the cases but not all (whole ``signoff run signoff/tusvin.toml -j 7`` on
d0ab4e0, stopped after its spec check). A row that gives no value fails, so
the NOR latch stays until a tracked delay whose held operating point
converges is found.

Regulating amplifiers of the OTA's own
--------------------------------------

In the attempts of the revised plan the regulating amplifiers had source
nodes of their own inside the OTA (rsp, rsn), each with a current device and
a level device whose gate sat on the bias generator's reference (vlp for the
folding nodes, vln for the sinks). Only gates of the OTA reached the bias
generator, and vrp was left to the replica's amplifier alone. The PMOS-side
amplifier was folded: its NMOS input sees foldp, a PMOS source on vbp feeds
its drain (foldcp), and a PMOS common-gate device carries the difference
into gcpp against an NMOS load. gcpp can then fall to about 0.3 V at full
output with no amplifier device in triode, which the single common-source
NMOS on vrp cannot do. None of it is in the committed circuit, for the
reasons below and in the attempts note, which keeps every trial. The
figures come from ``signoff sim signoff/tusvin.toml BENCH --schematic`` on
2026-12-26 unless a sentence names the extracted core.

The first folded amplifier had its common-gate devices on vbn, which sits
near 0.33 V at every corner. At ss_cold the common-gate VSG rose to
0.58 V, foldcp reached 0.974 V against a 1.08 V supply, and the PMOS
sources were left 0.106 V. The input current fell, the folding nodes
settled 25 mV below vlp, and the output common mode moved 33 mV. With the
common-gate gates on vbpg, a long PMOS diode on one iref copy (1/1 um at
10 uA), the sources kept 0.22 to 0.29 V at every corner.

A level device only sets its node exactly while it runs at the inputs'
density and drain voltage. The PMOS-side level device has its drain on VDD,
about 0.3 V above the inputs' drains, and its current is the sink less two
input currents that come from other mirrors, so the folding nodes sit -14 to
+40 mV off vlp depending on the corner (ff_cold and ss_hot). The replica in the bias generator
holds its top at vlp with its own amplifier and does not see that offset,
and at the tops' lower levels (attempts 2 to 4) the static common mode
spread over 43 mV across the corners. A replica that copies both
regulating amplifiers at half scale (attempt 4) narrowed the spread to
16 mV, but its PMOS-side copy closed a loop through the replica's small top
node with 1.6 deg of margin at ff_cold, fixed by a 10/4 um NMOS gate on gcr
(76 to 85 deg), and it came with other costs that the attempts note lists.
In attempt 5, at the drain levels of 606bf45, the output common mode before
the step sat at +2.7, -3.8, -12.3 and +5.4 mV at tt, ss_cold, ss_hot and
ff_cold, and the ten seeds at tt spread from -9.9 to +21.1 mV. With the
replica top xr75 at 12.6 um the worst phase end was 19.0 mV at ss_hot and
18.7 mV for the highest seed, about 1 mV inside both output_cm rows
(extracted core, ``signoff sim signoff/tusvin.toml settle --corner
tt,ss_cold,ss_hot,ff_cold --samples 10`` on d0ab4e0, with the clock
generator of the previous note). With the NOR latch's longer gap at ss_hot the
same circuit gave 21.3 mV there, and cm_startup took 20.5 cycles at ss_cold
(``signoff sim signoff/tusvin.toml settle startup`` at the four corners on
the extracted core). That is why attempt 5 is not in the committed circuit.

The regulating amplifiers' own noise grew with the rework (attempt 5). At ss_hot the
folded PMOS-side amplifier gives 19 nV/rtHz at the OTA pins (its PMOS
sources 9.8 and its inputs 7.3 nV/rtHz each, mostly flicker), because the
folding node's conductance turns the amplifier's noise voltage into output
current, and the lower the tops' drain level, the larger that conductance.
Sources on a long-channel PMOS mirror (32/2 um on vpl) took the noise at
ss_hot from 83 to 56 nV/rtHz in attempt 4, but slowed the amplifier and
loaded vpl, which also biases vbn, with 1.4 pF of gate. Attempt 5 kept the
short sources.

The model bench expected a slow error that decays with one sign. With the
faster amplifiers the held step settles within 0.07 mV at tt, and at ss_hot
it overshoots by 11.7 mV one phase after the edge and ends 0.7 mV short.
The bench now takes no slow term where both errors stay within 0.1 mV, and
a slow term of negative share where the error changes sign, with its time
constant from the two magnitudes. The model allows SLOW_SHARE from -1 to 1.
These changes stay, since they only widen what the bench can fit.
