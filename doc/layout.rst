Drawn core
==========

The OTA (tusvin_ota) and the CMFB (tusvin_cmfb) are drawn by
``layout/core.py`` with gdstk, as a layout designer would draw them: every row
of devices, every track, trunk and via sits at a coordinate written in the
script. Each transistor, tie and MIM unit is drawn from rectangles by the
script itself, with the contact pitch, enclosures and implants of the kit's
own MOS and MIM generators. ``make layout`` writes ``build/gds/tusvin_ota.gds``
and ``build/gds/tusvin_cmfb.gds``, and ``make layout-png`` redraws the two
pictures in this folder.

Both cells are mirror images of themselves about a vertical axis, with the p
and n nets swapped, so that the two signal halves carry the same wiring. The
OTA's axis is x = 24.23 um and the CMFB's x = 17.9 um.

.. image:: layout_tusvin_ota.png

What the script reads
---------------------

From ``spice/ota.spice`` and ``spice/cmfb.spice`` the script reads only the
sizes of each instance: ``w``, ``l`` and ``ng``. It looks at the instance lines
between ``.subckt`` and ``.ends`` and nothing else. Everything else is written
in the script: the model and the drain, gate and source nets of each instance
(``OTA_DEVICES``, ``CMFB_DEVICES``), the rows (``OTA_ROWS``, ``CMFB_ROWS``),
the MIM units (``CMFB_CAPS``), the trunks (``OTA_TRUNKS``, ``CMFB_TRUNKS``),
the mirrored net pairs (``OTA_MIRRORED``, ``CMFB_MIRRORED``) and the port list
of each cell. Every PMOS body is on vdd and every NMOS body on vss, through the
tap columns of its row.

A row is written as the y of the bottom of its active areas, a list of items
from the left, and the y of each net's Metal2 track in the channel below the
row (source and drain columns) and above it (gate bars). An item is either a
tap at x on a net, or an island at x with the net of its first column and the
fingers of each instance in order, for example
``(17.84, "tail", "xm1a:2 xm1b:4 xm1a:2 xm1b:2 xm1a:4 xm1b:2")``. Each finger
starts on the column that its neighbour left, so the island alternates between
the source and drain nets of its instances. Finger widths are ``w/ng`` and
finger lengths ``l`` from the netlist. A net written with two y, such as
``"vdd": (86.55, 82.35)``, gets a second track, a shield that only its trunk
joins.

OTA rows, bottom up (y of the active areas in um):

=========  ====  ======  ==============================================
Row        Type  y       Contents
=========  ====  ======  ==============================================
tail       n     2.73    xmt in two islands, xlanp/xlann between them
pair       n     17.74   xm1a/xm1b between two dummies
sink       n     42.15   xsnp/xsnn in two islands
ncasc      n     52.96   xcnp, xrapp/xrapn, xcnn
pcasc      p     69.37   xcpp, xranp/xrann, xcpn
top        p     87.18   xtpbp/xtpbn in two islands, xtpcp/xtpcn between
pload      p     101.99  xlapp/xlapn
=========  ====  ======  ==============================================

The CMFB has a row of NMOS switches (y 6.33 um), a row of PMOS switches
(16.34 um) and the four MIM units above them, side by side in the order xc2p,
xc1p, xc1n, xc2n. Each switch pair of one phase 1 and one phase 2 device shares
its capacitor node as a common drain.

Size changes
------------

A new size in a netlist reaches the drawing on the next ``make layout``, as
long as it still fits the written placement. The script checks the fit and
stops with a ``LayoutError`` otherwise, and then writes no GDS at all. The
limits are:

====================  ==================================================
Size                  Limit
====================  ==================================================
finger width          gate bars stay 0.2 um below the row's lowest gate
                      track, which leaves at least 0.3 um of growth in
                      every row
finger length         each island ends 0.5 um before the next island and
                      0.6 um before a tap
