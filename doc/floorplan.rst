Column floorplan
================

The array is a row of identical columns, one for each channel, with the bias tap at the
left end and the end cell at the right. Every wire inside the array is made by abutment.
This note fixes what lets the cells abut: the order of the rows in a column, the height of
every rail, the x of every upright route and the shields between hold nodes. `slate
layout` draws every cell to it, and the figures at the chosen sizes are at the end,
written by `make floorplan`.

Rows
----

A column has five rows. From the bottom up they are:

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Holds
   * - select bus
     - ``sel_strap_k``
     - the sixteen bus tracks and the vias onto channel k's pair
   * - stage-1 reference
     - ``sh_cell_ref``
     - the stage-1 S/H of ``vref``
   * - stage-1 signal
     - ``sh_cell``
     - the stage-1 S/H of ``vin``
   * - stage-2 signal
     - ``hold_cell``
     - the transfer of ``f1s`` onto ``outs``
   * - stage-2 reference
     - ``hold_cell``, mirrored left to right
     - the transfer of ``f1r`` onto ``outr``

The plan lists the stage-1 signal row first. We put the reference row at the bottom
instead, because of the follower outputs. After a transfer ``f1s[k]`` moves by up to 0.8 V
while ``outs[k]`` holds, so its route should be short and pass no other cell. With the
reference row at the bottom, ``f1s`` goes from the stage-1 signal row straight into the
stage-2 signal row above it. The long route is ``f1r``, which passes the stage-1 signal
and stage-2 signal rows, but it carries the reference, which does not move from frame to
frame. A route may pass a cell only where it stays put while that cell's nodes hold, and
``f1r`` is the only one that passes a cell with a hold node in it. Both stage-1 rows sit
next to the strap row, so the select pair stays short.

The outputs leave at the top edge and the select bus at the left, so the two never
cross.

Rails
-----

Global nets run as horizontal Metal3 rails across the full width of every cell, so a cell
abuts a copy of itself and the columns join without a wire. ``vss`` and ``vdd`` are 0.6 um
wide and the other rails 0.3 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Rails from the bottom up
   * - stage-1 reference
     - ``in`` (``vref``), ``vss``, ``vbp``, ``vdd``
   * - stage-1 signal
     - ``in`` (``vin``), ``vss``, ``vbp``, ``vdd``
   * - stage-2 rows
     - ``vss``, ``xferb``, ``xfer``, ``vdd``

The input rail lies at the bottom of a stage-1 row, under ``vss``, so that the wide
``vss`` rail sits between it and the hold strap under the devices. The input rail moves
over the whole span while the other channels are sampled, and the reference cell does
not cancel what it couples onto the hold node, because ``vref`` stays put. With the two
rails the other way up, ``signoff extract`` of ``sh_cell`` at commit 7abe5aa gave
0.28 fF between ``in`` and ``hold``, and with them as drawn it gave 0.16 fF before the
walls of the stage-1 cells (see Shields). With the walls, at the sizes of 28528e5,
``make coupling`` gives 7.3 aF, which is in ``data/coupling.toml`` with the step it leaves
on the hold node.

``vss`` and the device row above it are at the same heights in every row, and the
ThickGateOx of each row is a band across the full width. The stage-2 rows use the input
rail's place for the run that brings ``in`` to its lane. The two stage-1 rows share one
height and the two stage-2 rows another.

Shields
-------

The MIM top plates are the hold nodes, on TopMetal1, and they face each other across cell
edges. The stage-1 cells therefore carry a TopMetal1 shield on ``vdd`` inside their top
and right edges, 1.64 um wide and 1.64 um from the plate and its exit. The top shield
stands between C1 and the C2 of the row above, and the right shield between a column's
C1 exit and the next column's C1 (review findings F1 and F3). Each shield keeps 0.82 um
from the cell's edges, so that TopMetal1 of neighbouring cells stays 1.64 um apart, and
it is tied to the ``vdd`` rail through Metal4 stubs that keep clear of the lanes. Both
stage-1 cells carry it, so that the two halves of a pair are drawn alike.

The hold cell shields its input from its hold node. After a transfer ``f1s[k]`` follows
every new stage-1 sample of its channel while ``outs[k]`` holds for 16 us, and the sizer
leaves 0.3 mV of the droop row for such coupling (review finding F2). Three ``vss``
shapes stand between the two nets.

.. list-table::
   :header-rows: 1

   * - Shield
     - Where it stands
   * - Metal1 wall, 0.16 um wide
     - over the switch's gate between its two terminals, 0.18 um from each, and down the
       input's side to a Metal1 strip along the ``vss`` rail
   * - stack from Metal1 to Metal5 on the ``vss`` rail
     - on the signal lane between the input's piece of the lane and the hold node's, and
       tying the strip and the cover to the rail
   * - Metal5 cover
     - over the input's run along the bottom band, joined to C2's bottom plate

