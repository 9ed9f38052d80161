Drawn core
==========

The OTA (tusvin_ota) and the CMFB (tusvin_cmfb) are drawn by
``layout/core.py`` with gdstk. Every transistor, tie and MIM unit is drawn
from rectangles by the script, with the contact pitch, enclosures and implants
of the kit's own MOS and MIM generators. ``make layout`` writes
``build/gds/tusvin_ota.gds`` and ``build/gds/tusvin_cmfb.gds``, and
``make layout-png`` redraws the two pictures in this folder.

.. image:: layout_tusvin_ota.png

Sizes and placement
-------------------

Widths, lengths and finger counts are read from ``spice/ota.spice`` and
``spice/cmfb.spice`` on every run, so a change of size there only needs
``make layout`` and the checks again. Where each instance goes is declared
once, in the tables ``OTA_ROWS``/``OTA_PLACE`` and ``CMFB_ROWS``/``CMFB_PLACE``
near the top of the script. An instance gets a row and a group. Rows are
stacked bottom up in the order listed and centred on the widest one, and
groups are placed left to right in the order in which the table first names
them. The script stops with an error when the netlist has an instance that
the table lacks, when the table names one that the netlist lacks, or when the
netlist holds anything but sg13_lv_nmos, sg13_lv_pmos and cap_cmim (the wire
load estimates had to leave the netlists for that reason).

A new device therefore needs one line in the table. A new row needs one
line in the row list, with its type: ``n``, ``p`` or ``c`` for MIM units.

OTA rows, bottom up:

=========  ====  =============================================
Row        Type  Groups
=========  ====  =============================================
tail       n     xlanp/xlann, xmt
pair       n     xm1a/xm1b with dummies, xrapp/xrapn
sink       n     xsnp/xsnn
ncasc      n     xcnp, xcnn
pcasc      p     xcpp, xcpn, xranp/xrann
top        p     xtpbp/xtpbn, xtpcp/xtpcn
pload      p     xlapp/xlapn
=========  ====  =============================================

The CMFB has a row of NMOS switches, a row of PMOS switches and the four MIM
units above them (xc1p, xc1n, xc2p, xc2n, side by side). Each switch pair of
one phase 1 and one phase 2 device shares its capacitor node as a common
drain.

Matching
--------

A group of two equal devices is interdigitated in two-finger units in the
order ABBA, repeated, and the units share their source columns. For the input
pair this gives ``A B B A A B B A`` (eight fingers a side), common-centroid in
one row, with one shorted dummy finger on vss at each end. The dummies have
gate, source and drain on vss, so LVS drops them. The top sources (xtpbp/n
with 21 fingers a side, so the last unit of each side is one finger), the
vcmfb sources, the sinks and the regulating amplifiers' loads are
interdigitated the same way. With an odd number of units the centroids of the
two sides differ by 1/n of a unit pitch.

Groups of unequal devices are placed one after the other, each turned so that
it shares the column of its neighbour where the nets allow.

Ties and wells
--------------

Every row starts and ends with a tie column, and another is inserted before
the run of diffusion since the last tie would pass 18 um. Long devices are cut
into islands at a source column on the well's net for that. NMOS rows get
ptap ties (Activ and pSD) on vss. The kit's LU.b check (20 um to a tie) passes
with this rule.

The bulk of each PMOS comes from the netlist. Groups are taken in table order,
and each run of groups on one bulk net gets a well of its own, with ntap
columns on that net at both ends. A PMOS cascode whose bulk is its source
(``xcpp ... foldp foldp``) therefore sits in a foldp well, tied to foldp. Two
wells on different nets are kept 1.8 um apart (NW.b1 of the kit's DRC deck,
the minimum p-well width between n-wells of different nets). In a row this is
a wider gap between the two tie columns, and between rows the upper row is
moved up when its channels do not already give the room. Wells of the same
net in neighbouring rows are joined across the channels. The script checks
the spacing of every pair of wells again before it writes the cell.

