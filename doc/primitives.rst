Primitive datasheet
===================

The test cells of ``tests/cases/`` are held to three rows after extraction,
at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C, wcs) and ff_cold
(3.3 V, -40 C, bcs). The figures below come from the ``signoff run
signoff/primitives.toml`` of ``make check`` for the change that added the
mirrors, the split-well pair and the cap array (signoff 1.6c). Mismatch was
not simulated, so each figure is a systematic error of the layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and cell
     - Limit
     - Least
     - Greatest
     - Worst corner
   * - ``mirror_ratio``
     - ``mirror`` on nmos_mirror (1:2:4) and pmos_mirror (1:3:3)
     - -1 to 1 %
     - -0.00062 %
     - 0.0150 %
     - ff_cold
   * - ``cap_ratio``
     - ``caparray`` on cap_array (1:2:4, 5 µm units)
     - -1 to 1 %
     - -0.0096 %
     - -0.0015 %
     - ff_cold
   * - ``follower_gain``
     - ``follower`` on split_well_pair
     - at least 0.99
     - 0.99885
     - 0.99902
     - ss_hot

The mirrors are extracted with wire resistance, so the figures include the
drop along the source straps and the ring. The mirror bench forces 20 µA into
each input (two units) and holds every output at the input's drain voltage,
so channel-length modulation does not enter. The cap bench drives the shared
bottom plate and reads each member's top-plate current with all tops at 0 V,
so it measures each member's capacitance to the bottom plate, wiring
included. The unit reads 39.0 fF at tt, against 38.3 fF from the model's
1.5 fF/µm² and 0.04 fF/µm for a 5 µm square.

Cap array attempts
------------------

The cap row was met at the third layout of the array. The figures are the
larger of the two ratio errors at tt, from ``signoff sim`` runs.

.. list-table::
   :header-rows: 1

   * - Layout
     - CB/CA error
   * - Dummies with both plates on the bottom plate's net
     - +2.21 %
   * - Dummies on the ring's net, on a Metal5 frame of their own
     - -0.31 %
   * - As above, with the end dummies moved out so that the end units see as
       much bare bottom plate as the inner units
     - -0.0017 %

In the first layout the end units of the core row (both CB) faced a dummy's
top plate on the bottom plate's net, which added about 0.5 fF for each
facing side.

Terminals on tie nets
---------------------

A gate follower has its drain on the substrate ring's net, and a follower in
an isolated p-well can have its drain on the well's n-well wall. The
generator joins such a terminal to the ring or wall of its net by running the
terminal's own Metal2 track (or a split-well pair's Metal3 bus) on past the
inner rings, where it lands with a via. The README's layout conventions list
each joined combination. Four test cells carry them, and each passes DRC,
LVS, extraction and the LEF check in ``signoff run signoff/primitives.toml``
of the change that added them, as do the own checks of ``make checks``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Terminals on a tie net
   * - pmos_follower
     - a PMOS drain and a PMOS gate on the ring's net, in an n-well on the
       follower's source
   * - isolated_follower
     - in an isolated p-well on the follower's source, a drain and a gate on
       the wall's net and a source on the ring's net
   * - split_well_chain
     - both drains on the ring's net, and the second follower's gate on the
       first follower's source and well
   * - split_well_stack
     - a diode's drain and gate on the ring's net, and the follower's drain on
       the diode's source and well

In a split-well pair the Metal1 link that would join a net's two tracks
inside one well is left out, and the net's buses are linked outside the wells
instead, so that all four wells stay alike in size. Without that the diode's
wells of split_well_stack came out wider than the follower's, and the
matching check found the two centroids 0.2625 um apart.

A capacitor plate on the ring's net, a split-well member's drain or gate on
its own source, and any net shared by two groups other than the ring's are
refused in the description, because nothing joins them yet.

Placement and tie nets
----------------------

Three faults pass DRC, LVS and a check of centroids alone: a unit moved along
its row while the centroids stay within 5 nm, a dummy missing from a cap
array's ring, and a ring or well that carries the other supply's label where
no device terminal shows the swap. The matching check holds the first two and
the ``ties`` check the third.