The switch's gate length sets the room for the wall. At the least length of 0.4 um the
two terminals are 0.52 um apart, which takes the wall at the least Metal1 width and
spacing, and a shorter switch is refused. The wall and the cover are tested in
``src/layout/hold_cell.rs``.

Each shield was added in turn and extracted with ``signoff extract``, and
``python -m benches.design.coupling --attempt`` recorded each layout in
``data/coupling.toml``. The table gives the coupling from ``f1s`` to ``outs`` in the
hold cell and in the array, in aF, and the step that the nets moving while ``outs[k]``
holds leave on it together. Every layout of the table was drawn and extracted at the
earlier sizes, with C1 of 300 fF and C2 of 80 fF. Redrawn at the sizes of 28528e5, the
layout of the last row gives 1.5 aF in the cell, 2.15 aF in the array and 0.014 mV on
the stage-2 node (``make coupling``).

.. list-table::
   :header-rows: 1

   * - Layout
     - ``hold_cell``
     - array
     - stage-2 node, mV
   * - as drawn for F2, the hold node rising between the dummy and the switch
     - 48.9
     - 50.1
     - 0.400
   * - the wall and the strip, tied to ``vss`` at the lane on Metal3
     - 11.8
     - 13.0
     - 0.104
   * - the tie carried up to Metal5 across the lane
     - 5.1
     - 5.7
     - 0.046
   * - the hold node leaving from the dummy's far side at the lane
     - 3.4
     - 4.1
     - 0.033
   * - the Metal5 cover
     - 1.6
     - 2.2
     - 0.018

The mirrored stage-2 reference row carries the same shields, and ``f1r[k]`` to
``outr[k]`` fell with them from 49.6 to 2.1 aF in the array, and it is 3.65 aF at the
sizes of 28528e5. No ``f1s`` couples to the ``outs`` or ``outr`` of another column, or to
its own ``outr``, in any of these layouts.

The pieces of the two nets tell where the coupling lay. ``python -m
benches.design.pieces`` cuts the vias between the pieces, labels each piece and extracts
the copy with ``signoff extract`` (``benches/README.md``). In the F2 layout the pieces
held 48.5 aF of the cell's 48.9 aF (plan ``benches/design/splits/hold_cell_f2.toml``,
recorded with the first attempt).

.. list-table::
   :header-rows: 1

   * - Piece of the input
     - Piece of the hold node
     - aF
   * - switch contact and its Metal1 run down
     - Metal1 of the row, the switch's other terminal and the dummy
     - 34.7
   * - lane up to the bottom band
     - lane above the exit stack
     - 5.4
   * - Metal3 run along the bottom band
     - Metal1 of the row
     - 2.3
   * - lane up to the bottom band
     - C2 with its Metal5 and TopMetal1 exit
     - 2.0
   * - Metal3 run along the bottom band
     - C2 with its exit
     - 1.7
   * - switch contact and its run down
     - riser between the dummy and the switch with its Metal3 run
     - 1.4
   * - switch contact and its run down
     - C2 with its exit
     - 1.1

With 0.18 um of the input's Metal1 also cleared under the switch's contact (plan
``hold_cell_f2_contact.toml``), the first row parts into 17.5 aF from the contact itself
and 14.1 aF from the run down, of 44.1 aF in all pieces. In the layout of the last row
all of the pieces' coupling lies between the input's Metal1 and C2 with its exit. At the
earlier sizes they held 1.1 aF of the 1.6 aF of the whole cell. Redrawn at the sizes of
28528e5 the cell is 7.18 um wider, and its switch, row and lane sit that much further to
the right. With the plan moved along, the pieces hold 1.0 aF of 1.5 aF (``make pieces``
and ``make coupling`` on the layout of the stage-2 acquisition issue). The two F2 plans
no longer fit the cell.

The stage-1 cells shield their input in the same way. While channel k holds, ``vin``
carries the samples of every later channel, so coupling from the input onto ``h1s[k]``
makes the value that channel k hands to stage 2 depend on another channel's sample
(review finding F4). Each switch takes the input at its outer terminal and drops it on
Metal1 to the input rail along the bottom band, and the inner terminals join in the hold
strap under the row. A ``vss`` wall, 0.16 um wide, stands over the gate of each switch
between its two terminals, as in the hold cell, and runs down to a Metal1 strip along the
``vss`` rail under the hold strap. A stack between the switches ties the strip to the
rail. The least gate lengths of the sizer's grid, 0.45 um for the NMOS and 0.4 um for the
PMOS, leave the wall at least 0.18 um from each terminal, and a shorter switch is
refused. The reference cell is drawn alike, so that the two halves of a pair stay the
same. ``src/layout/sh_cell.rs`` tests the walls.

