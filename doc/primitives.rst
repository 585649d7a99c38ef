Primitive library
=================

The library holds the matched layout primitives that the channel is drawn from. Each primitive is one Magic Tcl procedure in its own file under ``primitives/``. It draws into the current cell at the origin, in um on the 5 nm grid, and returns the port places and the SPICE lines of its devices, both made from the same parameters. ``primitives/write_cell.tcl`` labels the ports in their order and writes the GDS, the ``.mag`` and the subcircuit.

``design/primitive_sizes.tcl`` names the fifteen cells, three sizes of each primitive, with the call that draws each. You build them all with ``make primitives``, which runs ``layout/primitives.tcl`` once and writes ``build/primitives/CELL.gds``, ``CELL.mag`` and ``CELL.spice``. To build only some cells, set ``PRIMITIVE_CELLS`` to their names when you run Magic on ``layout/primitives.tcl``.

The lower-level procedures ``mos_row`` (a multi-finger LVT row with dummies at its island ends), ``mim_unit``, ``via_stack`` and ``paint_rect`` sit in the same folder, and the OTA core uses them too.

Common-centroid pair
--------------------

``centroid_pair`` draws two matched devices A and B with a shared source. Each row is an island and its mirror image, with a diffusion break between them, and odd rows swap A and B, so both gate centroids fall on the centre of the cell. Every island end carries a dummy of ``mos_row`` whose gate and diffusion are tied to its outer strip. Drains and the source run on metal2 buses over the fingers, each gate drops to its own metal2 gate line beside its row, and metal1 columns at the sides join the rows. A closed tap ring on B encloses the devices: a p-tap ring for NMOS, and an n-tap ring with its n-well for PMOS. Two-row cells look the same after a half turn that swaps A and B, so both devices see the same wiring.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
   * - ``-type``
     - ``n`` or ``p`` (nfet_01v8_lvt or pfet_01v8_lvt)
     - n
   * - ``-w``, ``-l``
     - finger width and length in um
     - 1.0, 0.5
   * - ``-fingers``
     - fingers of each device
     - 2
   * - ``-rows``
     - rows, each holding both devices
     - 1
   * - ``-arrangement``
     - rows given as lists of A and B with ``|`` for a break, in place of the default
     -
   * - ``-nets``
     - new names for the roles DA, DB, GA, GB, S and B
     -

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - DA, DB
     - drains of A and B
   * - GA, GB
     - gates of A and B
   * - S
     - common source
   * - B
     - body, the tap ring

Note that in ``pair_2`` the gate line of B lies 0.6 um further out than that of A, because a single row cannot use the half turn. Where an island ends on a drain, as in ``pair_2`` and ``pair_4``, that drain carries the shorted dummies of its island ends, equally on both devices.

Interdigitated mirror
---------------------

``interdigitated_mirror`` draws a centroid pair whose two devices share the gate net DIN. The input device has its drain on DIN too, so it is diode connected. A 1:1 mirror uses the pair's own arrangement. Other ratios put the input fingers in the middle of one row with half the output fingers on either side, and an odd input count gets an island of its own.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
   * - ``-type``, ``-w``, ``-l``
     - as for the pair
     - n, 1.0, 0.5
   * - ``-input``
     - fingers of the input device
     - 2
   * - ``-ratio``
     - output fingers for each input finger
     - 1

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - DIN
     - input, drain and gate of the input device
   * - DOUT
     - output drain
   * - S
     - common source
   * - B
     - body, the tap ring

MIM unit-capacitor array
------------------------

``mim_array`` places cap_mim_m3_1 units in a grid so that the centroid of every group falls on the centre of the array, and surrounds them with a closed ring of dummy units. Grid places left over inside the ring hold dummies too. The top plates of each group join on metal4 lines in the gaps between columns and face the high-impedance node. Each unit carries its bottom plate down to metal2 through a metal3 tab on its south side, and short stubs join per-row metal1 tracks that meet on metal2 collectors under the ring columns, so every unit of every group sees the same tab and stub. Both plates of every dummy are tied to VSS. The first bottom net leaves on the west side and the second on the east side. Top nets are labelled on metal4, the others on metal2.

