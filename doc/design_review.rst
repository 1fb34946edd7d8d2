Design review
=============

The architecture of ogee-switch was read against the requirements and worked
through with concrete cases, each followed step by step until it failed. In the
first round (rows 1 to 10) the reviewers ran ngspice on the kit's models and one
OpenROAD floorplan, while the cases of the second round (rows 11 to 13) came from
reading the architecture and the specification alone, without simulation.

Every fix of the first round is part of the architecture of ogee-switch. The
fixes of the second round are rules that the project adopts for the parts not
built yet. The status column tells you whether the test or run that covers a row
exists in this landing, or which part of release 1 brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the domain rated at 1 µA, even the weakest legal lvt device
       (0.42/20) keeps dream at 0.84 of VDD at tt, above its 0.30 to 0.60
       band. The domain leaks about six times more at ss (100 °C), so one
       device size moves the rail between 0.4 and 0.8 of VDD across corners,
       which is wider than any band.
     - high
     - The rated domain leaks 10 µA at tt. Bands and gaps are set for each
       corner from a sweep of single and stacked devices, and a weaker device
       is a series stack.
     - Spec rows of every mode bench at tt and ss
     - Exists for ``mmhead_2m``: its band, gap and leakage ratio rows pass at
       tt and ss in ``signoff run`` (dream 0.53 and 0.09 of VDD). The sizing
       and the stacks come with the mode study and ``mmhead_4m``.
   * - 2
     - With an odd number of logic rows, OpenROAD places the top switch row in
       MX. Its VPWR edge and KAPWR nwell then abut the nwell of a logic row on
       VPWR, which shorts KAPWR to VPWR and bypasses the headers.
     - high
     - The switch row is the top row, in R0, over an even number of logic
       rows. The block flow stops on any other orientation.
     - Orientation check of the block flow, and LVS of the routed block in
       ``signoff run``
     - Exists: ``test_odd_logic_rows_are_refused``,
       ``test_even_logic_rows_pass`` and the ``routed`` check
   * - 3
     - The default gmin of ngspice (1 pS) adds 1.8 pA to every off switch
       device. ``header_x4`` then reads 3.9 pA where 2.1 pA is real, and the
       snore overhead reads 1.96 instead of 1.06.
     - high
     - Every ngspice deck sets ``gmin=1e-15`` and ``abstol=1e-15``, and so do
       the ``[spice]`` options of signoff, which the locked limits carry. Each
       leakage figure is run again at ten times that gmin and fails if it moves
       by more than 1 %.
     - A pytest of the rerun on one leakage figure, and the snore rows
     - The rerun guards every leakage figure of ``make lib`` (see row 15),
       and ``test_gmin_guard_on_a_real_run`` runs it on ``header_x4``. The
       mode bench guards every KAPWR current of its operating points, the
       snore currents among them, and
       ``test_bench_stops_on_a_snore_current_that_moves_with_gmin`` holds it
       just past 1 %.
   * - 4
     - ngspice applies ``m`` on a subcircuit instance to the kit's devices only
       when another instance of the same device also carries ``m``. A
       proportionality check therefore passed a load 158 times too small. A
       load two levels deep stopped ngspice, a flat load of 10,000 devices took
       minutes for each operating point, and ``m`` gives every copy the same
       mismatch sample.
     - high
     - The load is one unit block of extracted cells, scaled by a
       current-controlled current source. Each bench prints the leakage of the
       domain at VDD and fails when it lies more than 5 % from the rating.
       Monte Carlo loads put ``m`` and ``mult`` on the leaf devices.
     - The leakage line of each bench, and a pytest that compares the mirrored
       load with a ``mult``-scaled one at one point
     - Exists: the domain check of the mode bench, and
       ``test_mirrored_domain_matches_mult_scaled_flat_domain`` (equal to five
       digits at tt). The Monte Carlo load is not built yet (Monte Carlo).
   * - 5
     - Measured against a single ``header_x4`` (28 µm of hvt, 2 pA at tt), the
       snore overhead leaves only 0.5 pA for all mode devices, and
       ``mmhead_4m`` and ``mmhead_2r`` read 1.45 to 1.84.
     - high
     - The overhead is measured on the switches of the rated domain, which
       are the mmhead cell and twelve ``header_x4``. With the off currents
       found in the first round, the mode devices then add about 5 to 17 %.
     - ``*_snore_overhead`` rows
     - Exists for ``mmhead_2m``: 1.006 at tt and 1.041 at ss
   * - 6
     - A gap of 0.05 near the top of the rail corresponds to a leakage ratio
       of only 1.14. A design can meet every band and gap and still fail the
       1.5 leakage ratio rows.
     - medium
     - Bands and gaps are taken from the swept data of current against rail
       voltage, and both sets of rows agree at tt and at ss.
     - ``*_gap`` and ``*_leak_ratio`` rows
     - Exists for ``mmhead_2m``, where the smallest ratio is 1.92 (active over
       sleep at tt, with a gap of 0.156)
   * - 7
     - Rated at 1.6 mA, ``header_x16`` puts up to 3.3 mA/µm on the 0.48 µm
       VPWR rail, above the kit's 2.8 mA/µm. A KAPWR line one track wide
       carries as much.
     - medium
     - A unit of drive is rated 0.075 mA (1.2 mA for ``header_x16``). KAPWR is
       at least 0.6 µm wide, cut counts follow the rated current, straps land
       over every ``header_x16``, and each datasheet states the rating. The
       rule table holds the electromigration limits (2.8 mA/µm on met1 and
       met2, 0.36 mA per mcon, 0.29 mA per via). In this landing the KAPWR
       track is 0.8 µm wide, from y = 2.32 µm to 3.12 µm in the 4.08 µm row.
     - ``make check-em`` on the built GDS of every rated cell (its mcons,
       vias and met1 straps column by column, the KAPWR track and the VPWR
       rail), ``tests/test_em.py``, and the ``*_drop`` rows
     - Exists for ``header_x1``, ``header_x4``, ``header_x16`` and
       ``mmhead_2m``. ``header_x16`` uses 89 % of its VPWR rail at 1.2 mA.
   * - 8
     - Equation (7) gives a time constant, but it was to be compared with the
       time to reach 95 % of VDD. This builds in an error of 1.8 to 2.5 times,
       which would hide a real factor of 2.
     - medium
     - Equation (7) is compared with the time to cover 63 % of the step.
       Starts whose drop exceeds VDD − V\ :sub:`THC` are flagged.
     - A pytest of equation (7) against a transient at one point, and the
       wake-up report
     - Not built yet (mode study)
   * - 9
     - With dream at 0.42/20, the S member of its triplet (0.42/21 or 0.40/20)
       falls beyond the last lvt model bin. ngspice stops, and the trimmed and
       order rows fail on a clean cell.
     - medium
     - The triplet factor is a = 10. Every nominal mode device keeps W/L of at
       least (0.42/20.2)/(1 − a/100), and weaker modes use stacks.
     - A pytest that simulates every triplet member, and the ``*_order_*``
       rows
     - Not built yet (release 1b, ``mmhead_2r``)
   * - 10
     - A ``plain_header`` patch in the shared device list changes schematic and
       layout together, and LVS passes. A supply-track check phrased on pfet
       sources fails every clean header, because the drain of a header is
       VPWR.
     - medium
     - The patch edits the drawing code only. The supply-track check holds
       KAPWR's met2 track and the n-taps on KAPWR in every always-on cell, and
       no device terminal on VPWR in ``aobuf_4``.
     - The ``plain_header`` and ``aobuf_rail`` faults in every
       ``signoff run``, and the tests of the check on clean cells
     - Exists
   * - 11
     - The rated domain of ``footer_x4`` is not defined. A mirror of the
       header's domain would put the load's substrate (VNB) on VGNDV, which
       silicon cannot do because the p-substrate is common and must sit on
       true ground. In snore VGNDV rises towards VDD, and the load's nfet
       junctions leak to ground, bypassing the footer. The equivalent header
       case in the probe of the architecture of ogee-switch (wells on KAPWR)
       left the rail at 1.21 V, or 0.67 of VDD, against the footer's snore
       limit of 0.20. The ``header_x4`` cells of the domain cannot switch
       ground either.
     - high
     - The footer's rated domain is thirteen ``footer_x4``, twelve of them
       with their mode devices off. The load has VPWR and VPB on KAPWR, VGND
       on VGNDV and VNB on true ground. Snore is probed with this load before
       the footer is designed.
     - The snore probe with this load, then the ``footer_x4_snore``,
       ``_dream`` and ``_sleep`` rows
     - Not built yet (``footer_x4``)
   * - 12
     - Mode and trim pins must be driven by always-on cells or block ports,
       but no rule covers the input of ``aobuf_4``. If A of an ``aobuf_4``
       comes from ``tiehi``, or from a SLEEP buffer fed by a gated ``inv_1``,
       the input is lost when VPWR falls in sleep, and the dream device or the
       main header turns on again.
     - high
     - Every control net (SLEEP, mode and trim) must trace back through
       ``aobuf_4`` cells to a block port or to a source powered from KAPWR.
       The block flow fails on any other net, and the user guide states the
       rule.
     - The control-net trace of the block flow
     - Exists: ``ogee.checks.block_netlist`` in ``make block``, and
       ``test_aobuf_fed_from_logic_row_fails``
   * - 13
     - The strap rule names only ``header_x16``, but one mmhead and twelve
       ``header_x4`` in a row carry 13 × 0.3 = 3.9 mA. With one strap in the
       middle, each side carries about 1.95 mA. This is 145 % of the 1.34 mA
       limit of the 0.48 µm VPWR rail and 116 % of the 1.68 mA limit of a
       0.6 µm KAPWR track.
     - medium
     - VPWR and KAPWR straps are placed by the summed rating of all switches
       between them. The block flow checks the sum, and the user guide gives
       you the same rule. Note that the KAPWR track of this landing is 0.8 µm
       wide (2.24 mA).
     - The strap-current check of the block flow
     - Exists: ``ogee.checks.block_power`` in ``make block``, and the cases
       just past each limit in ``tests/test_block.py``
   * - 14
     - The first drawing of ``header_x4`` and ``mmhead_2m`` ran hvtp up to
       the top edge. Flipped rows that share VPWR then put two hvtp regions of
       different widths edge to edge, and the notch between them broke
       hvtp.2 (0.38 µm). The abutment check of ``signoff run`` found it.
     - medium
     - hvtp and lvtn stop 0.19 µm (half of hvtp.2) inside the side and top
       edges, and the p-diffusion window ends at y = 3.71 µm, so that hvtp.3
       (0.18 µm around the gate) still holds.
     - The abutment check of ``signoff run``, and the template check in the
       rule table's tests
     - Exists
   * - 15
     - The leakage guard of row 3, run at gmin 1e-15 and 1e-14, failed the
       off state of ``header_x4`` at tt: 20.32 pA moved by 1.3 %, which is
       16 drain junctions at 1.8 V across the added 9e-15 S. Run at 1e-16 and
       1e-15, it failed the A-low state of ``inv_1`` (114 fA moved by 1.4 %).
     - medium
     - Leakage operating points run at gmin 1e-17, and the guard's second run
       at 1e-16. Transients and the runs of ``signoff`` stay at 1e-15, where
       the off state of ``header_x4`` reads 0.14 % higher.
     - The guard in every ``make lib`` run, and
       ``test_gmin_guard_on_a_real_run``
     - Exists
   * - 16
     - In its on state (SLEEP low, VPWR at the level of KAPWR) ``header_x4``
       reads 1.1e-15 to 1.9e-15 A from KAPWR. The reading jumps by a few
       percent between runs at any gmin from 1e-17 to 1e-14 and any abstol
       down to 1e-20, and the source currents do not sum to zero at that
       level, so it is floating-point residue. The 1 % guard cannot decide
       such a figure.
     - low
     - A state whose supply current stays under 1e-14 A in both runs is
       written as that bound (1.8e-5 nW at tt, raised by row 20 where the
       residue is larger). If either run reads more, the
       guard judges the state.
     - ``test_state_under_resolution_given_as_bound`` and
       ``test_state_crossing_resolution_is_guarded``
     - Exists
   * - 17
     - Rows 3 and 5 take the off current of ``header_x4`` as about 2 pA at
       tt. The drawn cell, 16 fingers of 1.91 µm, leaks 20.3 pA at tt and
       19.7 pA at ss. A single device 30.56 µm wide gives 2.12 pA at tt,
       because the model places it in another width bin than a 1.91 µm
       finger. The snore overhead budget of row 5 rests on the smaller figure.
     - medium
     - None in this landing. The mode study must take the off current of the
       domain's switches from the extracted cells (the SLEEP state of the
       Liberty, or ``off_current_a`` of the ``header_x4`` bench) and work the
       overhead out again.
     - The ``off_current_a`` line of the ``header_x4`` bench, then the
       ``*_snore_overhead`` rows
     - Exists: the mode bench takes the switches from the extracted cells,
       and ``test_snore_current_matches_thirteen_header_off_currents`` holds
       its snore current to thirteen times the Liberty's off current
   * - 18
     - A mode state of ``mmhead_2m`` is measured with VPWR at the level of
       KAPWR, so the off main switch sees no drain voltage and the state is
       written as a bound (3.3e-5 nW at tt, 1.6e-5 nW at ss). At ss the dream
       rail lies at 0.04 to 0.25 of VDD, and a schematic stand-in with its
       rail held at 0.15 of VDD leaked 63 pA against 69 pA in snore. The ss
       Liberty gives snore 0.048 nW, so it rates dream 3,000 times below
       snore where the two should be close.
     - medium
     - None in this landing, because the settled rail of each mode comes with
       the mode benches. Each mode state will then be measured with VPWR at
       that rail, less the channel current of the conducting mode devices.
     - ``test_dream_state_leakage_near_snore_at_ss``, a listed miss
     - Open. The mode bench now gives the settled rails (dream at 0.092 of
       VDD at ss), and the characteriser does not use them yet.
   * - 19
     - The first wording of the switch leakage rule named VPWR. A footer
       switches VGNDV, which the rule then leaves unheld. It settles at 0 V,
       the off nfets see no drain voltage, and the snore state is written as
       a bound, 360 times under a stand-in's 3.6 pA at tt.
     - medium
     - The rule holds the switched rail (the main switch's drain) at the far
       rail when every device is off, and at the level of the supply it
       switches otherwise. A main switch that does not run between two supply
       ports stops the deck.
     - ``test_footer_rail_is_held_at_the_far_rail_only_in_snore`` and
       ``test_switch_between_non_supply_ports_fails``
     - Exists (``footer_x4`` itself is not built yet)
   * - 20
     - A stand-in ``header_x16`` (64 fingers) in its on state reads
       1.79e-14 A from KAPWR at both gmin values. That is over the 1e-14 A
       floor and passes the guard, yet it is residue, because VPWR's source
       supplies current too and nothing sinks either. Residue does not move
       with gmin, so the guard cannot find it.
     - low
     - The floor is ten times the operating point's residue (the sum of all
       its source currents) where that is over 1e-14 A, and the bound written
       is that floor. A negative reading over the floor stops the
       characteriser.
     - ``test_residue_raises_the_floor`` and
       ``test_reading_just_over_the_residue_floor_is_kept``
     - Exists (``header_x16`` itself is not built yet)
   * - 21
     - ``cell_leakage_power`` is the greatest state of a cell, while the kit
       gives the mean of its states. Set beside the kit's ``inv_1``
       (0.0053 nW, the mean of 0.0105 and 0.0002 nW), a datasheet would be
       about twice off on convention alone.
     - low
     - The greatest state stays, because it is the bound a power budget
       needs. Each datasheet compares it with the kit's greatest
       ``leakage_power`` state, not with the kit's ``cell_leakage_power``.
     - The datasheets
     - Not built yet (datasheets)
   * - 22
     - The first block flow let pdngen make every met4 VPWR and VGND strap a
       port, so the switched rail left the block under the name VPWR, with 7
       shapes on each edge. A parent that connects supplies by pin name
       (``-pin_pattern {^VPWR$}``) ties it to its own supply, and its grid
       drops vias onto these straps. All 13 switches are bypassed, and in
       snore the domain leaks its full rating at VDD.
     - medium
     - The VPWR straps stay inside the core and VPWR is no port. Only KAPWR
       and VGND are supply ports, and the block check fails on any other.
     - ``ogee.checks.block_power`` in ``make block``, with
       ``vpwr_port.txt`` among the cases of ``tests/test_block.py``
     - Exists
   * - 23
     - The block's outputs are driven from the switched domain with no
       isolation. In dream a high output sits in the band of 0.35 to 0.65 of
       VDD. A kit ``inv_1`` receiver at 1.8 V (tt, 25 °C) then draws 0.84 µA
       at 0.63 V and 3.57 µA at 0.90 V, so eight receivers at mid-band draw
       28.6 µA, 2.9 times the rated domain's leakage, in a mode meant to save
       it.
     - medium
     - Release 1 has no isolation cell. The user guide states that a gated
       domain's outputs are valid only in the active mode and that the parent
       must clamp them. The block uses isolation cells once the library has
       them.
     - A bench that loads an output with a receiver in each mode and prints
       its current, reported and not gated until isolation exists
     - Exists: the receiver of the mode bench, an always-on ``ogee__inv_1``,
       draws 14.3 µA in dream at tt, 1.4 times the rated domain's leakage
   * - 24
     - The first block flow ran its KAPWR straps only from the KAPWR line to
       the top edge, a band 14 µm high, while VPWR and VGND straps spanned the
       die. A parent met5 grid with a pitch over 14 µm could cross the block
       without touching any KAPWR strap.
     - low
     - The KAPWR straps run the die's full height, with a port at each end.
     - ``ogee.checks.block_power`` in ``make block``, with
       ``kapwr_strap_short.txt`` among the cases of ``tests/test_block.py``
     - Exists
   * - 25
     - The characteriser and the study ran ngspice without the kit's start-up
       lines, while ``signoff`` runs it with ``set ngbehavior=hsa``. At ss the
       unit block of the mode bench then leaked 5.10 nA against 5.32 nA in
       ``signoff``'s run. Once the lines were set, the greatest leakage state
       of ``inv_1`` in the ss Liberty rose by 4.3 % (2.71 to 2.82 nW), and
       nine internal energy entries of ``inv_1``, all under 0.0024 pJ, moved
       by 1 to 14 %. The tt Liberty did not move.
     - medium
     - Every ngspice run of the characteriser, the study and the pytest
       comparisons reads the kit's lines (``set ngbehavior=hsa``,
       ``set ng_nomodcheck``): under ``signoff`` from its own start-up folder,
       elsewhere from a private one, never from a ``.spiceinit`` in the run
       folder, which would hide ``signoff``'s. A run whose log lacks the kit's
       compatibility mode fails. The ss Liberty was rebuilt with them.
     - ``test_kit_start_up_lines_reach_every_parallel_run``,
       ``test_signoff_start_up_folder_is_kept``,
       ``test_run_without_the_kit_mode_fails``, and the ``rebuilt`` and
       ``arcs`` checks of ``signoff run``
     - Exists
   * - 26
     - ``aobuf_4`` declared both KAPWR and VPWR as ``primary_power``, while the
       kit's always-on cells (``lpflow_clkbufkapwr_4`` and the others) declare
       KAPWR as ``backup_power``. A low-power flow that looks for the backup
       supply of an always-on cell would not find it.
     - medium
     - The Liberty writer gives an always-on logic cell's KAPWR as
       ``backup_power`` and keeps ``always_on`` and every signal pin's
       ``related_power_pin`` on KAPWR. Switch cells keep KAPWR as
       ``primary_power``, since it is the supply they switch.
     - ``test_always_on_cell_has_kapwr_as_backup_power``,
       ``test_written_libraries_type_kapwr_as_backup_power``, and the
       ``liberty`` and ``arcs`` checks of ``signoff run``
     - Exists
   * - 27
     - ``block/run.sh`` checked the committed ``block/gated_block.v``, not the
       netlist that the flow read. A block with MODE0B driven from an
       ``inv_1`` of a logic row was placed, routed and passed the routed
       check, while the flow printed the committed netlist's pass.
     - high
     - ``make block NETLIST=path TOP=name`` passes the netlist to
       ``block/run.sh``, which runs the netlist check and the plan on that
       file and hands the same file to OpenROAD.
     - ``test_flow_refuses_a_mode_pin_from_a_logic_row_of_the_netlist_it_reads``
     - Exists
   * - 28
     - The KAPWR straps stood at fixed x values. In a minimal block two of
       them and their via stacks lay outside its core, with met2.2 errors in
       Magic and KLayout, and the power check skipped a strap outside the
       row. In a block of 8 logic rows three straps carried 3.9 mA on 8 via2
       cuts.
     - high
     - The plan puts KAPWR straps in the gaps between VGND and VPWR straps,
       for the least count of an even spread that keeps every line span
       within 2.24 mA and every strap within 3.84 mA. The flow stops on a
       strap outside the core or within 1.5 µm of a VPWR or VGND strap, and
       the power check fails every supply strap and via outside the core.
     - ``test_strap_outside_the_core_fails`` (1 nm past each edge, and one
       strap pitch past), ``test_strap_one_pitch_inside_the_core_passes``,
       ``test_straps_are_added_until_an_even_spread_keeps_the_limits``, and
       the routed ``min_block`` in ``make test``
     - Exists
   * - 29
     - ``mmhead_2m`` at the right end of a switch row failed LU.3 in Magic:
       its only n-tap was at its left edge, and its p-diffusion reached
       28.95 µm from that contact. Cell DRC and the committed block missed
       it, because both put a tap or a header to its right.
     - high
     - Every switch cell places KAPWR n-taps from its drawn p-diffusion: at
       the left edge, then between devices, then at the right edge, widening
       the cell only if it must. The generator measures the greatest
       distance as Magic grows it (14.915 µm from the contact's edge) and
       stops past it. ``mmhead_2m`` gains a right-edge tap at the same width.
     - ``tests/test_latchup.py``, and the routed check of ``min_block``,
       which puts ``mmhead_2m`` at the row's right end and found 2 LU.3
       errors there with the cell as it was
     - Exists
   * - 30
     - The flow took only a top module named ``gated_block``, the row count
       of ``block/config.tcl`` and taps named ``tap_rR_K`` in the netlist,
       and placed the switch row by instance name. A block with more logic
       than its rows held stopped in global placement at 133 % utilisation.
     - medium
     - ``python -m ogee.floorplan`` plans the block from the netlist: logic
       rows from the logic area at a utilisation of 0.5, rounded up to an
       even count, taps inserted by the flow, and the switch row ordered by
       cell kind and the pins each buffer drives, never by name. The netlist
       check notes a row cell that the block leaves out, and the routed check
       holds every signed-off block to the whole library.
     - ``test_logic_rows_round_up_to_an_even_count``,
       ``test_netlist_logic_sets_the_rows``,
       ``test_switch_row_order_does_not_follow_instance_names``
     - Exists
   * - 31
     - The README said the control pins trace "through ``aobuf_4`` cells",
       while the netlist check also takes a pin driven straight from a port.
     - low
     - The README says that a pin is driven by a port, either straight or
       through ``aobuf_4`` cells whose inputs trace back the same way.
     - ``test_minimal_block_holds_every_row_cell_once``, whose mode pins come
       straight from ports
     - Exists
   * - 32
     - pdngen lays the VPWR straps at a fixed 20.24 µm pitch, which no
       current rule moves. A row with ``header_x16`` beside ``header_x4``
       puts 1.8 mA on one VPWR span against its 1.344 mA, and a sort of
       headers by cell name puts ``header_x16`` between ``header_x1`` and
       ``header_x4``.
     - high
     - The plan checks every VPWR span before routing and stops past the
       limit, and headers sort by rated current. Placing VPWR straps by
       current is left to the landing of ``header_x16``.
     - ``test_vpwr_span_past_its_limit_is_refused``,
       ``test_headers_sort_by_drive_not_by_name``
     - Check exists; VPWR strap placement with ``header_x16``
   * - 33
     - A cell that reaches into a line span counts in full. Two cells of
       ``header_x16``'s rating (1.2 mA, 28.98 µm) side by side load one
       KAPWR span with 2.4 mA wherever the straps stand, so the plan refuses
       a row whose line carries at most 1.2 mA in any span.
     - medium
     - A cell puts its rating on a span in the share of its finger row that
       the span could hold (overlap over the finger row's width, at most 1),
       in the plan and in ``ogee.checks.block_power`` alike. The bound holds
       wherever the finger row lies inside the cell.
     - ``test_two_large_headers_side_by_side_can_be_fed``,
       ``test_cell_counts_its_overlap_with_the_line``
     - Exists
   * - 34
     - The netlist check traced an ``aobuf_4`` input only on the way from a
       switch pin. An ``aobuf_4`` fed from an ``inv_1`` and driving an output
       port passed. In dream its input sits near the parked rail, and in the
       review's ngspice run, with assumed device sizes, a small hvt first
       stage drew about 2.5 µA from KAPWR, more than the 1.07 µA of the
       whole domain.
     - high
     - The check traces every input of every always-on cell that no switch
       pin's trace reached. Tie cells, drawn in release 1b, sit in logic rows
       and fail the same trace on a mode or trim pin.
     - ``test_aobuf_to_a_port_from_a_logic_row_fails``
     - Exists
   * - 35
     - From release 1b neither CI block can pass the routed check, which
       wants every row cell: no rule places the fill cells, ``footer_x4``
       needs a VGNDV port that the power check refuses, and a second header
       in ``min_block`` moves ``mmhead_2m`` off the row's end.
     - high
     - Each release grows both CI blocks with its cells, and the landings of
       the fills and of ``footer_x4`` bring their placement and port rules.
     - the routed check of both blocks in ``make test``,
       ``test_minimal_block_puts_the_fills_before_the_larger_headers``
     - Fills, ``header_x1`` and ``header_x16`` exist in both blocks;
       ``footer_x4`` open, release 1b
   * - 36
     - signoff's cell DRC places every row cell between taps, so a switch
       cell that lacks its own n-tap passes it. In Magic's full rules the
       review's test layout was clean with p-diffusion 14.90 µm from the
       contact's edge and flagged at 14.95 µm, and clean again with a tap
       beside it. LU.2 (n-diffusion to p-tap) is hidden the same way.
     - medium
     - The generator measures LU.3 in every switch cell as it draws it, at
       the 14.915 µm that Magic grows, and ``min_block`` ends its switch row
       with ``header_x16``, the longest finger row. signoff's configuration has no tap setting for a
       single cell. An LU.2 measure comes with ``footer_x4``, whose
       n-diffusion is the first to reach far from a p-tap.
     - ``tests/test_latchup.py``, the routed check of ``min_block``
     - LU.3 exists; LU.2 open, release 1b
   * - 37
     - The README said that every supply strap lies "inside the core",
       while the KAPWR and VGND straps run the die's full height.
     - low
     - The README says that the check holds straps and vias between the
       core's left and right edges, which is what it measures.
     - ``kapwr_strap_past_left.txt``, ``kapwr_strap_past_right.txt`` and the
       pass of both routed blocks
     - Exists
   * - 38
     - A switch row too narrow for a VGND strap gives the block no VGND
       port. A 12.42 µm row (``header_x4`` and ``aobuf_4``) stopped in
       pdngen (PDN-0185), which needs the strap's 9.7 µm offset plus its
       3.2 µm width.
     - low
     - The plan refuses a row under 12.9 µm and names the least width.
     - ``test_row_too_narrow_for_a_vgnd_strap_is_refused``
     - Exists
   * - 39
     - Equations (2) and (3) hold I\ :sub:`0`, the threshold and V\
       :sub:`off` only as I\ :sub:`0` e\ :sup:`−(V_TH + V_off)/(n v_t)`, so
       no DC sweep can fit all three. A fit of all three wanders along that
       product.
     - low
     - The fit takes I\ :sub:`0` and n, with the threshold and V\
       :sub:`off` folded into I\ :sub:`0`, and the mode study's guide says
       so.
     - ``test_fit_recovers_known_parameters_within_one_percent``
     - Exists
   * - 40
     - Equation (5) could not predict the ss rails. Each mode device
       saturates and the rail falls under 0.2 of VDD, where the unit block's
       leakage falls about a decade every 115 mV at ss, far faster than
       equation (2) fitted from 0.2 of VDD. It gave 0.002 and 0.026 of VDD against the
       bench's 0.085 and 0.148.
     - high
     - A low-rail term in series with equation (2), fitted with it from
       0.02 of VDD, gives 0.081 and 0.150. The size command and the check
       still flag the saturated device beside the figure.
     - ``python -m ogee.study check`` in ``make study``;
       ``test_fit_recovers_known_parameters_within_one_percent``
     - Exists
   * - 41
     - Equation (3) leaves out the hvt finger's drain-induced barrier
       lowering and gate-induced drain leakage at V\ :sub:`SG` = 0, so its
       fit misses by 131 % RMS at tt.
     - low
     - None. By the fits, the off switches carry under 0.01 % of the rated
       domain's current at drops of 0.38, 0.90 and 1.45 V at tt and ss, so
       the size does not move.
     - the fit's report
     - Open
   * - 42
     - The fitted lengths include the drawn mode devices', and every change
       of the fit moves the size a little. Equation (2) with its low-rail
       term asks for 2 × 0.42/11.55 and 0.42/3.29, where 2 × 0.42/11.43 and
       0.42/3.3 are drawn.
     - low
     - The drawn devices stand while the bench parks the rail within 0.03 of
       VDD of the tt band centres (0.494 and 0.787), and their W/L stays
       within 2 % of the size command's.
     - ``test_drawn_mode_devices_land_near_the_tt_band_centres``,
       ``test_library_mode_devices_are_near_those_of_the_size_command``
     - Exists
   * - 43
     - With ``mmhead_2m`` at 79 sites the core is 148.12 µm wide, and pdngen
       laid a VPWR strap from 155.20 to 158.40 µm against a core edge at
       158.24 µm. The plan had counted only straps that end inside the core.
     - medium
     - The plan counts the VPWR straps that lie wholly inside the core, and
       the flow gives pdngen that count (``-number_of_straps``).
     - ``test_plan_counts_the_vpwr_straps_wholly_inside_the_row`` and the
       block power check of ``make block``
     - Exists
   * - 44
     - The dream rail at the centre of its tt band lengthens the wake-up from
       dream, and the stretch row ``mmhead_2m_wake_dream`` is missed at tt
       (0.648 against 0.63), where the earlier 0.42/18 met it at 0.616.
     - low
     - None. The row is a stretch row, and the band centre is the sizing
       rule of the mode study.
     - ``signoff run`` (spec notes)
     - Open
   * - 45
     - The size command refuses every target whose drop reaches VDD −
       V\ :sub:`THC`, below 0.415 of VDD at tt for long devices. That is the
       whole dream band of ``mmhead_4m`` (0.15 to 0.40), though 4 × 0.42/20
       in series settled at 0.268 in the review's run.
     - high
     - Past VDD − V\ :sub:`TH` the command sizes the device from the peak
       of equation (1), which it holds at any larger drop. The dream of
       ``mmhead_4m`` at 0.275 of VDD is sized so.
     - ``test_size_in_saturation_matches_a_hand_calculation``,
       ``test_size_is_continuous_where_the_device_saturates``, and the
       ``mmhead_4m`` mode bench at tt
     - Exists
   * - 46
     - The size command scales the project's unit block, chains of
       standard-threshold inverters. In the review's run a domain of hvt
       pfets (nand2 and nor2) with the devices sized for 0.50 and 0.79 parked
       0.739 and 0.880 of VDD at tt and 0.014 at ss (dream), and its leakage
       rose 1.8 times from tt to ss, not 6.3 times.
     - high
     - None in this landing. The guide says that the command holds for a
       domain that leaks as the project's cells do. A ``--unit`` netlist of
       the user's own cells, fitted at each corner, would carry the shape.
     - an hvt unit block in ``tests/cases/`` against its bench
     - Open
   * - 47
     - Equation (7) has a pole at a drop of 2 (VDD − V\ :sub:`TH`). The ss
       dream start is 6 mV from it, where 5 mV of V\ :sub:`TH` moves the
       estimate from 12.2 to 10.2 ns in the review's run, and a start on the
       pole would have stopped the check with a log of zero.
     - medium
     - A start within 0.05 V of the pole is flagged, and the pole gives an
       infinite time, not a crash. A piecewise integral (saturated, then
       linear) is not made, and C is still taken from the same transient.
     - ``test_check_flags_a_start_near_the_pole``,
       ``test_equation_7_is_infinite_at_its_pole_and_finite_beside_it``
     - Exists; the integral open
   * - 48
     - The size command shortened strong devices to 0.35 µm, the leakiest
       shape. Off at tt, 0.42/0.35 leaked 3.4 nA in the review's run against
       190 pA for the domain's 208 off hvt fingers, which would fail the
       snore overhead. Equation (4) leaves the mode devices' own off current
       out.
     - medium
     - A strong device is widened at L = 1 µm. The mode devices' off current
       is not added to equation (4), and the command does not print the
       snore overhead. A wide device carried 3 % more than the W = 0.42 fit
       scales to (W 5.0, the review's run).
     - ``test_stronger_than_a_one_micron_device_widens_at_one_micron``
     - Exists in part
   * - 49
     - A member of ``mmhead_2r``'s triplet is (1 ± a/100) W/L, so a nominal
       device longer than 18.18 µm needs one past 20.2 µm.
     - low
     - Cap the nominal length by the triplet's spread, or stack, when
       ``mmhead_2r`` is sized.
     - a case of nominal 0.42/18.2
     - Open, release 1b
   * - 50
     - Only the VPWR straps were counted, so a VGND strap could still end
       past the core, and a header past the last counted VPWR strap hangs on
       the rail's end span.
     - medium
     - The plan counts the VGND straps too. The VPWR span check already uses
       the counted straps, so a header past the last one is held on that
       end span.
     - ``test_plan_counts_the_vgnd_straps_wholly_inside_the_row``,
       ``test_vpwr_worst_span_is_found_in_either_order``
     - Exists
   * - 51
     - The first ``aobuf_4`` was 9 sites wide, and against the kit's
       ``lpflow_clkbufkapwr_4`` its fall delay was 1.14 times and its
       internal energy per edge 1.24 to 1.33 times the kit's at 5 and 50 fF.
     - medium
     - ``buf_2`` and ``aobuf_4`` are drawn by one buffer routine that shares
       a source column between the stages and runs the inner net on met1.
       ``aobuf_4`` is 6 sites with three second-stage fingers.
     - ``make compare``
     - Exists
   * - 52
     - The kit's Liberty takes half of the load's C·VDD² off each output
       edge (``switching_power_split_model : "true"``, fall energy below
       zero at large loads), while this library takes all of it off the
       rising edge, so a per-edge comparison of the raw tables is wrong.
     - medium
     - The comparison moves the kit's figures to this library's split, and
       every Liberty file of the library declares its own split.
     - ``tests/test_kit_compare.py``
     - Exists
   * - 53
     - A tie cell that drives a mode or SLEEP pin, or the input of an
       ``aobuf_4``, falls with VPWR in sleep and changes the mode.
     - high
     - The block's netlist check names a tie cell that drives such a net,
       and refuses any logic-row driver, through logic cells too.
     - ``test_mode_pin_from_tiehi_fails``,
       ``test_sleep_buffer_from_tielo_fails``,
       ``test_sleep_buffer_from_a_tie_through_a_logic_buffer_fails``
     - Exists
   * - 54
     - A switch-row fill whose KAPWR track stops short of its edge cuts the
       track between two switch cells.
     - medium
     - The switch row has its own fills, ``fillkapwr_1``, ``_2`` and ``_4``,
       and ``make check-supply`` places each between two ``header_x4`` and
       requires one KAPWR net.
     - the ``fill_track_short`` fault
     - Exists
   * - 55
     - Every output's ``max_capacitance`` was the grid's greatest load, at
       which ``aobuf_4``'s rise transition is 2.9 ns at ss. The gated
       block's one SLEEP buffer drove 0.435 pF of SLEEP pins, 1.72 ns at ss,
       past the 1.5 ns max transition of the SLEEP pins.
     - high
     - ``max_capacitance`` is the load where a transition reaches 1.5 ns
       (0.378 pF for ``aobuf_4`` at ss). The netlist check holds each net's
       input pins to its driver's ``max_capacitance`` at tt and ss, and the
       gated block splits SLEEP over two ``aobuf_4``.
     - ``test_max_load_takes_the_least_crossing_of_either_table``,
       ``test_twelve_headers_load_an_aobuf_past_its_max_capacitance_at_ss_alone``
     - Exists; the wire is not counted
   * - 56
     - signoff simulates the sum of a pin's rise and fall energy only, so
       energy moved from one edge to the other, or a factor of 2 within the
       1.35 band, would pass it.
     - medium
     - A second deck gives ``aobuf_4``'s energy on each output edge at
       0.0531 ns and 50 fF, held to the Liberty within 10 %.
     - ``test_buffer_edge_energy_against_liberty``
     - Exists
   * - 57
     - The kit's Liberty is not its layout under this library's method. The
       review extracted ``lpflow_clkbufkapwr_4`` with Magic and simulated
       it: rise delay 0.93 to 0.95 and fall 0.97 to 1.06 of its own
       Liberty, and energy per edge 1.02 to 1.09, so part of the margin of
       ``aobuf_4`` is the method's.
     - medium
     - None in this landing. The bar is the kit's Liberty, as the release
       states it. Characterising the kit cell's own extraction with this
       library's characteriser would compare like with like.
     - a run of the characteriser on the extracted kit cell
     - Open
   * - 58
     - At loads of 164 to 522 fF the three-finger ``aobuf_4`` is 1.07 to
       1.09 times the kit cell's rise delay in the review's run on
       schematics.
     - low
     - None; the bar is at 5 and 50 fF. Row 55 bounds its load, and a
       larger net is split over more buffers.
     - the review's run
     - Open
   * - 59
     - The tie outputs follow VPWR through a transistor while it ramps. In
       the review's runs LO rose to 0.31 to 0.67 V and HI lagged VPWR by up
       to 0.67 V, at every corner, where the kit's ``conb_1`` ties through
       resistors.
     - low
     - None to the cells. The guide says the outputs are valid once VPWR
       has settled, and row 53 keeps ties off always-on pins.
     - the review's run
     - Open
   * - 60
     - The tie cells' leakage reads under the floor and is written as the
       bound, so a deck whose supply were cut off would read the same.
     - low
     - None in this landing. A loaded point (HI through 1 MΩ to VGND)
       would show the deck is live.
     - a loaded tie point in the deck
     - Open
   * - 61
     - A pattern such as ``ogee__fill*`` in a user's flow also takes the
       switch-row fills, whose KAPWR stub would then float in a logic row.
     - low
     - None. The guide tells you to take the logic-row fills by
       ``ogee__fill_*``, which does not match ``fillkapwr``, and this flow
       lists them by name.
     - reasoning
     - Open
   * - 62
     - The VPWR span rule treats each met4 strap as a perfect sink. When the
       logic draws its current far from the switches, current crosses from
       strap to strap along every VPWR rail, the switch row's included, and
       the rule does not count it. The review's network model of the gated
       block, with the 3.9 mA drawn in the left half, put 1.36 mA on a
       switch-row span that the rule counted at 0.658 mA.
     - high
     - ``ogee.checks.vpwr_grid`` solves the VPWR grid after routing: every
       followpin, each met4 strap and via stack, resistances from the kit's
       technology LEF, the switches feeding their drain columns and every
       logic cell drawing its area's share. Every rail segment, stack and
       strap piece is held to its limit. A solve of the routed gated block's
       power report with its logic cells moved to the left half, run while the
       check was written and not kept as a case, gave 1.08 to 1.10 mA with
       four logic rows, not the review's 1.36 mA. With two logic rows
       (``grid_far_logic.txt``) it gives 1.417 mA and fails.
     - ``tests/test_vpwr_grid.py`` (a two-rail case by hand, each limit just
       past and under, ``grid_far_logic.txt``), ``make block``
     - Exists
   * - 63
     - The kit's technology LEF gives its current limits at a junction
       temperature of 90 °C, while the ss corner of the drop rows is at
       100 °C. Derated by Black's equation with n = 2 and an assumed
       activation energy of 0.7 eV (a factor of 0.74), ``header_x16``'s
       1.2 mA leaving its VPWR rail by one end is 120 % of the limit, and the
       gated block's worst KAPWR line span and strap are 103 % and 105 %.
     - medium
     - None in this landing. The kit states no activation energy, so no
       derating is applied, and the README states that the ratings hold to a
       junction temperature of 90 °C.
     - reasoning
     - Open
   * - 64
     - Counting a cell by the width of its overlap with a span misses part of
       a source column cut at the span's edge: 0.0275 mA counted against the
       0.0375 mA of its two fingers.
     - low
     - A cell's overlap counts one source column more (0.86 µm) before it is
       taken over its finger row's width.
     - ``test_source_column_cut_at_a_span_edge_is_counted``,
       ``test_cell_counts_its_overlap_with_the_line``
     - Exists
   * - 65
     - The electromigration check first measured a KAPWR strap from its
       lowest mcon to its highest via. The two mcons above the vias feed
       their current down the strap, so a notch between them passed.
     - low
     - The strap is measured over all its cuts, and on VPWR up to the rail.
     - ``test_narrowed_strap_fails_past_its_share`` (KAPWR above its vias)
     - Exists
   * - 66
     - The drop rows run on netlists extracted without resistance, so they
       leave out the metal, li1 and contacts. Extracted with resistance, the
       headers drop 0.0272 to 0.0284 of VDD at tt and 0.0394 to 0.0409 at ss,
       against 0.0224 and 0.0340, still within 0.05. The same extraction of
       ``header_x4`` slows the mode bench's wake-up from sleep to 2.06 against
       the 1.54 of its hand check, and raises its peak to 53.3 mA against
       48.1 mA.
     - medium
     - None in this landing. The rows stay on the capacitance-only netlists,
       the README gives both sets of drops, and the extraction with
       resistance comes with a landing that re-checks the mode bench.
     - ``signoff sim`` of each header bench with ``parasitics = "rc"``
     - Open
   * - 67
     - Logic placed close together overloads the logic rows' VPWR rails
       before the switch row's, and the span rule looks only at the switch
       row. In ``min_block`` the worst logic-rail segment carries 1.104 mA of
       1.344 mA.
     - medium
     - The grid solve of row 62 holds every logic rail to the same limit.
     - ``tests/test_vpwr_grid.py``, ``make min-block``
     - Exists
   * - 68
     - The electromigration check took every contact column on p-diffusion
       to lie on a met1 strap. A folded stack's jumper columns have none, and
       the KAPWR strap of a stack's source passes over the jumper column of
       the strip above, which it would have read as a KAPWR column.
     - medium
     - Columns on two strips joined by li1 alone, with no mcon on that li1,
       are read as a stack's inner nodes. A column on one strip that lost its
       mcons is still held to its strap.
     - ``test_stack_jumpers_are_inner_nodes``,
       ``test_jumper_with_an_mcon_is_checked_as_a_supply_column``,
       ``test_source_column_without_mcons_is_not_taken_for_a_jumper``
     - Exists
   * - 69
     - The ss rails hang on the model library. With the kit's ngspice library
       in place of the combined one, a stand-in domain leaked 5.05 µA at ss
       against 60.3 µA, because the off pfet_01v8 leaks 12 times less, and
       sleep, slumber and nap of ``mmhead_4m`` parked at 0.358, 0.659 and
       0.853 of VDD, past their ss bands. At tt the two libraries agree.
     - medium
     - None. Every deck of the project names the combined library
       (``ogee/char/corners.py``), and so does the model header that
       ``signoff run`` writes for the mode benches (read in its run folder).
       A bound on the domain's ss leakage against its tt rating is not
       added.
     - the mode bench's check of the domain's leakage at tt
     - Open
   * - 70
     - A stack of 5 or 7 devices cannot be shared among three strips and
       lies in one strip, 62 µm long for 5 × 0.42/12.1, whose middle is past
       LU.3's reach of taps at its ends. The kit's KLayout deck has no LU
       rule.
     - low
     - The generator's own LU.3 check runs on every switch cell as it is
       drawn, and a single-strip stack offers room for n-taps over its gates,
       so such a stack gets taps over it or the generator stops.
     - ``test_stack_left_in_one_strip_gets_n_taps_over_it``
     - Exists
   * - 71
     - Once it sizes into saturation, the size command took any target down
       to the snore rail, and gave 1953 devices in series for 0.01 of VDD,
       far under the 0.02 of VDD from which equation (2) is fitted.
     - low
     - A target under 0.02 of VDD is refused. A target just above it still
       gives a stack of hundreds of devices, which the command prints as it
       is.
     - ``test_size_refuses_a_target_under_the_fit_of_equation_2``
     - Exists
   * - 72
     - The characteriser takes a gate pin's charge until 1 ns past its edge.
       The dream and sleep stacks of ``mmhead_4m`` go on drawing charge
       through their long channels for tens of ns (MODE0B falling: 0.077 pF
       at 1 ns, 0.109 pF at 30 ns, 0.142 pF at 100 ns; the review's run
       settled at 128 fF after 1 µs), so the Liberty capacitance and gate
       energy of MODE0B and MODE1B leave part of the charge out. The dream
       stack of ``mmhead_2m`` reads 0.053 pF at 30 ns.
     - low
     - None in this landing. A driver sees the charge within its own edge,
       which the Liberty figure holds, and a window long enough for the whole
       charge would run each gate edge for about 1 µs.
     - ``test_mmhead_4m_pin_capacitance_holds_the_whole_gate_charge``
       (MODE0B and MODE1B listed as misses)
     - Open
   * - 73
     - Under ``USE_POWER_PINS`` the logic, tie and always-on models ignored
       their supplies, so a gated domain at z still drove levels.
     - low
     - Each output reads x unless its ``power_down_function``'s pins are at
       their levels.
     - ``test_outputs_follow_supply``, ``test_header_gates_its_domain``
     - Exists
   * - 74
     - The README took pin capacitance and gate energy over a whole edge, but
       the deck stops 1 ns after it.
     - low
     - Definitions give the 1 ns window and name the stack pins.
     - None; a document change
     - Fixed

Nothing was simulated for rows 11 to 13. Each case follows from the architecture
of ogee-switch as it was written, and each fix applies to the part named in its
status. Row 14 came from the abutment check of ``signoff run`` while the first
cells were drawn. Rows 15 to 17 came from ngspice runs on the extracted cells
while the central cells were characterised. Rows 18 to 21 came from the review of
the changed characterisation method (rows 15 and 16, the switch leakage rule and
the worst-state ``cell_leakage_power``), which ran ngspice on schematic stand-ins
of the cells.

Row 25 came from comparing the mode bench run outside ``signoff`` with the
same bench under ``signoff sim``. The first fix wrote a ``.spiceinit`` into each
run folder, and the review of the mode bench found that it hid ``signoff``'s
start-up file and that parallel runs could read it half written.

Rows 22 to 24 came from the review of the routed block as built. The reviewer ran
an OpenROAD floorplan with the block's power plan and ngspice on a kit ``inv_1``
receiver, and fixes 22 and 24 were made in the block flow after that review.

Row 26 came from a check of the Liberty files against the kit's lpflow cells.

Rows 27 to 31 came from the runs reported with the repair of the block flow
(Repair: the block flow takes a user's own gated block): three blocks that the
flow was not written for, one of 8 logic rows, a minimal one, and the minimal
one with a mode pin driven from a logic row, run through ``make block`` and the
routed check. The figures of rows 28 and 30 are those runs'. This landing
repeated two of the cases: ``min_block`` with ``mmhead_2m`` as it was drawn gave
the 2 LU.3 errors of row 29, and the mode pin from a logic row is the test of
row 27.

Rows 32 to 38 came from the review of the changed block flow and of the switch
cells' n-taps. The review read the brief, the plan and the changed sections of
the README, not the code, and ran Magic on small layouts of the kit's layers,
ngspice on kit devices, and a model of the stated strap rules. The model left out
the gap for a KAPWR strap at the row's left end, so its claim that a 13.34 µm row
has no place for one does not hold; the plan puts a strap at 0.95 µm there. A
12.42 µm row did stop, in pdngen, as row 38 records.

Rows 39 to 44 came from the mode study's own runs: the fits at tt and ss, the
check of equations (5) and (7) against the mode bench, and ``make block`` with
``mmhead_2m`` re-sized by the study. Rows 45 to 50 and the fix of row 40 came
from the review of the mode study, which read the brief, the plan and a summary
of the study as built, not the code. It ran ngspice on kit devices and on a
stand-in domain of kit-model inverter chains, which gave the bench's rails
within 0.004 of VDD, and reasoned rows 49 and 50 without a run.

Rows 51 to 56 came from this landing's own runs of release 1b's cells: the
characterisation of ``aobuf_4`` as first drawn, ``make compare`` against the
kit's tt Liberty, the routed block, and the Liberty of ``aobuf_4`` read at the
gated block's SLEEP load. Rows 55 and 57 to 61 came from the review of the
release 1b cells, which read the brief, the plan and a summary of the cells as
built, not the code. It ran ngspice on schematics of both buffers and of the
tie cells at the kit's corners, and Magic on the kit's ``fill_1`` and
``lpflow_clkbufkapwr_4``. It also raised cases that hold as built: a 0.46 µm
fill keeps nwell.1 because its nwell runs 0.19 µm past each edge, the switch
row has no gap for a logic cell because the core is as wide as the row, a
switch-row fill's KAPWR short to a rail is caught by the supply-track check,
and each logic row's end lies within half a tap pitch of its first tap.

Rows 62 to 64 came from the review of ``header_x1``, ``header_x16`` and the
changed strap rule, which read the brief, the plan and a summary of the change,
not the code. It ran ngspice on a bare 16-finger hvt pfet of the kit, which
gave the benches' drops, and solved resistor networks of the switch row and
the logic rails with assumed via resistances. It also found sound the share
rule as a bound on the current drawn within a span, the SLEEP loads of both
``aobuf_4`` (74 % and 56 % of their ``max_capacitance`` with an estimate of the
wire) and each column's cuts. Rows 65 to 67 came from this landing's own runs:
the tests of the electromigration check on the GDS, ``signoff sim`` of the
headers extracted with resistance, ``make study`` and its tests on that
extraction, and the grid solve on both routed blocks and on a block of two
logic rows.

Rows 68 and 72 came from this landing's own runs: the electromigration check on
the built ``mmhead_4m``, and a deck of its own that charged each gate pin of
the extracted cell for up to 100 ns. Rows 69 to 71 came from the review of
``mmhead_4m``, which read the brief, the plan and a summary of the cell as
built, not the code. It ran ngspice on the kit's devices and on a stand-in
domain of inverter chains at tt and ss, with each of the kit's two model
libraries. It also found sound the six-device stack against a four-device
stack of the same total length (within 0.2 %) and against one 72.6 µm device
(within 1.4 %, on the other library), the saturated peak of equation (1) from a drop of 1.0 V up,
the tt and ss rails, gaps, leak ratios and snore overhead on its stand-in
domain, the model bins of every drawn length, and the load of each mode pin
on an ``aobuf_4``. It raised the mode states' Liberty leakage with VPWR held at
KAPWR, which row 18 already records.