The pieces of plan ``benches/design/splits/sh_cell.toml`` show where the input's
coupling lay and what the walls left. Both layouts were extracted at the earlier sizes
with ``signoff extract`` and recorded with ``python -m benches.design.coupling --attempt
--cell sh_cell``. The last column is the cell with its walls redrawn at the sizes of
28528e5, with C1 of 600 fF, split by ``make pieces`` and extracted whole by ``make
coupling`` on the layout of the stage-2 acquisition issue. There the input rail no
longer couples to C1, and the plate's TopMetal1 begins 0.5 um further from the rail.

.. list-table::
   :header-rows: 1

   * - Piece of the input
     - Piece of the hold node
     - As drawn for F4, aF
     - With the walls, aF
     - With the walls, sizes of 28528e5, aF
   * - NMOS terminal and its drop
     - the inner terminals and the hold strap
     - 71.5
     - 0
     - 0
   * - PMOS terminal and its drop
     - the inner terminals and the hold strap
     - 79.1
     - 0
     - 0
   * - NMOS terminal and its drop
     - Metal2 riser
     - 3.3
     - 3.2
     - 3.2
   * - PMOS terminal and its drop
     - Metal2 riser
     - 3.5
     - 3.4
     - 3.4
   * - input rail
     - the inner terminals and the hold strap
     - 1.8
     - 0
     - 0
   * - input rail
     - C1 with its TopMetal1
     - 1.2
     - 1.2
     - 0
   * - whole cell, uncut
     -
     - 162.4
     - 9.0
     - 7.3

The step that every net moving while ``h1s[0]`` holds leaves on it fell from 0.433 to
0.024 mV at the typical MIM, and it is 0.010 mV at the sizes of 28528e5. ``vin`` couples
to no ``h1r``, ``outs`` or ``outr`` in either layout, nor at those sizes.

Coupling budgets
----------------

``make coupling`` gives each pair of a held node and a net that moves while it holds a
budget of its own (review finding F6). The 0.3 mV that the sizer holds back in the droop
row is shared out between the kinds of moving net, and the net drawn in the node's own
cell takes the largest share, ``vin`` half of a stage-1 node's and ``f1s`` 0.4 of a
stage-2 node's. Each budget is taken on C1, or on C2 and the 20 fF load, at the bcs MIM,
where ``cap_cmim`` has 0.9 of its typical capacitance. ``benches/README.md`` gives the
shares and every budget. In the layout as drawn, ``data/coupling.toml`` gives these
figures, and no other moving pair of the array has a wiring capacitor.

.. list-table::
   :header-rows: 1

   * - Pair
     - Coupling, aF
     - Step at bcs, mV
     - Budget, mV
     - Budget, aF
   * - ``vin`` to every ``h1s[k]``
     - 7.3
     - 0.011
     - 0.15
     - 101.3
   * - ``f1s[k]`` to ``outs[k]``
     - 2.15
     - 0.016
     - 0.12
     - 16.5

The selects are judged at the edge that ends a node's own tracking, where the signal and
the reference node see the same swing through different couplings. By the capacitive
divider, that edge leaves at most 0.109 mV of differential step in stage 1 (``h1s[0]``
against ``h1r[0]``) and 0.238 mV in stage 2 (``outs[0]`` against ``outr[0]``) at the bcs
MIM, against the 0.05 mV of review finding F5. The divider is an upper bound of what
stays once the switch has opened, and the transfer bench on the extracted array measures
the real step.

Upright routes
--------------

Routes between rows run upright on Metal4 in two lanes, which lie under the MIM bottom
plates and are shielded from the top plates by them. The signal lane lies as far right as
the hold cell's devices allow, and the stage-1 cells reach it from their output straps on
Metal4. The reference lane is its mirror image, at the column's width less the signal
lane's x, so the two lanes lie about 18 um apart and ``f1r`` passes ``outs`` at a
distance. Nearer, the review's second run found 101 aF between them inside the hold cell.

.. list-table::
   :header-rows: 1

   * - Lane
     - Carries
   * - signal
     - ``f1s`` from the stage-1 signal cell into the stage-2 signal cell, then ``outs`` from
       that cell's hold node up through the stage-2 reference row to the top edge
   * - reference
     - ``f1r`` from the stage-1 reference cell through the two rows above it into the
       stage-2 reference cell, then ``outr`` to the top edge