Two cases stop the script. An NMOS with a bulk other than vss would need an
isolated p-well, which is not drawn, because every NMOS sits in the common
substrate. A group whose devices have different bulk nets cannot share a well,
so each bulk net needs a group of its own.

Wiring
------

Below each row runs a channel of horizontal Metal2 tracks for the source and
drain nets of the row, and the Metal1 columns of the diffusion drop onto their
own track through one Via1. The columns are as wide as the contacts (0.16 um,
as in the kit's MOS generator) and widen to 0.21 um only at the Via1. Above
the row a second channel carries the gate nets. Each gate bar (poly with
contacts and a Metal1 strap) reaches its track through one Metal1 stub. A net
that appears in more than one channel, and every port, gets a vertical Metal3
trunk with one Via2 on each of its tracks. The port's label sits on the top
end of its trunk. All Metal1 to Metal3 lines are at most 0.3 um wide, so the
wide-line spacing rules never apply. The MIM units' plates come down to their
channel through Metal4 stubs (the top plate through TopMetal1, TopVia1 and a
Metal5 island).

A track only spans the columns that drop onto it, so nets that lie apart
along the row can share one level of the channel. Tracks are put on the
lowest level where they stay 0.3 um clear of the tracks already there, in the
order in which their columns appear. In the row of PMOS cascodes, for
example, foldp and foldn share the first level under vdd and outp and outn
the second, so both halves come down equally far. The trunk of a net on a
shared level must land inside the net's own track, because a longer track
would run into its neighbour. When no such place is free, the net gets a
level of its own in the channel where its track is shortest, and the cell is
drawn again. The OTA takes eleven such steps.

The nets whose wiring sets the OTA's speed (foldp, foldn, outp and outn,
listed in ``OTA_SPACED``) get 0.6 um more on each side of their tracks and
trunks, which takes the gap to a neighbour from 0.3 um to 0.9 um, or 1.5 um
between two of them.

Results
-------

Run on 2026-12-25 with ``signoff run signoff/core.toml --only drc,lvs,pex -j
2`` on the GDS that ``make layout`` writes for the committed netlists. Wiring
is the total capacitance that Magic extracts between nets, figure
CELL.wiring_fF of the pex check. The gain row of the core runs in ``make
test``, not in this run.

===========  ================  =====  =====  ===========
Cell         Size (um)         DRC    LVS    Wiring (fF)
===========  ================  =====  =====  ===========
tusvin_ota   49.08 x 114.27    clean  match  455
tusvin_cmfb  35.80 x 37.22     clean  match  65
===========  ================  =====  =====  ===========

The OTA's wiring per net, summed over every neighbour from the C lines of the
extracted netlist of the same run:

=======  ========
Net      Wiring (fF)
=======  ========
foldp    77.2
foldn    79.1
outp     30.2
outn     31.4
=======  ========

An earlier sizing of the OTA (tops 273/0.3 um and 84/0.3 um, cascodes
240/0.5 um and 192/0.8 um) measured 64.56 x 118.41 um with 555 fF of wiring,
111.2 fF on foldp before the narrow columns, the shared levels and the spaced
nets and 87.1 fF after them. What is left on the folding nodes is mostly in
the devices' own columns: between the drain and source columns of the top
sources (each drain column sits between two vdd columns over a 9.1 um
finger), and between the source and drain columns of the PMOS cascode. Only
fewer or wider fingers take these down. Wider gaps than 0.6 um did not help,
because the trunks grow longer and the fringe to the substrate takes over.

With an earlier version of the script, DRC and LVS also passed on a copy of
the netlists with every OTA width scaled by 1.25, and on a sizing with each PMOS cascode in a well on its source. The
committed cascodes have their bulk on vdd. A well on foldp would add its
junction to the substrate, which neither the schematic nor the extracted
netlist holds.
