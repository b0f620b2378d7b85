Layout
======

Three blocks are drawn, each by a short klayout.db script under layout/: the source array (unit_array), the
switch row (switch_driver) and the cascodes with their gate amplifiers (cascode_bias). ``make gds`` draws all
three into build/gds/, and every whole-circuit bench of signoff/steer.toml simulates the three from their
extractions. The rest of the circuit (bias_mirror, the trim DACs, keep-alive and half-step cell of
source_array, cal_sense and data_path) and the wiring between blocks are still schematic, and steer_dac
carries an estimate of each run between blocks as a plain capacitor.

Implant enclosure
-----------------

The kit's rule psd.5a (nsd.5a) asks psdm (nsdm) to enclose each tap and diffusion by 0.125 um, except along an
edge that butts active area of the other implant. signoff's DRC does not report it: its KLayout deck,
sky130A_mr.drc, holds no implant enclosure rule, and Magic's full rules pass a tap whose psdm ends flush with it.
layout/implant_enclosure.py checks it on the flattened top cell, and tests/test_implant_enclosure.py draws the
three blocks and requires no miss in any of them. All three pass (``python3 -m pytest -q
tests/test_implant_enclosure.py``).

OUTS wiring budget
------------------

OUTS is the node to keep short, because the keep-alive alone discharges it after a falling full-scale step. Before
the output path was drawn, outs_cap read 0.142 pF at ss_cold against its 0.15 pF limit and settling 55.0 ns against
60 ns, both with 35 fF of estimated OUTS wiring (25 fF in switch_driver and 10 fF in cascode_bias). With those
estimates taken out and only the 5 fF run between the blocks left in, the schematic gives 0.112 pF at ss_cold
(``signoff sim signoff/steer.toml outs_cap --corner ss_cold`` on the schematics of commit a398304). The drawn OUTS
was therefore given the same 35 fF in all, split before drawing as below, and each block's share was checked on
the extraction of its first placement.

=================================== ============ ==================================================
Part of OUTS                        Budget       Drawn (extracted wiring, junctions excluded)
=================================== ============ ==================================================
switch_driver: fourteen switch      20 fF        15.99 fF (19.19 fF at the first placement)
drains and the OUTS bus
cascode_bias: output cascode        10 fF        13.80 fF (5.89 fF OUTS, 7.91 fF FBO), 3.8 fF over
source, the amplifier's three                    its share for the met3 strap to the shunt's gate
inputs and the shunt's gate
(OUTS and FBO)
Run between the blocks              5 fF         5 fF, an estimate in steer_dac until it is drawn
Total                               35 fF        34.8 fF
=================================== ============ ==================================================

With both blocks extracted, outs_cap reads 0.122, 0.132 and 0.114 pF at tt, ss_cold and ff_hot, and settling
38.9, 54.6 and 38.0 ns (signoff/steer.toml in the clean-clone CI run of commit f1425c5). The drawn switch drains of the wider switches are shared by
two fingers, which halves the junction that OUTS sees, so the drawn node is lighter than the schematic one even
though its wiring is close to the estimate.

Source array
------------

The drawn leaf of the source array is ``unit_array``: 1,010 unit cells in 15 segments, each cell a w=1 l=15
nfet_01v8 source under its own w=1 l=1 nfet_01v8 cascode. layout/unit_array.py draws it with klayout.db and
writes build/gds/unit_array.gds (top cell ``unit_array``). The placement map is kept apart in
layout/array_map.py, which has no KLayout import, so that its tests run under plain pytest.

.. image:: unit_array.png
   :width: 60%

The picture shows diffusion (green), poly (red), met1 (blue), met2 (orange) and met3 (purple).

Floorplan
~~~~~~~~~

Each cell is one vertical diffusion strip 1 um wide. From its source end it holds the VSS contact, the VBN
gate (l=15), the source-drain contact, the VCN gate (l=1) and the cascode drain contact. A row of cells shares
one horizontal VBN poly strip and one VCN poly strip, contacted in the gaps at both ends of the row and taken to
the VBN and VCN spines in met2. Rows are mirrored in pairs. Two rows meet at their source ends over a shared
p+ tap and a VSS rail of li1 and met1, and at their drain ends across a channel of horizontal met2 tracks, one
track for each net that the row uses. Every cell reaches its two tracks with met1 stubs and via1. At the left
edge, vertical met3 spines collect the source-drain nets (SM0 to SX), and at the right edge the cascode drains
(CM0 to CX). VBN and VCN have a spine on each side, joined by met2 above the array. The VSS rails meet met1
straps at both edges. A p+ tap runs along both ends of every row, so no diffusion lies more than about 9 um
from a tap.