In the hold cell the signal lane brings ``in`` up from the bottom edge only as far as the
bottom band, where a Metal3 run takes it to the switch and Metal1 rises to the switch's
far contact. C2 lies left of the lane, and the dummy and then the switch lie right of it.
The hold node joins the switch to the dummy at the row and leaves from the dummy's far
side along the row to the lane. There one stack from Metal1 to TopMetal1 takes the top
plate and the route to the row above. The input and the hold node thus meet only across
the switch, and a ``vss`` wall stands between them even there (see Shields).

The stage-2 reference row is the same ``hold_cell`` mirrored left to right. Mirroring
swaps the two lanes. Its input comes up the reference lane from ``f1r``, its output
leaves on the reference lane, and the lane that passed ``f1r`` through the row below now
passes ``outs`` to the top edge. One hold cell thus serves both stage-2 rows. ``f1s``
never runs beside ``outr``, and it meets ``outs`` only inside the stage-2 signal cell.

The reference cell is drawn as its own cell at every reference scale n, because its lanes
and select tracks differ from the signal cell's. At n = 1 its devices are the signal
cell's.

Select wiring
-------------

The bus runs along the bottom of the array in the strap row, sixteen Metal3 tracks from
``sel[0]`` at the bottom to ``selb[7]`` at the top. The strap of channel k drops vias from
tracks ``sel[k]`` and ``selb[k]`` onto two Metal2 tracks that rise to its top edge. They
run on through the stage-1 reference cell and end in the stage-1 signal cell 0.35 um
short of its top edge, so that both stage-1 hold nodes see the same select tracks
(finding F5). Both keep at least 0.3 um from the side edges (finding R1), so neighbouring
columns never touch.

The end cell at the right of the array is as tall as the column. Its two Metal2 tracks take
``sel[7]`` to the ``xfer`` rails and ``selb[7]`` to the ``xferb`` rails of both stage-2
rows. It carries every rail and bus track of the column to the array's right edge.

The bias tap at the left is also as tall as the column. The master mirror sits in the
device band of the stage-1 signal row, whose height does not change with n (finding F8).
Three Metal2 tracks join the ``vss`` and ``vdd`` rails of all four rows and the ``vbp``
rails of both stage-1 rows, and every rail and bus track passes through it to the array's
left edge.

Pins and ring
-------------

Every port reaches an edge of the array on metal, where the array's top cell labels it.

.. list-table::
   :header-rows: 1

   * - Edge
     - Ports
   * - left, through the bias tap
     - ``sel[0:7]`` and ``selb[0:7]`` on the bus tracks, ``vin`` and ``vref`` on the
       input rails, ``ibias`` on the ``vbp`` rails, ``vdd`` and ``vss`` on their rails
   * - top
     - ``outs[k]`` on the signal lane and ``outr[k]`` on the reference lane of column k
   * - right, through the end cell
     - the rails again, for a second supply connection

The guard ring encloses the cells 0.5 um outside them. Nearer than 0.3 um, the oxide
bands that end at the bias tap's left edge break TGO.b (finding F9). The pins cross the
ring on Metal3 and Metal4, and the ``vss`` rails are carried over the ring on both sides
and tied down to it.

Probe points
------------

The benches probe the hold nodes and follower outputs through labels that the array's top
cell puts on these shapes.

.. list-table::
   :header-rows: 1

   * - Net
     - Shape
   * - ``h1s[k]``, ``h1r[k]``
     - the Metal3 hold route of the stage-1 signal and reference cells
   * - ``f1s[k]``, ``f1r[k]``
     - the signal and reference lanes where they leave the stage-1 cells' top edges
   * - ``outs[k]``, ``outr[k]``
     - the signal and reference lanes at the array's top edge

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Run by
   * - DRC, LVS and extraction of every leaf cell
     - ``signoff run``, one ``[[cell]]`` each
   * - connectivity of the strap cells and the end cell
     - ``tests/python/test_strap.py``, because the strap cells hold no device and signoff's
       LVS refuses a cell without one
   * - rails and tracks meeting at every shared edge, select tracks clear of the side edges
     - ``tests/python/test_floorplan.py`` on the built GDS
   * - DRC, LVS and extraction of the whole array, whose LVS checks the select wiring
     - ``signoff run``, the ``[[cell]]`` ``sampler_array``
   * - the guard ring, closed, on all four layers and on ``vss``
     - ``make check-ring``
   * - coupling onto every held node, in the cells and across the whole array, each kind of
       pair against its budget at the bcs MIM, and the differential step of each stage's
       own selects
     - ``make coupling``, written to ``data/coupling.toml``
   * - the coupling of each cell's input to its hold node, piece by piece
     - ``make pieces``

.. include:: floorplan_figures.rst
