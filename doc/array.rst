Bitcell array
=============

The array holds the 256 bitcells of the macro, 16 word lines by 16 column pairs. It is drawn by two Magic scripts, layout/bitcell.tcl for the cell and its tap row and layout/array.tcl for the array, which paint Magic's own layer types for the kit and place the cell with getcell. CI builds the GDS from the scripts. The array is extracted (capacitance only) and simulated in place of its schematic, spice/array.sp, in every bench of the macro that holds it, and it is signed off on its own in the array configuration.

.. image:: array_corner.png

The picture shows the lower left corner of the array, four columns by four rows above the tap row.

Cell
----

The cell is the 6T cell of spice/bitcell.sp with its sizes, 3.93 um wide and 1.09 um high (4.28 um2). It is a thin cell: each inverter's NMOS and PMOS stand in a strip of their own across the cell's height, the two NMOS strips at the outer edges beside their bitlines and the two PMOS strips in one NWell in the middle. Along each NMOS strip the bitline contact, the access device, the storage-node contact shared by the access and pull-down devices, the pull-down and the vss contact follow one another, so the access and pull-down devices share their diffusion and one contact. The width is set by the spacing between N+ and the NWell and by the NWell's enclosure of P+ (SG13G2 Layout Rules, section 5.1, NW.c and NW.d), the height by the contact and gate spacings and by the space between the crossing's Metal1 and the vdd via (section 5.16, M1.b).

The left half is drawn and mirrored onto the right, so the six devices have equal sizes and junction areas. The cross-coupling alone differs between the halves, because two mirror-image paths from each storage node to the other inverter's gate would meet on the axis: one gate contact sits above the other, and each node's Metal1 crosses the axis at its own height. The extracted wiring is 0.76 to 0.81 fF on q and 0.78 to 0.79 fF on qb (``signoff extract signoff/array.toml array``, 2026-12-26).

==========  ===========  ====================================================================
Layer       Direction    Nets
==========  ===========  ====================================================================
Poly        across       gates, and word-line segments to contacts on the cell's side edges
Metal1                   storage nodes, landing pads, supply contacts
Metal2      up           bl and blb, 0.5 um in from each side, and vdd on the axis
Metal3      across       the word line, and vss on the edge shared by two rows
==========  ===========  ====================================================================

Odd columns are mirrored sideways and odd rows upside down, so neighbours share the word-line contacts on the side edges, the bitline contacts on the bitline edge and the supply contacts on the supply edge. The vss via sits on the corner that four cells share.

The kit's stock cell pair (RM_IHPSG13_1P_BITKIT_CELL_2x1) spans 3.11 by 3.06 um on the foundry's memory rules, 4.76 um2 a bit. The Biorix cell uses the kit's logic rules and its own smaller devices.

Array and ties
--------------

A tap row lies under row 0 and over row 15. In each column it holds a substrate tie between the NMOS strips of neighbouring columns, joined by a Metal1 vss rail, and a well tie under the column's vdd line, joined by a Metal3 vdd rail. The well tie is drawn as Magic's nsd and not as its ntap, because Magic writes nBuLay under any well that holds an ntap and reads nBuLay in a well narrower than 2.28 um back as a PNP. A Metal2 vss strap beyond the right edge joins the vss lines and both tap rails. The array with its tap rows and strap is 63.8 by 19.1 um (1220.6 um2), 4.77 um2 a bit. The project's own script measures 9.21 um from the farthest N+ active outside a well to a substrate tie, within the 20 um of LU.b, and finds no wide-metal spacing violation (CI run of commit ac7178d).

The ports are labelled at the array's edges at the column and row pitch: bl and blb at the bottom edge, the word lines at the left edge, vdd on the bottom tap rail and vss on the strap.

The cell is also checked on its own, as the layout bitcell: one cell standing on one column of the tap row with the strap, built by the same code as the array, because a cell without ties leaves its bodies floating in LVS.

Extraction
----------

The array passes the kit's DRC with no violation and matches spice/array.sp in LVS (1536 devices and 50 ports), and the cell alone on its tap row matches spice/bitcell.sp (6 devices and 5 ports), in the CI run of commit ac7178d. The extracted array leaks 1.61 nA a bit at ff_hot in the same run. The figures below come from the extraction of that run (whole array) and from ``signoff extract signoff/array.toml array`` on the same layout (each net).

================================  ==================  ==================
Net                               Extracted wiring    Estimate before
================================  ==================  ==================
one bitline (bl5)                 5.32 fF             30 fF
every bitline                     5.10 to 5.32 fF     30 fF
one word line (wl5)               20.86 fF            15 fF
end word lines (wl0, wl15)        19.49 fF            15 fF
whole array                       671.7 fF
================================  ==================  ==================

A bitline's wiring couples mostly to the word lines (1.97 fF), vss (1.21 fF), the cells' storage nodes (0.83 fF), vdd (0.80 fF) and the neighbouring bitline (0.51 fF). A word line couples mostly to vss (9.71 fF) and to the next word line across the shared edge (5.46 fF). The junction areas and gate loads of the devices are in the extracted devices, not in these figures. The replica column and the column slices of the sensing, timing and model benches carry these values in place of the estimates.
