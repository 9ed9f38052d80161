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
top        p     xtp75p/xtp75n, xtpcp/xtpcn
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
gate, source and drain on vss, so LVS drops them. The top sources (15 units a
side), the vcmfb sources (odd finger count, so the last unit of each side is
one finger), the sinks and the regulating amplifiers' loads are
interdigitated the same way. With an odd number of units the centroids of the
two sides differ by 1/n of a unit pitch, which is 0.09 um for xtp75p/n.

Groups of unequal devices are placed one after the other, each turned so that
it shares the column of its neighbour where the nets allow.

Ties and wells
--------------

Every row starts and ends with a tie column, and another is inserted before
the run of diffusion since the last tie would pass 18 um. Long devices are cut
into islands at a source column on the rail for that. NMOS rows get ptap ties
(Activ and pSD) on vss, PMOS rows ntap ties on vdd, and one NWell covers the
PMOS rows. The kit's LU.b check (20 um to a tie) passes with this rule.

Wiring
------

Below each row runs a channel of horizontal Metal2 tracks, one for each
source or drain net of the row, and the Metal1 columns of the diffusion drop
onto their own track through one Via1. Above the row a second channel carries
the gate nets; each gate bar (poly with contacts and a Metal1 strap) reaches
its track through one Metal1 stub. A net that appears in more than one channel,
and every port, gets a vertical Metal3 trunk with one Via2 on each of its
tracks. The port's label sits on the top end of its trunk. All Metal1 to Metal3
lines are at most 0.3 um wide, so the wide-line spacing rules never apply. The
MIM units' plates come down to their channel through Metal4 stubs (the top
plate through TopMetal1, TopVia1 and a Metal5 island).

Results
-------

Run on 2026-12-25 with ``signoff run signoff/core.toml`` (whole, which ended
SIGNOFF OPEN on the gain row below). Wiring is the total capacitance that
Magic extracts between nets, figure CELL.wiring_fF of the pex check.

===========  ================  =====  =====  ===========
Cell         Size (um)         DRC    LVS    Wiring (fF)
===========  ================  =====  =====  ===========
tusvin_ota   64.56 x 116.66    clean  match  585
tusvin_cmfb  35.80 x 36.42     clean  match  65
===========  ================  =====  =====  ===========

The folding nodes carry the most wiring, 111 fF (foldp) and 102 fF (foldn)
summed over every neighbour, 45 fF of it to vdd between the interleaved
source and drain columns of the top sources. The schematic's old estimate was
15 fF.

The same DRC and LVS pass on a copy of the netlists with every OTA width
scaled by 1.25 (the OTA then measures 64.56 x 134.38 um).