finger count (ng)     equal to the fingers written for the instance
MIM unit width        3 to 7 um, which keeps neighbouring plates 1 um apart
tracks of one level   0.5 um apart end to end after the columns moved
====================  ==================================================

For example, the input pair at 130 um instead of 128 um draws 16.25 um
fingers in the same places, while a tail at 0.6 um length no longer fits
before the next tap and stops the script. A copy of the netlists with every
MOS finger 0.3 um wider passed DRC, LVS and ``make rules`` (``signoff run -j 2
--only drc,lvs signoff/core.toml`` on that copy of 53f5b7f). A change beyond
these limits is a change of the script: the rows, islands, tracks and trunks
that it moves are rewritten by hand, on both sides of the axis, and DRC, LVS
and the symmetry of the extracted wiring are checked again. The script also
stops when an instance is missing, when the netlist holds an instance that the
script does not place (an ideal element, for example), when the model is not
the written one, and when ``m`` is not 1.

Matching
--------

Two equal devices of a group are interdigitated in two-finger units that share
their source columns. The input pair is ``A B B A B A A B`` (eight fingers a
side), common-centroid in one row and its own mirror image with A and B
swapped, with one shorted dummy finger on vss at each end. The dummies have
gate, source and drain on vss, so LVS drops them. The sinks are
``A B B A A B B A`` in the left island and the mirror image of that, with A
and B swapped, in the right one. The vcmfb sources (``A B B A A B B A A B``) and the
PMOS-side loads (``A B B A A B``) are one island each, again their own mirror
image with A and B swapped. With an odd number of units a side the centroids
of the two devices differ by 1/n of a unit pitch (0.23 um for the vcmfb
sources, 0.92 um for the loads). The top sources (xtpbp/n, 21 fingers a side)
fill two islands of 21 fingers, the right one the mirror of the left with p
and n swapped. The left one holds 11 fingers of xtpbp and 10 of xtpbn, in an
order that brings the centroids of the two devices within 0.02 um of each
other. The three small pairs of the regulating amplifiers (xlanp/xlann,
xrapp/xrapn and xranp/xrann) are two fingers a side, side by side on the axis.
C1 and C2 are equal 7 x 7 um units, C1 in the middle and C2 outside, and the
right two are drawn mirrored.

Ties and wells
--------------

Every row starts and ends with a tap column, and long rows have more taps
between their islands, so that no more than 18 um of diffusion lies between
two taps. NMOS rows have ptap ties (Activ and pSD) on vss. The kit's LU.b
rule (20 um to a tie) is measured by ``make rules`` on the written GDS. Each PMOS row
has one n-well from its first tap to its last, tied to vdd, and the wells of
neighbouring PMOS rows are joined across their channels.

Wiring
------

The Metal1 columns of the diffusion drop onto their own track below the row
through one Via1. They are as wide as the contacts (0.16 um, as in the kit's
MOS generator) and widen to 0.21 um only at the Via1. Each gate bar (poly with
contacts and a Metal1 strap) reaches its track above the row through one
Metal1 stub. A net that appears in more than one channel, and every port, has
a vertical Metal3 trunk at a written x, or a mirrored pair of them, with one
Via2 on each of its tracks. The port's label sits on the top end of its trunk
(the left one of a pair), and a trunk that serves a port alone is 2 um long. A
track runs from its first drop (or trunk) to its last, so nets that lie apart
along a row share one y, as foldp and foldn do under the PMOS cascodes. All
Metal1 to Metal3 lines are at most 0.3 um wide, so the wide-line spacing rules
never apply. The MIM units' plates come down to their channel through Metal4
stubs (the top plate through TopMetal1, TopVia1 and a Metal5 island).

The nets whose wiring sets the OTA's speed (foldp, foldn, outp and outn) have
their tracks and trunks placed with 0.9 um to a neighbour, or 1.5 um between
two of them, instead of 0.3 um.

