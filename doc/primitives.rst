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