A side can hold two bottom nets, which ``lna_capacitors`` uses to give each CF group its own net behind its resistor. The first net of a side has the outer collector and the second the inner one, 0.7 um further in. The inner collector cannot cross the outer one at mid-height, so it must leave through the south edge, where its collector runs down through the bottom ring row. Each row then holds one metal1 track for every bottom net and one for the dummies, 1.2 um apart. A top net's metal4 line can leave through a side ring column in place of the exit through the bottom or top ring row.

The default gap between units is 1.8 um. The tab reaches 0.44 um below its unit, and Magic's capm.11 keeps other metal3 1.34 um from a capacitor, so the tab sets the gap rather than the 0.84 um of capm.2a. The KLayout deck's capm.2b needs 1.2 um between bottom plates of different nets.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
   * - ``-w``, ``-l``
     - unit capacitor in um
     - 4.9, 4.9
   * - ``-groups``
     - a list of groups, each a top net, a bottom net and a unit count
     -
   * - ``-space``
     - gap between units in um
     - 1.8
   * - ``-rows``
     - rows of the active grid inside the ring, chosen from the unit count when empty
     -
   * - ``-dummy``
     - net of the dummy units
     - VSS
   * - ``-sides``
     - a side, ``west`` or ``east``, for each bottom net, in place of the default
     -
   * - ``-south``
     - bottom nets whose collector leaves through the south edge instead of a strap at mid-height
     -
   * - ``-exits``
     - a side, ``west`` or ``east``, for each top net whose line leaves through a side ring column
     -

The ports are the top nets, then the bottom nets, then VSS: TOP, BOTA, BOTB and VSS for the 4:1 and 16:1 arrays, and GP, GN, IN, OUT and VSS for the channel array. The result also gives the rectangle of each bottom collector and of each top net's metal4 line, so that a cell can route to them. The three library cells use none of the new options and are drawn exactly as before.

Guard ring and deep n-well enclosure
------------------------------------

``guard_ring`` draws a closed tap ring just outside a rectangle, with its diffusion, contacts, local interconnect and metal1 on every side. An n-tap ring with ``-well 1`` also paints the n-well over itself and everything inside. ``deep_nwell`` draws a deep n-well under a rectangle that is the isolated p-well, with an n-well ring and its n-tap around it. With ``-body`` it also draws a p-tap ring just inside the isolated p-well.

.. list-table::
   :header-rows: 1

   * - primitive
     - parameters
     - ports
   * - ``guard_ring x1 y1 x2 y2``
     - ``-type`` p or n, ``-width`` (at least 0.41 um), ``-well``, ``-net``
     - TAP
   * - ``deep_nwell x1 y1 x2 y2``
     - ``-tapwidth``, ``-tapedge``, ``-net``, ``-body``
     - NW, PW

Cells
-----

The table gives the fifteen cells with the area that ``signoff run signoff/primitives.toml`` measured on this revision. The area is that of the GDS outline, where the implant grown around a p-tap ring can add a little to what ``write_cell`` reports.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive call
     - devices
     - area (um2)
   * - ``pair_2``
     - NMOS 3/0.5 um, 2 fingers a device, one row (AB|BA)
     - 4
     - 84.7
   * - ``pair_4``
     - PMOS 3/1 um, 4 fingers a device, two rows (AB|BA over BA|AB)
     - 8
     - 203.2
   * - ``pair_8``
     - PMOS 5/1 um, 8 fingers a device, two rows (AABB|BBAA over BBAAAABB)
     - 16
     - 352.8
   * - ``mirror_1``
     - NMOS 2/2 um, 1:1, 2 input fingers
     - 4
     - 122.6
   * - ``mirror_4``
     - NMOS 5/2 um, 1:4, 2 input fingers
     - 10
     - 263.8
   * - ``mirror_20``
     - PMOS 5/0.5 um, 1:20, 1 input finger
     - 21
     - 226.5
   * - ``capacitor_4``
     - 4:1, one active row of 5, 4.9 um units
     - 5 active, 16 dummies
     - 892.4
   * - ``capacitor_16``
     - 16:1, 7 x 3 active grid
     - 17 active, 28 dummies
     - 1,951.2
   * - ``capacitor_channel``
     - 48:3 on GP and 16:1 on GN, 9 x 9 active grid
     - 68 active, 53 dummies
     - 5,367.0
   * - ``ring_small``
     - p-tap ring around 4 x 4 um
     -
     - 25.7
   * - ``ring_medium``
     - n-tap ring with its n-well around 12 x 6 um
     -
     - 94.6
   * - ``ring_large``
     - p-tap ring, 0.6 um wide, around 30 x 20 um
     -
     - 674.6
   * - ``enclosure_small``
     - deep n-well under a 4 x 4 um p-well
     -
     - 47.1
   * - ``enclosure_medium``
     - deep n-well under a 12 x 8 um p-well
     -
     - 161.4
   * - ``enclosure_large``
     - deep n-well under a 30 x 20 um p-well
     -
     - 751.2