The map has 8 rows of 128 active slots. The left half of every row is eight blocks of eight slots, and each
block holds one cell of every MSB unit and one binary slot (B6, B5, B6, B4, B6, B5, B6 and a spare, in block
order). The order of the units shifts by one place from block to block and by three places from row to row,
so each unit is spread evenly along every row and has the same number of cells in every row. The right half
is the left half turned through 180 degrees about the centre of the array, so every segment with an even
number of cells is made of pairs placed symmetrically about the centre. Columns 56 to 71 of rows 3 and 4 are a
centre cluster written out in full in the map: the single cells of B0 and the extra LSB sit in the two slots
next to the centre, with B1, B2, B3 and one cell of each MSB unit around them.

A full ring of dummy cells surrounds the active slots, so the map is 10 rows of 130 cells. The ring's gates
are cut from the row poly and tied to VSS, together with their drains and sources. The 14 spare slots inside
the array are dummies too, but they share the row poly, so their gates sit on VBN and VCN. The dummy lines of
cells/unit_array.spice follow exactly this (276 ring cells and 14 spares).

The script prints each segment's cell count and centroid offset from the centre of the active slots, in
pitches (columns, rows):

============== ======= ========= ========
Segment        Cells   Columns   Rows
============== ======= ========= ========
M0 to M6       126     +0.000    +0.000
B6             64      +0.000    +0.000
B5             32      +0.000    +0.000
B4             16      +0.000    +0.000
B3             8       +0.000    +0.000
B2             4       +0.000    +0.000
B1             2       +0.000    +0.000
B0             1       -0.500    -0.500
X (extra LSB)  1       +0.500    +0.500
============== ======= ========= ========

Because the row pitch alternates between a VSS region and a channel, the drawn offset of B0 and the extra
LSB is 0.7 um along the row and 8.4 um across it, about 0.3 of the mean row pitch.

Size
~~~~

============================================ ===============
Column pitch                                 1.4 um
Diffusion strip                              1.0 x 17.09 um
Rows sharing a VSS region (diffusion gap)    1.01 um
Channel, 40 tracks (rows 0-1 and 6-7)        17.92 um
Channel, 48 tracks (rows 2-3 and 4-5)        21.44 um
Mean row pitch                               27.3 um
Dummy column to first active column          0.9 um gap
Diffusion of the whole ring                  182.6 x 254.7 um
Cell with spines and straps                  220.9 x 258.9 um (57,187 um\ :sup:`2`)
============================================ ===============

Ports
~~~~~

Every port is a label on a pin shape at the top of its spine, in the top cell.

========================= ======= ===================================================
Port                      Layer   Connects
========================= ======= ===================================================
VBN, VCN                  met3    source and cascode gates (left spine labelled)
SM0 to SM6, SB0 to SB6,   met3    source drain of each segment, left edge
SX
CM0 to CM6, CB0 to CB6,   met3    cascode drain of each segment, right edge
CX
VSS                       met1    sources, taps and dummies (left strap labelled)
========================= ======= ===================================================

What stays schematic
~~~~~~~~~~~~~~~~~~~~

The level above (cells/source_array.spice) keeps the seven trim DACs, the keep-alive cell and the half-step
cell as schematic. They hold few devices next to the 2,600 of the drawn array, and most of them sit behind a
switch that a logic signal drives (a trim bit or CAL_MODE), so their layout follows the switch and logic wiring
rather than the array's matching. Their static errors do not have to match the array: the trim search picks
each unit's code against the binary reference and needs only monotonic steps, the keep-alive adds the same
offset at every code, and the half-step cell is an eighth of a cell, so an error of a few percent in it moves
the comparison point by about 0.01 LSB.

Building and checking
~~~~~~~~~~~~~~~~~~~~~

Draw the array, render the picture and sign it off from the project's root:

