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

Two faults pass DRC, LVS and a check of centroids alone: a unit moved along
its row while the centroids stay within 5 nm, and a ring or well that carries
the other supply's label where no device terminal shows the swap. The
matching check and the ``ties`` check hold them.

The matching check holds every row on one pitch. A device is on its place
when its gate centre (a MIM's centre in a cap array) lies less than half the
5 nm grid from it, so a unit one grid step off fails. The pitch is the median
step between neighbouring devices, dummies included, and the check names
each device off its place with its signed distance. Every device of the row
must also lie on one line.

A tap strip breaks the pitch on purpose (by 0.96 um in tap_rows), so the
pitch is held on the units between strips, and the places after each strip
are set by the devices of that run. Where a row has two or more strips the
steps across them must be alike. Because most rows have a single strip, each
strip must also stand midway between the gates beside it, and a row must
carry the described count of strips (its unit places over ``taps``, less
one). The four wells of a split-well pair are held the same way, each well a
run, with the three steps from one well to the next alike.

A cap array's end dummies stand further out than its pitch (1.18 um further
for 5 um units), so the pitch is held on the member units, and the two end
dummies must stand alike. The dummy ring must be complete on all four sides.
The row above and the row below the units each hold the units' count plus two
dummies, one on each column of the core row and all on one line, and the two
rows stand alike above and below. The end dummies of the core row are held by
the dummy count at each end.

The ``ties`` check reads the cell's description and the layout's
connectivity, with the devices sorted into units as the matching check sorts
them. It gathers each label by the net of the metal under it and then holds
every tie region to the net that the description gives it:

.. list-table::
   :header-rows: 1

   * - Region
     - Described net
   * - every p+ tap in the substrate (the substrate ring, a plain NMOS
       group's ring and its tap strips)
     - the ring's net
   * - each isolated p-well, with its p+ ring and strips
     - the body of the units in it (the group's ``isolated.pwell``)
   * - each n-well that holds PMOS units, with its n+ ring and strips
     - their body (the group's ``nwell``, or a split-well member's source)
   * - each n-well wall around an isolated group's units
     - that group's ``isolated.nwell``

A region fails when its net carries no label, another label or two labels,
and when it holds no described unit and walls none, because no net is
described for it then. A tap strip merges with its ring in Activ, so it is
judged with the ring. The check names the units by labels, or by the
reference netlist where labels are missing. A label swap that also reaches a
unit's terminals leaves those units unplaced, and the check then fails on the
unplaced devices rather than on a tie line (LVS sees such a swap too).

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
unit by the moved distance, and still no centroid finding.