The channel array is 73.2 um by 73.3 um, larger than the 60 um square that the plan expected, because the tab and capm.2b set a 1.8 um gap where the plan assumed the 0.84 um of capm.2a.

Layout check
------------

``checks/layout_check.tcl`` runs in Magic on one cell. It reads the GDS, flattens and extracts it in ``build/layout_check/CELL``, and reads the flat geometry and the extracted devices. ``checks/structures.tcl`` declares, apart from the builders, what each cell must hold, and the check fails when any declared structure is absent. You run it on every primitive cell and on ``lna_ota`` with ``make layout-check``. It prints one line per finding and ends each cell with ``pass`` or ``fail``.

.. list-table::
   :header-rows: 1

   * - declaration
     - what must hold
   * - ``ring NAME -layer psubdiff|nsubdiff -net NET -encloses DEVICES``
     - the tap on NET is present and closed around the devices (a flood fill on a grid compressed to the rectangle edges), with ``-inside`` another ring, ``-excludes`` devices that stay outside and ``-well`` the n-well or deep n-well that must cover them
   * - ``pair NAME A B``, ``mirror NAME A B``
     - the gate-area centroids of the two devices, chosen by terminal nets such as ``{gate GA}`` or ``{drain DIN}``, differ by at most one 5 nm grid step in x and in y, and with ``-fingers {COUNT COUNT}`` each device has that many fingers
   * - ``dummies rows -devices DEVICES``
     - every diffusion island that holds the devices ends in a dummy of the size of its neighbouring finger at both ends
   * - ``dummies ring -net NET -devices DEVICES``
     - a closed ring of dummy capacitor units on NET, corners included, surrounds the active units, and every place on the edge of the grid of unit centres holds a dummy unit
   * - every cell
     - the port labels are exactly the ports of the cell's subcircuit, each on a net of its own

A selector can name a port or an internal net that a plain label names in the layout. Magic keeps such a name through extraction, and LVS ignores it. A label counts as a port where Magic marks it as one or where it names a port of the subcircuit, because a point label loses its port mark when Magic reads the GDS back. ``lna_autozero`` labels every routed internal net, so its pairs and mirrors are declared by net.

The check fails, and never passes, on a missing or unreadable layout, netlist or declaration file, on a cell with no declaration and on an unknown structure kind, option, net or layer. It reports the worst centroid offset over all declared pairs of a cell. Ring width, ring size and contact density are not checked. The well cover is sampled at the devices and at the grid cells of the ring's hole, so it is close to a full test but not exact.

``tests/test_layout_check.sh`` draws small cells with the project's primitives from the scripts in ``tests/cases/layout_check/`` and checks them against ``tests/cases/layout_check/structures.tcl``. It holds 39 cases: a clean pair, a missing dummy, a narrow dummy, a ring with a gap, a deleted ring, an off-centre pair, offsets of one grid step (passes) and two grid steps (fails), two pairs with unequal offsets in both orders, nested and swapped rings, an enclosure without its deep n-well, a capacitor ring short of one unit, the 16:1 array with and without the lower left unit of its dummy ring, shorted ports, and the missing and garbled inputs. Six cases name internal nets by plain labels: a pair in ABBA order passes and one in ABAB order fails, a mirror of three and two fingers passes and the same mirror with its middle finger left out fails on its count although both centroids stay in place, and garbled finger counts and a net that no label names both fail. The check treats a mirror exactly as a pair, so the mirror cases draw two devices with separate gates. The deleted corner unit passed the check before the edge of the grid was held, because the flood fill reaches the empty corner only diagonally and the array's unit inside it is a dummy too. One case is a known miss listed in ``signoff/pending``: where one ring is declared over rows that share tap strips, removing a shared strip still leaves every row enclosed, so the check passes. The bands of ``lna_ota`` are declared this way, because their rows cannot be told apart by net. A ring declared for each row catches the same removal, which another case shows.