The matching check holds every row on one pitch. A device is on its place
when its gate centre (a MIM's centre in a cap array) lies less than half the
5 nm grid from it, so a unit one grid step off fails. Every other comparison
below (midway, alike, on a column, on one line) fails at the same half grid
step. The pitch is the median step between neighbouring devices, dummies
included, pooled over the whole row. Each run of places starts where most of
its devices sit, and the check names each device off its place with its
signed distance, positive to the right. Every gate centre of the row must also
lie at one height. A move smaller than half the grid is off the 5 nm grid,
which the kit's DRC (rule 3.1, Offgrid) fails in ``signoff run``. In a row of
three devices a move cannot be told from a change of pitch, so the finding may
name a neighbour of the moved device, and a row of two devices has no second
step to hold.

A tap strip breaks the pitch on purpose (by 0.96 um in tap_rows), so the
pitch is held on the devices between strips, the end dummies included. Where a
row has two or more strips the steps across them must be alike. Because most
rows have a single strip, each strip must also stand midway between the gates
beside it, and a row must carry the described count of strips (its unit places
over ``taps``, less one). A strip is a column of tap Activ across the whole
height of the row's gates. The four wells of a split-well pair are held the
same way, each well a run, with the three steps from one well to the next
alike. Each well's n-well and n+ ring must also stand the same distance from
its own first and last gate, and above and below them, in all four wells, so
that every unit sees the same well edge.

A cap array's end dummies stand further out than its pitch (1.18 um further
for 5 um units), so the pitch is held on the member units, and the two end
dummies must stand alike. The dummy ring must be complete on all four sides.
The row above and the row below the units each hold the units' count plus two
dummies, one on each column of the core row (the end columns included) and
all at one height, and the two rows stand alike above and below. The end
dummies of the core row are held by the dummy count at each end. Both end
columns moved out alike still pass, because nothing in the array gives the
distance that the generator draws. That case is a listed miss in
``signoff/pending``. A dummy whose plates are cut from the ring's net fails
as a device that is no described unit or dummy.

The ``ties`` check reads the cell's description and sorts the devices into
units as the matching check sorts them. It then reads the net of every tap
through contacts and metal alone, so that neither the substrate nor a well
joins two taps, and gathers each label by the net of the metal of its own
layer under it. Every tap is held to the net that the description gives the
region it sits in:

.. list-table::
   :header-rows: 1

   * - Taps
     - Described net
   * - every p+ tap in the substrate (the substrate ring, a plain NMOS
       group's ring and its tap strips)
     - the ring's net
   * - the p+ taps of each isolated p-well
     - the body of the units in it (the group's ``isolated.pwell``)
   * - the n+ taps of each n-well that holds PMOS units
     - their body (the group's ``nwell``, or a split-well member's source)
   * - the n+ taps of each n-well wall around an isolated group's units
     - that group's ``isolated.nwell``

A tap fails when its net carries no label, another label or two labels, so a
group's ring that reaches the substrate ring only through the substrate fails
too. Two texts of one name are one label. A label that lies on no metal of its
layer fails, and so does a label of a tie net on a net that holds no tap of
that net. A well fails when it holds no described unit and walls none, or when
its units are described on two nets, because no single net is described for
it then. A tap strip merges with its ring in Activ, so it is judged with the
ring. The check names the units by labels, or by the reference netlist where
labels are missing. A label swap that also reaches a unit's terminals leaves
those units unplaced, and the check then fails on the unplaced devices rather
than on a tie line (LVS sees such a swap too). Every tie net is a port, which
the description requires, so every tie net carries a label.

.. list-table::
   :header-rows: 1

   * - Fault
     - Test that finds it
   * - substrate ring and n-well wall of triode_pair with each other's labels
     - ``test_supplies_swapped_on_isolated_pair`` in
       ``tests/test_check_ties.py``
   * - one unit of nmos_row, pmos_follower or isolated_follower moved 0.3 um
       along its row
     - ``test_row_unit_off_pitch`` in ``tests/test_check_matching.py``
   * - one dummy of cap_array's ring removed
     - ``test_cap_ring_dummy_removed`` in ``tests/test_check_matching.py``

Three older tests of the centroid limits (``test_centroid_limit``,
``test_interdigitated_limit`` and ``test_tap_row_limit``) move one unit by
8 nm or 12 nm and used to expect no finding. That unit is now off its row's
pitch, so each of these cases expects the one pitch finding for the moved
unit by the moved distance, and still no centroid finding. The cases just past
the centroid limit still expect the centroid finding.