Symmetry
--------

Each net of one half has its mirror in the other half:

======  ======================================================
Cell    Mirrored pairs
======  ======================================================
OTA     outp/outn, foldp/foldn, gcpp/gcpn, gcnp/gcnn, xnp/xnn,
        inp/inn
CMFB    outp/outn, c2tp/c2tn, c2bp/c2bn
======  ======================================================

Every island, tap, track and trunk of the left half has its mirror image in
the right half, so most of the symmetry comes for free. The p nets have their
trunks left of the axis and the n nets at the mirror x. A net without a mirror
has its trunk on the axis (vbn, vrp and vdd in the OTA, vcmfb in the CMFB) or,
where the axis is taken at that height, a pair of trunks at mirrored x (vss
and tail, for example).

Two nets of a pair that share one interdigitated island both run the whole
width of it, so their tracks cannot share one y. This happens in five
channels of the OTA: foldp/foldn under the input pair and under the top
sources, gcpp/gcpn under the PMOS-side loads, xnp/xnn under the sinks and
inp/inn over the input pair. Each such pair sits between two tracks of one supply (vdd in the PMOS
channels, vss in the NMOS ones) at equal spacing, for example vdd, foldp,
foldn and the vdd shield at 86.55, 85.35, 83.55 and 82.35 um. The columns (or
gate stubs) of both nets then run to the farther of the two tracks, so both
halves have the same length of Metal1 over the well or the substrate. The
xnp/xnn shield under the sinks is also the upper shield of inp/inn.

The extracted wiring must hold each net and its mirror within 3% of each
other in total, and within 0.3 fF in the coupling to every third net. A
coupling from a net of one half to a net of the other must equal its mirror
coupling within the same 0.3 fF (c2bp-outn against c2bn-outp, for example).
We sum the C lines of the netlists that ``signoff extract signoff/core.toml
tusvin_ota`` (and ``tusvin_cmfb``) writes. On 53f5b7f every coupling of the
CMFB equals its mirror to the last printed digit, and the largest difference
in the OTA is 0.07 fF (foldp-vss 5.62 fF against foldn-vss 5.69 fF).

Results
-------

Run with ``signoff run -j 4 signoff/core.toml`` on 53f5b7f (SIGNOFF PASS,
with the missing_via fault caught by LVS). Wiring is the total capacitance
between nets that Magic extracts, figure CELL.wiring_fF of the pex check.

===========  ================  =====  =====  ===========
Cell         Size (um)         DRC    LVS    Wiring (fF)
===========  ================  =====  =====  ===========
tusvin_ota   46.48 x 114.27    clean  match  456.2
tusvin_cmfb  35.80 x 37.22     clean  match  61.0
===========  ================  =====  =====  ===========

The DC gain of the same run, simulated on the extracted OTA (row dc_gain, at
least 60 dB):

=======  =========
Corner   Gain (dB)
=======  =========
tt       64.41
ss_cold  64.38
ss_hot   61.17
ff_cold  67.13
=======  =========

The wiring per net, summed over every neighbour from the C lines of the
extracted netlists of the same commit:

=====  =====  ==========  ==========
Cell   Pair   p (fF)      n (fF)
=====  =====  ==========  ==========
OTA    out    30.25       30.25
OTA    fold   77.89       77.94
OTA    gcp    31.25       31.26
OTA    gcn    21.30       21.31
OTA    xn     35.75       35.87
OTA    in     13.86       13.89
CMFB   out    6.28        6.28
CMFB   c2t    7.55        7.55
CMFB   c2b    9.70        9.70
=====  =====  ==========  ==========

What is left on the folding nodes is mostly in the devices' own columns:
between the drain and source columns of the top sources (each drain column
sits between two vdd columns over a 9.1 um finger), and between the source
and drain columns of the PMOS cascode. Only fewer or wider fingers take these
down.
