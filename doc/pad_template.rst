Pad template
============

Every pad of the library sits in one frame that copies the footprint of the kit's sg13g2_io
cells. Because the outline, the ring bands and the pins are where the kit has them, our pads drop
into the ihp-sg13g2 pad flow (``make_io_sites``, ``place_pads``, ``place_corners``,
``place_io_fill``, ``connect_by_abutment``) and abut kit pads and fillers. The bond side is at
y = 0 and the core side at y = 180 um. The numbers live once, in ``bridgepads/template.py``.
``bridgepads/frame.py`` draws the frame from them into a pad's layout, and ``bridgepads/lef.py``
takes the site and symmetry of a pad from there.

.. figure:: images/pad_template.png
   :width: 45%

   The empty frame with the kit's layer colours. TopMetal2 is the darker orange and TopMetal1 the
   lighter one, with the TopVia2 straps between them. The dashed blue boxes mark the device zones
   and are drawn only in the picture, never in the GDS. The picture and
   ``build/gds/frame_empty.gds`` are made by ``scripts/render_frame.py``.

Size and site
-------------

=================  ==================  ===================  ==========
Cell               Size (um)           Site                 Symmetry
=================  ==================  ===================  ==========
every pad          80.000 by 180.000   sg13g2_ioSite        X Y R90
bp_corner          180.000 by 180.000  sg13g2_cornerSite    X Y R90
=================  ==================  ===================  ==========

The corner is as tall as a pad, so the ring closes without a step.

Ring bands
----------

The supplies run across the full width on TopMetal1 and TopMetal2, so neighbouring pads join
their rings by abutment. Each TopMetal2 band lies 1.5 um inside a TopMetal1 band of the same net
and is strapped to it by a TopVia2 array, which ``frame.py`` sizes from the TopMetal2 band. Our
single vss takes both of the kit's ground positions (its iovss and vss).

=====  ==============================  ==============================
Net    TopMetal1 y (um)                TopMetal2 y (um)
=====  ==============================  ==============================
vss    7.0 to 32.5 and 34.5 to 60.0    8.5 to 31.0 and 36.0 to 58.5
vddio  66.0 to 91.5 and 93.5 to 119.0  67.5 to 90.0 and 95.0 to 117.5
vss    126.0 to 134.0                  127.5 to 132.5
vdd    140.0 to 158.0                  141.5 to 156.5
vss    160.0 to 178.0                  161.5 to 176.5
=====  ==============================  ==============================

The TopMetal1 bands are exactly the kit's. The kit draws no TopMetal2 over vdd and the upper vss,
and ours there follow the same 1.5 um inset. Bands must keep TM1.a and TM1.b (1.64 um) and TM2.a
and TM2.b (2.00 um). The narrowest gap we use is 2.0 um on TopMetal1 and 5.0 um on TopMetal2.

Pins
----

Every pin is drawn as metal, as a pin shape on datatype 2 of the same metal and as a label on
datatype 25, which is how the kit's LVS deck reads them. A pad draws only the core-side pins it
needs, for example an input pad only p2c.

======  ========================  ===================  ==============  =========
Pin     Layers                    x (um)               y (um)          Direction
======  ========================  ===================  ==============  =========
pad     Metal2 to TopMetal2       5.00 to 75.00        0.0 to 3.0      INOUT
c2p     Metal2, 0.29 um wide      18.33 (left edge)    178.0 to 180.0  INPUT
c2p_en  Metal2, 0.29 um wide      21.38 (left edge)    178.0 to 180.0  INPUT
p2c     Metal2, 0.29 um wide      59.83 (left edge)    178.0 to 180.0  OUTPUT
vss     TopMetal1, TopMetal2      full width           ring bands      INOUT
vddio   TopMetal1, TopMetal2      full width           ring bands      INOUT
vdd     TopMetal1, TopMetal2      full width           ring bands      INOUT
======  ========================  ===================  ==============  =========

The pad stub is where the flow's bond pad meets the cell. Its metals are joined by via arrays,
and the Via2 to Via4 arrays are spaced 0.29 um apart instead of PDKMaster's 0.22 um, because the
kit's V2.b1 to V4.b1 ask for that in arrays larger than 3 by 3 and PDKMaster does not know those
rules.

Keep-outs
---------

=========================  ======================================  =============
Edge                       Layers                                  Distance (um)
=========================  ======================================  =============
x = 0 and x = 80           NWell, Activ, GatPoly, ThickGateOx      2.5
x = 0 and x = 80           Metal1 to Metal5                        1.0
y = 0 and y = 180          everything but the pins and the stub    1.0
=========================  ======================================  =============

Ring metal runs to the side edges. The 2.5 um side keep-out comes from the kit's neighbours,
whose pads and fillers draw NWell 0.62 um past their own side edges. With our wells 2.5 um
inside, the two stay 1.88 um apart, which meets NW.b1 (1.8 um between NWells of different nets).
The first plan had 1.0 um, which left 0.38 um (finding 11 of "Design review of the
architecture"). bp_ring_sample will place sg13g2_Filler2000 and sg13g2_IOPadIn beside our pads in
both flips to prove it in DRC.

Device zones
------------

Devices sit in three zones under the bands. The boundaries between zones may move by a few
microns from pad to pad, but the bands, pins and keep-outs never do.

==========  ==============  ===================================================  ===========
Zone        y (um)          Contents                                             NWell on
==========  ==============  ===================================================  ===========
driver      3 to 122        output NMOS and N diode in the substrate (lower      vddio
                            half), output PMOS and P diode in the driver NWell
                            (upper half)
hv_logic    122 to 146      level shifters, non-overlap, Schmitt trigger,        vddio
                            P-gate driver
lv_logic    151 to 177      flexcell rows (5.31 um pitch), HV level-down         vdd
                            inverters
==========  ==============  ===================================================  ===========

The vddio NWell of the HV logic zone and the vdd NWell of the LV logic zone must be at least
5.0 um apart, with a vss substrate ring between them. The 146 to 151 um gap between the two
zones is exactly that spacing, so a pad that grows its HV zone must move the LV zone up too.

Checking the frame
------------------

``template.problems(frame)`` lists every broken property of a frame description: bands that
overlap, sit too close, are too narrow, stop short of the full width or are not strapped, pins
or the stub off the kit's positions or outside the outline, keep-outs under their distances or
too close to a kit neighbour's NWell, and zones that overlap or break the well spacing.
``template.check()`` runs it on our own frame and must return an empty list.
``tests/test_template.py`` moves each value just past its limit and back, and compares the pins
and bands with the kit's own LEF (macro sg13g2_IOPadInOut30mA).

The LEF abstract
----------------

``python -m bridgepads.lef CELL`` reads ``build/gds/CELL.gds`` and writes
``build/lef/CELL.lef``. The size comes from the prBoundary box, the ports come from
``PORTS`` and ``KIND`` in ``bridgepads/cells/CELL.py``, and a pad gets CLASS PAD with the site
and symmetry above, while a leaf is CLASS BLOCK without a site. A pin is the union of the pin
shapes of a metal that carry the port's label. All other metal, of subcells too, goes under OBS.
A missing pin, a label off any pin shape or naming no port, a missing boundary or a GDS that
cannot be read stops the writer with a one-line message, and the old LEF stays as it was.