::

   make gds
   make picture
   signoff run signoff/array.toml

``make gds`` prints the centroid table above and draws whatever the map holds. It never stops on a map that
breaks the rules, because tests/test_array_map.py does that check under ``make unit``. signoff/array.toml
holds one row, msb_error, judged by benches/array.sp on the extracted netlist. The bench instantiates
unit_array alone, biases VBN from a cascoded diode of 40 cells fed with 10 uA and VCN from a wide-swing diode
of 16 cascode cells over 92.5 kOhm fed with 4 uA (both as in bias_mirror), holds every cascode drain at 4/9
of VDDA through 100 Ohm, and prints msb_error_lsb, the mean binary cell (cell_na) and each MSB unit's current.

========== ================ =========== ============= ================
Corner     msb_error        Mean cell   MSB unit      Netlist
========== ================ =========== ============= ================
tt         0.00011 LSB      250.01 nA   31.501 uA     extracted (Magic)
ss_cold    0.00012 LSB      250.00 nA   31.499 uA     extracted (Magic)
ff_hot     0.00015 LSB      250.03 nA   31.504 uA     extracted (Magic)
========== ================ =========== ============= ================

The limit is 0.25 LSB at every corner, with mismatch off. The residue comes from the 100 Ohm drain feeds,
which drop 3 mV at an MSB unit's 31.5 uA. The planted fault tests/faults/centre_cell_slip.patch types one MSB
unit 3 slot of the centre cluster as unit 2. LVS still matches (125 and 127 cells are within its 1% size
tolerance), and msb_error reads 1.0001 to 1.0003 LSB at the three corners, so the fault fails the row.

Merged extraction
~~~~~~~~~~~~~~~~~

Magic's flat extraction keeps every cell as its own device (2,600 in all), which would roughly double the
cost of each time step in a whole-circuit run. Even the array bench's single operating point took 11 s a
corner on the flat netlist and about 1 s on the merged one. ``make extracted`` runs ``signoff extract`` and layout/merge_extraction.py, which
merges the parallel devices of each segment into one device with m and mult set to its cell count, keeps the
port order, net names and every capacitor, and writes build/extracted/unit_array_merged.spice (34 devices).
signoff accepts it with ``-D merged=build/extracted/unit_array_merged.spice``: LVS matches, it holds all of
Magic's capacitance, and the array bench gives the same msb_error to three digits. signoff compares such a
netlist with the schematic only, so a merged netlist older than the GDS is not caught. The default
configuration of the array therefore uses Magic's own extraction, and the merged netlist must be remade with
``make extracted`` after every change to the layout. ``make test`` does this before it runs either
configuration.

signoff/steer.toml simulates the merged netlist in every whole-circuit bench, because the flat one costs two to
three times the CPU time. At tt the two netlists give the same figures, both well within a tenth of each limit:

============================ ================ ================ ==============
Bench and figure (tt)        Merged           Flat (Magic)     Tenth of limit
============================ ================ ================ ==============
compliance, fs_shift_lsb     0.0192 LSB       0.0192 LSB       0.05 LSB
settling, settle_ns          46.739 ns        46.733 ns        6 ns
============================ ================ ================ ==============

