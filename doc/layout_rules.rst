Layout rules of our own
=======================

Besides the kit's DRC, which signoff runs, we measure two of the kit's rules
with ``layout/rules.py`` (``make rules``). The script reads each GDS, takes
its single top cell flattened, and prints a count per rule and a line per
violation with the layer, the rule and the marker box in um. It exits with 0
when every file was read and is clean, 1 on a violation, and 2 when a file is
missing, empty, not GDS, unreadable, has no top cell or several, holds no
shapes, or cannot be measured (for example a metal edge that is neither
horizontal nor vertical).

Only drawing datatypes are read. Pin, fill and other purposes are ignored,
and TopMetal1 is not measured because neither the specification nor the kit
gives it a wide-line rule.

Latch-up (LU.b)
---------------

Every part of an N+ area outside NWell must lie within 20 um of a substrate
tie. The layers are derived as follows:

========== ===============================================================
N+ area    Activ not pSD, not nSD block, not NWell (PWell block is not
           removed, so N+ there is still checked)
tie        Activ and pSD, not NWell, not PWell block, and only the pieces
           that overlap a Cont
reach      each tie grown by a 64-gon inscribed in the 20 um circle
violation  each merged piece of N+ area outside the reach
========== ===============================================================

This is stricter than the rule in three ways. The inscribed 64-gon falls
short of the circle by up to 0.024 um. A tie counts only when it is
contacted. And the whole N+ area must be covered, where the kit's deck
passes an N+ shape that touches the grown tie anywhere.

Wide-metal spacing
------------------

The space beside a wide line must not fall below the rule value where the
parallel run is longer than the run limit:

========== ======== ================ ========== ==========
layer      rule     line wider than  run above  space
========== ======== ================ ========== ==========
Metal1     M1.e     0.3 um           1 um       0.22 um
Metal1     M1.f     10 um            10 um      0.6 um
Metal2-5   Mn.e     0.39 um          1 um       0.24 um
Metal2-5   Mn.f     10 um            10 um      0.6 um
TopMetal2  TM2.bR   5 um             50 um      5 um
========== ======== ================ ========== ==========

The wide part of a layer is its opening (shrunk by half the width and grown
back), which keeps exactly the parts wider than the limit. Each side of a
wide part that is also a side of the metal is extended outward by the rule
space into a window. Every connected piece of metal inside the window is
closer than the space, and its length along the side is the run. A piece
longer than the run limit is a violation, marked by the box between the side
and the piece. Two wide lines facing each other give the same box from both
sides, and it is counted once.

Taking the run from a connected piece is at least as strict as the
edge-to-edge projection that the kit's deck uses. A neighbour that jogs
within the space counts as one run (for example 0.6 um at 0.20 um and 0.6 um
at 0.21 um beside a 0.4 um Metal1 line make a 1.2 um run). A notch inside one
polygon beside a wide part is a space as well. The Inductor marker, which the
kit's TM2.bR leaves out of the wide lines, is not removed here.

Tests
-----

``tests/test_rules.py`` draws each case into a temporary GDS and knows its
exact count. The main cases are an N+ area 25 um from the nearest tie and
one 19 um away, Metal1 at 0.20 um and 0.22 um beside a 0.4 um line over 2 um,
a 0.9 um run at 0.20 um, Metal3 at 0.22 um, two 11 um Metal2 lines 0.5 um
apart over 11 um, TopMetal2 at 4 um beside a 6 um line over 60 um, and the
failures (missing file, garbled file, two top cells).