The run of ``make layout-check`` on commit 86bc16c passed all eighteen cells, ``lna_capacitors`` and ``lna_autozero`` among them, and ``tests/test_layout_check.sh`` on commit eb5146d passed 38 cases and failed the listed one. Every centroid offset was 0.0 nm, and in ``lna_ota`` M1 and MP1 both sit at (0.065, 77.145) um and MB, MR and MS at (-1.110, 8.915) um. The M2 and MC1 pair of ``lna_ota`` is not declared, because MC1 and the fingers of the VCASP stack share unlabelled nets that no selector can tell apart.

Sign-off
--------

``signoff/primitives.toml`` lists the fifteen cells with the subcircuits that the primitives write, the ``capratio`` bench and two faults. Its run on this revision ended in SIGNOFF OPEN. Every cell is clean in Magic's full rules and in the kit's KLayout deck, and the nine cells with devices match their netlists in LVS with pins and sizes. The guard rings and the enclosures hold no device, and signoff 1.6c stops their LVS with "the schematic holds no device". Those six items stay in ``signoff/pending`` as tool rows, and ``make layout-check`` stands in for them with its port and ring checks.

The ``capratio`` bench drives TOP of the extracted ``capacitor_16`` at 1 MHz with both bottom plates and VSS at ac ground, and reads each capacitance from the current of its bottom plate.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - TOP to BOTA (fF)
     - 857.13
     - 985.54
     - 740.29
     -
   * - TOP to BOTB (fF)
     - 53.55
     - 61.58
     - 46.25
     -
   * - ratio
     - 16.006
     - 16.005
     - 16.007
     -
   * - ``error_pct`` (%)
     - 0.037
     - 0.032
     - 0.043
     - at most 1.0

``tests/test_capratio.sh`` runs the bench at tt through ``signoff sim`` and compares it with a hand figure from the kit's area and perimeter coefficients (camimc of 2.00 fF/um2 and cpmimc of 0.19 fF/um in ``res_typical__cap_typical__lin.spice``). A 4.9 um unit gives 51.74 fF, so 827.9 fF for 16 units and 51.74 fF for one. The bench reads 3.5% above both, which is the extracted wiring of each unit, and the test allows 15%. It also refuses doubled and halved capacitances and a ratio 2% off.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - MIM spacing cut
     - ``tests/cases/faults/mim_spacing_cut.patch`` cuts the unit gap to 0.8 um
     - drc, capm.2a on ``capacitor_16``
   * - guard ring deleted
     - ``tests/cases/faults/guard_ring_deleted.patch`` stops ``guard_ring`` from drawing
     - ``make layout-check``, which prints "ring body is missing"

Use in the OTA core
-------------------

``lna_ota`` is built from the library's ``mos_row``, ``guard_ring``, ``deep_nwell`` and ``mim_unit``: its PMOS rows sit in an n-tap ring, its NMOS rows in the deep n-well enclosure with a p-tap ring, the whole core in a p-tap ring, and its decoupling banks are MIM units. The new ``-net`` and ``-body`` options left its layout unchanged, and ``signoff run signoff/lna.toml`` still finds it clean in DRC and LVS. The pair, mirror and array cells do not fit the core as drawn. M1 and MP1 form a 20:1 mirror spread over many rows, with MP1 on its own cascode and its fingers between M1 segments, and the sink mirror MB, MR and MS has three devices. The decoupling banks need no ratio. The channel layout, which will use the pair for the auto-zero amplifier, the mirrors for its loads and the channel array for CI and CF, is not drawn yet.