The merged compliance run took 337 s of CPU time and the flat one 964 s. The merged settling run took 802 s,
and the flat one 1,890 s, which is more than the 30 minutes that the settling bench is allowed in sign-off.
These runs were made with ``signoff sim signoff/steer.toml BENCH --corner tt`` and with ``-D array_netlist=``
for the flat netlist (the flat settling deck was finished by ngspice outside signoff's time limit).

What msb_error cannot see
~~~~~~~~~~~~~~~~~~~~~~~~~

With mismatch off and capacitance-only extraction, every drawn cell is the same device at the same voltages,
so placement does not move msb_error. The row catches a map with a wrong cell count or a miswired cell, which
is what the planted fault shows. The quality of the placement is held by the map's tests, which require every
segment's centroid within half a pitch of the centre in both axes and a complete dummy ring. Gradients, the IR
drop along the VSS rails and wire resistance are not simulated.

Switch driver
-------------

The drawn switch_driver is fourteen segment slices in a row, with the VLOW diode and its MIM at the right end.
layout/switch_driver.py draws it with klayout.db and writes build/gds/switch_driver.gds (top cell
``switch_driver``). There is one slice cell for each switch width (``switch_driver_slice_4``, ``_2``, ``_1`` and
``_0p5``), placed as instances, and the calibration override uses the kit's own sky130_fd_sc_hd cells, read from the
kit's GDS and placed as instances.

.. image:: switch_driver.png
   :width: 100%

The picture shows diffusion (green), poly (red), met1 (blue), met2 (orange) and met3 (purple). The purple square on
the right is the MIM's met3 plate.

Floorplan
~~~~~~~~~

The slices run M0 to M6, then B0 to B6, from left to right at a pitch of 7.82 um (17 cell sites). This is the
order of unit_array's cascode-drain spines CM0 to CM6 and CB0 to CB6 at its right edge, so each slice's C pin, on
met2 in the middle of the slice's bottom edge, faces its own segment's spine. The spines are 1 um apart and the
slices 7.82 um, so the level above fans the fourteen C wires out in order, and none crosses another.

A slice is built from the bottom up:

* the C pin and a met1 bar that joins the two C contacts of the switch strip,
* the dump bus in met3, DMPM under M0 to M6 and DMPB under B0 to B6 on the same track,
* the switch strip, where the dump and output switches share the C diffusion. For wswitch of 1 um and more, each
  switch is two fingers, ``DUMP|GD|C|GO|OUT|GO|C|GD|DUMP``, so that OUTS sees one drain shared by both output
  fingers, half the drain area of a single finger. The 0.5 um bits have one finger each, ``DUMP|GD|C|GO|OUT``.
  GO and GD are contacted above the strip and taken in li1 to two met1 columns at the sides of the slice,
* the OUTS bus in met3,
* a p+ tap across the slice under a VSS rail in met2, and the VLOW bus in met2. The slices' taps abut into one
  strip, and at its two ends the row adds psdm so that the strip is enclosed by 0.125 um there too,
* the park pair xko and xkd (w=0.42), with PK on an li1 bar,
* the two fall stacks on one low-threshold strip, ``GO|NO|GD|PN|VLOW|PN|GO|ND|GD``, which share the VLOW contact,
* the pull-ups xpo and xpd (w=1) in the n-well of the cell row, on the NO and ND poly that runs straight on from
  the fall stack,
* the four override cells and a tap cell, flipped so that VPWR is the lower rail, next to the pull-ups.

The cell rails run the length of the row as VDDA (lower) and VSS (upper). Over the cells, NO runs on a met2 track
and PN on a met3 track, and CAL_MODE crosses the whole row in met3. T and SEL come down in met2 from the top edge.
In the binary slices SEL is tied to the VDDA rail at xlpn's A_N pin, as in the schematic. At the right end, a met1
strap ties the upper rail, the tap rail, the diode's source and the MIM's met3 plate to VSS. The VLOW diode
(nfet_01v8, w=2 l=2, gate and drain on VLOW) has a tap of its own next to the strap, and the MIM
(cap_mim_m3_1, w=30 l=30) lies beyond it, its met4 top plate on VLOW through a via3 field and its met3 plate on
VSS. Every substrate tap is on VSS.

The seven MSB slices are one cell, so their devices, gate wiring and the stubs from the OUT and DUMP contacts to
the buses are the same. The OUTS and DMPM buses are straight, so the units differ only in where their stubs meet the
buses. The 0.5 um bits B0 to B4 share a cell, and B5 and B6 have one each.

Size
~~~~

============================================ ==============================
Slice pitch and height                       7.82 x 19.0 um
Row of fourteen slices                       109.48 x 19.0 um
OUTS bus, met3 0.5 um wide                   101.66 um
DMPM and DMPB buses, met3 0.5 um wide        48.79 and 48.33 um
MIM (capm)                                   30 x 30 um
Whole block                                  147.53 x 30.64 um (4,520 um\ :sup:`2`)
============================================ ==============================

Ports
~~~~~

Every port is a label on a pin shape in the top cell.

========================= ======= ===================================================
Port                      Layer   Place
========================= ======= ===================================================
TM0 to TM6, TB0 to TB6    met2    top edge of each slice
SEL0 to SEL6              met2    top edge of each MSB slice
CAL_MODE                  met3    top edge, above M0
CM0 to CM6, CB0 to CB6    met2    bottom edge of each slice, in its middle
OUTS                      met3    right end of the OUTS bus
DMPM                      met3    left end of the DMPM bus
DMPB                      met3    right end of the DMPB bus
VLOW                      met2    VLOW bus at the end of the row
VDDA                      met1    lower cell rail, left end
VSS                       met1    upper cell rail, at the strap
========================= ======= ===================================================

OUTS wiring
~~~~~~~~~~~

OUTS is the node to keep short. The whole-circuit outs_cap row reads 0.142 pF at ss_cold against its 0.15 pF
limit with 35 fF of estimated OUTS wiring, and switch_driver's own share of that wiring is held to 20 fF. The
extraction of the layout of commit 3449ab4 (unchanged since) gives 15.99 fF on OUTS, all pieces and coupling included, with the
devices' junctions left to their models. The extraction of the first placement, with the dump bus above OUTS so
that every DUMP stub crossed it, read 19.19 fF, of which 7.0 fF was coupling to DMPM and DMPB. The dump bus now
runs under the switches, and only the top 0.7 um of each OUT drain is contacted, which keeps the OUT li1 short
beside the C strips.

======= ============= ============ ==================================================
Net     Wiring        To VSS       Largest couplings
======= ============= ============ ==================================================
OUTS    15.99 fF      8.80 fF      DMPM 0.99 fF, DMPB 0.94 fF, VLOW 0.20 fF
DMPM    10.74 fF      5.32 fF      OUTS 0.99 fF, about 0.54 fF to each CM pin
DMPB    8.84 fF       4.87 fF      OUTS 0.94 fF, CB5 0.58 fF, CB6 0.57 fF
VLOW    106.53 fF     97.37 fF     0.2 fF to each slice's GD
======= ============= ============ ==================================================

These are the capacitors of build/extracted/switch_driver.spice (Magic, ``parasitics = "c"``), summed by
layout/net_caps.py. Most of OUTS is the fringe of the 102 um bus to the substrate, so a narrower slice is what
would cut it further. VLOW's wiring sits beside the MIM's 1.8 pF and does not matter.

Transition figure
~~~~~~~~~~~~~~~~~

signoff/switch_driver.toml lists switch_driver alone, with its layout, and judges the switch_transition row on its
extraction at the three corners of the specification. benches/switch_transition.sp takes bias_mirror,
unit_array, source_array and cascode_bias from its own includes of cells/. In signoff/steer.toml and
benches/blocks.toml those cells are listed, and signoff replaces the deck's copies with its own, so the same deck
serves all three configurations. The deck probes each gate as ``v(xdrv.xunit0.go)``. signoff rewrites that to
``xdrv.xunit0_go`` when switch_driver is extracted, and benches/switch_transition.py reads the column under either
name.

========== ================== ================== ================== ==========
Corner     Extracted layout   Extracted, before  Schematic          Limit
========== ================== ================== ================== ==========
tt         0.524 ns           0.525 ns           0.373 ns           2 ns
ss_cold    1.662 ns           1.665 ns           1.050 ns           2 ns
ff_hot     0.359 ns           0.360 ns           0.261 ns           2 ns
========== ================== ================== ================== ==========

The first column is from ``signoff run signoff/switch_driver.toml`` in the clean-clone CI run of commit 56a112c,
where the bench's cascode_bias schematic carries the zero resistors under its gate MIMs. The second and third
columns are from runs on commit 3449ab4, before those resistors: ``signoff run signoff/switch_driver.toml -j 1``
for the extraction, and ``signoff sim signoff/switch_driver.toml switch_transition --schematic --corner
tt,ss_cold,ff_hot`` for the schematic. That earlier sign-off run took 263 s of wall time. Its three corners took
179 s of CPU time and the fault's three took 154 s, read from the times of run.sp and run.log under
build/signoff/switch_driver. The slowest edge is unit 6 with T falling, where GO falls through the stack once GD has
risen. The extraction puts about 3 fF of wiring on each GO and GD and 1.6 to 3.3 fF on NO, ND and PN, and the
drawn GO and GD drains are larger than the schematic's, so ss_cold loses most. The 0.34 ns left at ss_cold is
the margin for the whole-circuit runs on this extraction.

The planted fault tests/faults/msb_gate_detour.patch straps unit 6's GO the whole length of the row in met2. LVS
still matches, and the strap adds about 10 fF to that GO. In the same sign-off run, switch_transition on the
faulty extraction read 2.96 ns at ss_cold, so the fault fails the row.

Building and checking
~~~~~~~~~~~~~~~~~~~~~

Draw the block, extract it, sum its bus wiring and render the picture from the project's root:

::

   $PYTHON_EXE layout/switch_driver.py build/gds/switch_driver.gds
   signoff extract signoff/switch_driver.toml switch_driver
   python3 layout/net_caps.py build/extracted/switch_driver.spice OUTS DMPM DMPB VLOW
   $PYTHON_EXE layout/render.py build/gds/switch_driver.gds doc/switch_driver.png 1500x330
   signoff run signoff/switch_driver.toml -j 1

The script prints each slice cell as it draws it, the length of each bus and the size of the block. With
``-j 1`` KLayout's DRC runs on one thread.

Cascode bias
------------

``cascode_bias`` is drawn flat by layout/cascode_bias.py with klayout.db, which writes
build/gds/cascode_bias.gds (top cell ``cascode_bias``). The script places every device as a diffusion island
with vertical gates, and wires the islands through horizontal met2 channels between the rows: each source, drain
and gate contact drops a met1 stub to its net's track. The script plans the channels on a scratch layout first,
so the rows are stacked only as far apart as their tracks need, and it stops with a message if two stubs of
different nets would run side by side.

.. image:: cascode_bias.png
   :width: 80%

The picture shows diffusion (green), poly (red), met1 (blue), met2 (orange) and met3 (purple). The purple
areas are the MIMs' met3 plates, the gate MIMs on the left and the REF MIM over the divider on the right. The
short poly bars under each gate MIM are its zero resistor, nine pieces in the output lane, with the output
zero's shunt to their right.

Floorplan
~~~~~~~~~

The block has three lanes side by side, one for each cascode and its drain_hold amplifier: the output lane
(OUTS, GO), the MSB dump lane (DMPM, GM) and the binary dump lane (DMPB, GB). Each lane starts with its
thick-oxide cascode, two fingers with the source strip between them and the drain strips outside, so the
source node sees one shared strip of diffusion. The output cascode's drains are strapped on met2 with short
met1 pads, which keeps met1 away from the OUTS strip. The gates are joined above the diffusion and reach the
gate track of the lane's amplifier in the channel above row C.

The amplifier's rows follow the signal upwards. Row A holds the tail, slew-boost and fall-boost sinks on NTB,
one group to an island with a substrate tap between the groups. Row B holds the input pair in common
centroid (xinr and xins as two fingers each, in the order REF, SENSE, SENSE, REF over a shared tail), the
slew and fall boost pairs, and in the binary lane the DMPB keep-alive switch, its inverter and the
keep-alive pfet in its own VDDA well. The sense gates sit at the left of row B, next to the sense pin, so
FBO, FBM and FBB are short and take the track nearest their gates. Row C holds the thick cascodes of the
pair and of both boosts, their sources lined up under the matching drains of row B. Row D holds the
pfet_g5v0d10v5 mirror loads, with the bias mirrors of IBA and IBR at the end of the binary lane, all in one
nwell on VDDH. hvi covers the cascodes and rows C and D, and hvntm covers every thick nfet.

Below the lanes, row Z holds the bleed diode (xnbl, four fingers of w=8) and the two bleeds (xblm and xblb,
side by side on either side of one tap), each finger in its own island between substrate taps. The tail diode
xntb and the keep-alive sink xkdm share one island at the end of the binary lane's row A.

The gate MIMs (10, 12 and 14 um) sit above the lanes on one met3 plate on VSS. Under each MIM stands its zero
resistor xrz, res_high_po pieces of w=0.5 and l=5 with the same heads and markers as the divider's pieces: one
piece in the dump lanes, and nine at 1 um pitch in the output lane, joined on met1 alternately at their top and
bottom heads. The MIM's top plate leaves on met4 to a via3 pad 1.5 um clear of its capm, and drops through met2
to the top head of the last piece, so the zero node is about 2 um of wire. The gate track's met3 strap rises from
its channel over row D to the first piece's bottom head. The resistors take 11.1 um between the top channel and
the MIMs, and the MIMs end under the top of the divider.

The output zero's shunt, xshunt (pfet_g5v0d10v5, two fingers of w=4 l=0.5), stands right of the output lane's
resistor in the same band, in its own nwell on GO with an n tap beside it and hvi over both. Its source strip and
the tap reach the first piece's bottom head (GO) on met2, its two drain strips the last piece's top head (ZO).
Its gate is contacted below the diffusion, and a met3 strap rises to it from the FBO track in the channel above
row A, about 25 um over rows B to D. Right of the lanes, a column of met3 spines joins the channels for NTB, NBL,
DMPB, VDDA, REF and VSS.

The REF divider fills the right of the block. Each of the nine segments is four res_high_po pieces of w=0.5 and
l=62.5 in series, and the 36 pieces stand in one row in the order 1 to 9, 9 to 1, 1 to 9, 9 to 1, so every
segment's centroid is the centre of the row. A dummy piece with both heads on VSS closes each end. The
series links run on met2 tracks above and below the pieces. The 22 um REF MIM lies over the middle of the
pieces, on its own VSS plate.

Size
~~~~

========================================= ===================================================
Block                                     155.7 x 81.5 um (12,681 um\ :sup:`2` in sign-off)
Lane (cascode and amplifier)              35.5 um wide
Divider                                   38 pieces at 1.0 um pitch, 66.7 um long with heads
========================================= ===================================================

Every device has the schematic's w and l. Parallel fingers and series pieces are merged by LVS.

=========================== ========================== ====================================
Device                      Schematic                  Drawn
=========================== ========================== ====================================
xcout (nfet_g5v0d10v5)      w=48 l=0.5                 2 fingers of w=24
xcdm                        w=42 l=0.5                 2 fingers of w=21
xcdb                        w=12 l=0.5                 2 fingers of w=6
xinr, xins                  w=8 l=0.5 each             2 fingers of w=4 each, REF SENSE SENSE REF
xtail, xbt, xft             w=8 l=2, 3 and 4 (3)       one finger each
xkr, xks, xbk, xfk          w=2 l=0.5                  one finger each
xpr, xps, xbp1              w=2 l=0.5                  one finger each
xbp2                        w=4 l=0.5                  2 fingers of w=2
xcg                         10, 12, 14 um square       one MIM each
xcref                       22 um square               one MIM
xrz                         w=0.5 l=45, 5, 5           9, 1 and 1 pieces of l=5 under the gate MIMs
xshunt                      w=8 l=0.5                  2 fingers of w=4, own well on GO
xrd1 to xrd9                w=0.5 l=250                4 pieces of l=62.5 each
xnbl                        w=32 l=15                  4 fingers of w=8
xblm, xblb                  w=2 l=15                   one finger each
xpba, xpbt, xpbr, xpbl      w=2 l=2                    one finger each
=========================== ========================== ====================================

The fingers of xcout and xcdm stay in the model's widest bin (20 um and up), as the schematic's single
devices are. The input pair's w=4 fingers and xcdb's w=6 fingers fall in narrower bins than the schematic's
devices, which the extracted netlist simulates as drawn.

Ports
~~~~~

Every port is a label on a pin shape in the top cell.

=================== ======= ===========================================================
Port                Layer   Where
=================== ======= ===========================================================
OUTS                met1    source strip of the output cascode
DMPM, DMPB          met1    source strips of the dump cascodes
FBO, FBM, FBB       met2    sense tracks, 0.8 um right of each cascode (FBO also feeds the
                            shunt's gate through a met3 strap)
IOUT, DRM, DRB      met2    drain tracks in the bottom channel, under each cascode
CAL_MODE            met2    left end of its track, binary lane
IBA, IBR            met2    left end of their tracks, binary lane
VDDH                met2    left end of the track over row D
VDDA, VSS           met3    spines right of the lanes
=================== ======= ===========================================================

OUTS and FBO, DMPM and FBM, and DMPB and FBB are separate ports. The level above joins each pair.

OUTS wiring
~~~~~~~~~~~

OUTS is the node that the keep-alive discharges after a falling step, so its drawn wiring and that of FBO have
a budget of 10 fF together, coupling included and junctions excluded. They carry 13.80 fF, 3.8 fF over it, for the
met3 strap from the FBO track to the output zero's shunt, and the whole drawn OUTS stays within its 35 fF. The figures below are the sums of the
capacitors on each net in build/extracted/cascode_bias.spice, written by
``signoff extract signoff/cascode_bias.toml cascode_bias`` from the extracted layout. That netlist names the
inner nets in lower case, so you pass ``go``, ``gm``, ``gb``, ``ref``, ``zo``, ``zm`` and ``zb`` to
layout/net_caps.py.

=============== ====================== ==============================================================
Net             Wiring                 Largest parts
=============== ====================== ==============================================================
OUTS            5.89 fF                3.0 fF to IOUT across the gates, 1.7 fF to GO, 1.0 fF to VSS
FBO             7.91 fF                3.5 fF to VSS, 1.2 fF to the tail nodes, 0.9 fF to REF
OUTS and FBO    13.80 fF               budget 10 fF
DMPM            13.88 fF
DMPB            19.30 fF
GO, GM, GB      16.44, 9.04, 6.79 fF   6.1 fF to VSS, 1.8 fF to IOUT, 1.7 fF to OUTS and 1.7 fF to ZO on GO
ZO, ZM, ZB      14.53, 15.99, 20.57 fF to VSS beside the MIMs, and 1.7 fF from ZO to GO
REF             89.6 fF                beside the 22 um MIM
=============== ====================== ==============================================================

Most of OUTS is the coupling of its 24 um source strip to the drain strips on either side, which any
two-finger layout of this device has. Strapping the drains on met2 instead of met1 took that coupling from 4.4
to 3.0 fF, though about 1 fF of it came back as coupling to the substrate.

Building and checking
~~~~~~~~~~~~~~~~~~~~~

Draw the block, render its picture and sign it off from the project's root:

::

   $PYTHON_EXE layout/cascode_bias.py build/gds/cascode_bias.gds
   $PYTHON_EXE layout/render.py build/gds/cascode_bias.gds doc/cascode_bias.png 1200x640
   signoff run signoff/cascode_bias.toml

signoff/cascode_bias.toml lists the drawn block alone and runs benches/stability.sp on its extraction. The
deck includes bias_mirror and unit_array from cells/ itself, since a cell listed without a layout would leave
the row on the schematic. signoff/steer.toml and benches/crossings.toml list those cells, so signoff drops the
deck's copies there, and the deck's switch_driver and cal_sense stay schematic in signoff/cascode_bias.toml. The
row is the worst phase margin of the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512 and 1023 and of the two dump
loops at codes 0, 512 and 1023, at least 60 degrees at every corner.

========== ============== ==============
Corner     Phase margin   Gain margin
========== ============== ==============
tt         68.93 deg      18.65 dB
ss_cold    67.86 deg      17.69 dB
ff_hot     67.42 deg      18.66 dB
========== ============== ==============

The figures are from ``signoff run signoff/cascode_bias.toml`` on the extracted layout, in the clean-clone CI run
of commit f1425c5. The worst phase margin is the output loop's at code 15 at tt and ff_hot and the MSB dump
loop's at full scale at ss_cold, and the worst gain margin is the output loop's at code 512. They lie 0.6 degrees
under the whole circuit's (signoff/steer.toml, whose switch row is extracted) at tt, and 2.2 and 2.4 degrees
over it at ss_cold and ff_hot.

KDS, the keep-alive sink's drain, keeps its name in the extraction (``kds``), so benches/headroom.sp still probes
it as v(xh.xdut.xcasc.kds).

No layout fault is planted in cascode_bias, because no slip that LVS lets through moves its row past 60 degrees.
A REF tap moved one divider node either way passes LVS, since series pieces merge and resistor bodies are not
compared, and it raised the margin at ff_hot (70.5 and 71.3 degrees against 67.7, on the layout before the zero
resistors). The other slips that LVS allows add wiring to the amplifiers' inner nodes, which costs about 0.2 to
0.4 degrees a femtofarad, so taking the 77 degrees left at the worst corner under 60 would need 40 fF or more on
nodes whose wires are a few micrometres long. The layout fault of the output path is therefore the switch row's
gate detour above.
