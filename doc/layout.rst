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

.. image:: layout_tusvin_ota.png

What the script reads
---------------------

From ``spice/ota.spice`` and ``spice/cmfb.spice`` the script reads only the
sizes of each instance: ``w``, ``l`` and ``ng``. It looks at the instance lines
between ``.subckt`` and ``.ends`` and nothing else. Everything else is written
in the script: the model and the drain, gate and source nets of each instance
(``OTA_DEVICES``, ``CMFB_DEVICES``), the rows (``OTA_ROWS``, ``CMFB_ROWS``),
the MIM units (``CMFB_CAPS``), the trunks (``OTA_TRUNKS``, ``CMFB_TRUNKS``)
and the port list of each cell. Every PMOS body is on vdd and every NMOS body
on vss, through the tap columns of its row.

A row is written as the y of the bottom of its active areas, a list of items
from the left, and the y of each net's Metal2 track in the channel below the
row (source and drain columns) and above it (gate bars). An item is either a
tap at x on a net, or an island at x with the net of its first column and the
fingers of each instance in order, for example
``(15.92, "tail", "xm1a:2 xm1b:4 xm1a:4 xm1b:4 xm1a:2")``. Each finger starts
on the column that its neighbour left, so the island alternates between the
source and drain nets of its instances. Finger widths are ``w/ng`` and finger
lengths ``l`` from the netlist.

OTA rows, bottom up (y of the active areas in um):

=========  ====  ======  ==============================================
Row        Type  y       Contents
=========  ====  ======  ==============================================
tail       n     2.73    xlanp/xlann, xmt in three islands
pair       n     17.74   xm1a/xm1b between two dummies, xrapp/xrapn
sink       n     42.15   xsnp/xsnn in four islands
ncasc      n     52.96   xcnp, xcnn
pcasc      p     69.37   xcpp, xcpn, xranp/xrann
top        p     87.18   xtpbp/xtpbn in four islands, xtpcp/xtpcn
pload      p     101.99  xlapp/xlapn
=========  ====  ======  ==============================================

The CMFB has a row of NMOS switches (y 6.33 um), a row of PMOS switches
(16.34 um) and the four MIM units above them, side by side in the order xc1p,
xc1n, xc2p, xc2n. Each switch pair of one phase 1 and one phase 2 device shares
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
                      track, which leaves 0.3 um of growth in every row
finger length         each island ends 0.5 um before the next island and
                      0.6 um before a tap
finger count (ng)     equal to the fingers written for the instance
MIM unit width        3 to 7 um, which keeps neighbouring plates 1 um apart
tracks of one level   0.5 um apart end to end after the columns moved
====================  ==================================================

For example, the input pair at 130 um instead of 128 um draws 16.25 um
fingers in the same places, while a tail at 0.6 um length no longer fits
before the next tap and stops the script. A copy of the netlists with every
MOS finger 0.3 um wider, the limit of the tallest island in each row, passed
DRC, LVS and ``make rules`` (``signoff run -j 2 --only drc,lvs
signoff/core.toml`` on that copy of 5b2c67e). A change beyond these limits is a
change of the script: the rows, islands, tracks and trunks that it moves are
rewritten by hand, and DRC and LVS are run again. The script also stops when
an instance is missing, when the netlist holds an instance that the script
does not place (an ideal element, for example), when the model is not the
written one, and when ``m`` is not 1.

Matching
--------

Two equal devices of a group are interdigitated in two-finger units in the
order ABBA, repeated, and the units share their source columns. For the input
pair this gives ``A B B A A B B A`` (eight fingers a side), common-centroid in
one row, with one shorted dummy finger on vss at each end. The dummies have
gate, source and drain on vss, so LVS drops them. The top sources (xtpbp/n with
21 fingers a side, so the last unit of each side is one finger), the vcmfb
sources, the sinks and the regulating amplifiers' loads are interdigitated the
same way. With an odd number of units the centroids of the two sides differ by
1/n of a unit pitch. C1 and C2 are equal 7 x 7 um units next to each other.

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
a vertical Metal3 trunk at a written x with one Via2 on each of its tracks.
The port's label sits on the top end of its trunk, and a trunk that serves a
port alone is 2 um long. A track runs from its first drop (or trunk) to its
last, so nets that lie apart along a row share one y, as foldp and foldn do
under the PMOS cascodes. All Metal1 to Metal3 lines are at most 0.3 um wide,
so the wide-line spacing rules never apply. The MIM units' plates come down to
their channel through Metal4 stubs (the top plate through TopMetal1, TopVia1
and a Metal5 island).

The nets whose wiring sets the OTA's speed (foldp, foldn, outp and outn) have
their tracks and trunks placed with 0.9 um to a neighbour, or 1.5 um between
two of them, instead of 0.3 um.

The coordinates were taken from the placement that the earlier generator
script found for the committed netlists, so the drawn cells are the same as
before, shape for shape. No design failure was met in this change.

Results
-------

Run with ``signoff run -j 2 signoff/core.toml`` on 0931ef6 (SIGNOFF PASS,
with the missing_via fault caught by LVS). Wiring is the total capacitance
between nets that Magic extracts, figure CELL.wiring_fF of the pex check.

===========  ================  =====  =====  ===========
Cell         Size (um)         DRC    LVS    Wiring (fF)
===========  ================  =====  =====  ===========
tusvin_ota   49.08 x 114.27    clean  match  455.1
tusvin_cmfb  35.80 x 37.22     clean  match  65.1
===========  ================  =====  =====  ===========

The DC gain of the same run, simulated on the extracted OTA (row dc_gain, at
least 60 dB):

=======  =========
Corner   Gain (dB)
=======  =========
tt       64.42
ss_cold  64.38
ss_hot   61.18
ff_cold  67.14
=======  =========

The OTA's wiring per net, summed over every neighbour from the C lines of the
extracted netlist that ``signoff extract signoff/core.toml tusvin_ota`` wrote
on the same commit:

=======  ===========
Net      Wiring (fF)
=======  ===========
foldp    77.2
foldn    79.1
outp     30.2
outn     31.4
=======  ===========

The same run on 06aca85, the last commit with the generator script, gave the
same figures, and the extracted netlists of the two are the same file. The
extracted settle bench (``signoff sim signoff/tusvin.toml settle --corner
tt,ss_hot --samples 0``) and the loop and probe benches at tt also gave the
same figures on both commits, to the last printed digit.

What is left on the folding nodes is mostly in the devices' own columns:
between the drain and source columns of the top sources (each drain column
sits between two vdd columns over a 9.1 um finger), and between the source
and drain columns of the PMOS cascode. Only fewer or wider fingers take these
down.
