.. ----------------------------------------------------------------------
.. design_review.rst     Design review findings and their coverage
.. ----------------------------------------------------------------------

1. Design review
================

The vorsa plan was examined before any design work, with nothing but the
requirements and the plan at hand. Each finding was worked as a concrete case
on the kit's models and rule decks, only faults that could be shown were
reported, and no requirement was eased.

The table gives findings 1 to 11, a twelfth found while the first cells were
drawn (release step 1), findings 13 to 17 of a second examination of the
parts that changed, findings 18 to 22 of runs made outside the project on the
landed cells and characteriser, and findings 23 to 26 of a third examination
of the plan's fixes for them. Each has its fix and the check that covers it,
or the row of ``signoff/pending`` that stands for that check until it is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 31 24

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - 1
     - With EN low, 24 off fingers leak 139 nA into VDDV at tt and 150 C
       while the block draws 13 to 30 nA. VDDV stays near 3.29 V through the
       2 us hold, and ``restore_errors`` reads 0 even with a dead balloon
       latch.
     - Critical
     - VDDV is a macro pin, and benches start it at 0 V and pull it to VSS
       through a bench switch during the hold. ``vddv_start_v`` and
       ``vddv_hold_max_v`` each have a row limited to 0.1 V.
     - ``col_start`` in ``signoff run signoff/pgdom.toml`` (the column
       bench starts VDDV at 0 V; at most 1.9e-05 V on 2026-12-20). pending:
       pgdom:spec:dom_start, pgdom:spec:dom_hold,
       unbuilt:bench:pgdom_retain_controls, unbuilt:doc:PGDOM
   * - 2
     - NW.c1 leaves at most 2.43 um of Activ in the 3.67 um NWell band, but
       the planned 4.0 um fingers need NWell up to 8.60 um in a 6.72 um cell.
       Cutting the fingers to fit would have put Ron at 243 ohm at tt_27,
       over the 240 ohm limit then planned.
     - Critical
     - HVHDR_X8 has 16 fingers of 2.0 um (W stays 32 um) and HVHDR_X32 has 64.
       DigiBnd over every cell applies the 0.31 um digital enclosure, and the
       template carries its band budget.
     - ``tests/test_bands.py`` for the template band budget, and the drc and
       abutment checks of ``signoff run signoff/vorsa.toml``, which pass on
       HVHDR_X8 in 35 sites beside HVINV_X1, HVTAP and HVSWDRV in every
       flip.
   * - 3
     - After store 1, SAVE, store 0 and RESTORE with CK low, the transistors
       drive Q to 1 with no clock edge while a plain ``ff`` keeps Q at 0.
       signoff's ``logic`` and ``liberty`` checks fail, and SAVE = RESTORE = 1
       is driven because nothing forbids it.
     - High
     - The balloon latch is a second state element in Verilog and Liberty,
       with RESTORE to Q arcs, recovery, removal, pulse widths and a ``legal``
       expression. A bench of the project checks SAVE and RESTORE timing,
       because ``vectors`` turns off signoff's constraint runs.
     - pending: unbuilt:cell:HVRETDFF_X1, unbuilt:bench:retention_timing
   * - 4
     - With finger 12's ACK cut, ``.meas t_ack`` fails and signoff voids the
       run, so the ``faults`` check fails on a correct design. A bridged
       resistor puts the G and GI labels on one net, and the lost name voids
       the run again.
     - High
     - Figures come from ``post`` scripts that always print a number
       (``t_ack_ns`` is the 200 ns window end when ACK never rises). Only GI,
       ACK and VDDV are labelled.
     - ``benches/column_on.py``, the column bench's post script, with
       ``tests/test_column_post.py`` (an ACK that never rises, a GI that
       stops short, a missing vector, a garbled file), and the three
       ``[[fault]]`` entries of ``pgdom.toml`` that tie G to GI in the bench
       and fail ``col_gi_fall`` by value. pending:
       unbuilt:fault:ack_cut_finger12, unbuilt:fault:bridge_finger1,
       unbuilt:fault:bridge_finger20, unbuilt:bench:post_scripts (the macro's
       benches)
   * - 5
     - With a 1 um NMOS pulling G down, a bridged finger's GI falls in
       0.41 ns at tt and 0.57 ns at ss (finger 20), above the 0.35 ns limit.
       Bridging finger 1 moves the staged peak only from 14.1 to 12.6 mA.
     - High
     - The G stage of HVSWDRV has an NMOS of at least 4 um and a PMOS of at
       least 8 um. A bridged finger then falls in 0.11 to 0.15 ns against
       about 0.8 ns intact.
     - ``tests/test_hvswdrv.py`` (the G stage at and just under 4 and
       8 um), and the faults ``tie_finger1``, ``tie_finger12`` and
       ``tie_finger24`` of ``signoff run signoff/pgdom.toml``, which gave GI
       falls of 0.07 to 0.21 ns against 0.49 to 0.57 ns intact on
       2026-12-20. pending: unbuilt:fault:bridge_finger1,
       unbuilt:fault:bridge_finger20 (the macro's)
   * - 6
     - Four faults that each rebuilt the macro (8 min each), 14 DRC runs of
       34 s, about 2,140 characterisation runs for HVRETDFF_X1 and unpriced
       retention benches came to about 78 min on 2 cores against 60.
     - High
     - Faults are planted where rebuilding is cheap, HVRETDFF_X1 has 3 by 3
       constraint tables refined by regula falsi in at most 6 steps, and the
       retention hold is 200 ns. The budget is now 47 min on 2 cores.
     - pending: unbuilt:budget:two_cores, measured under
       ``taskset -c 0,1`` when the characteriser, the retention flip-flop
       and the macro land.
   * - 7
     - Leakage of 32 um is highest at ff and 3.6 V (56 pA at -40 C, 161 pA
       at 27 C, 5.4 nA at 125 C, 16 nA at 150 C), but the rows were judged
       only at tt_27 and ss_125. The stated maxima at -40 C and 27 C lay 3 to
       6 times below the real worst case.
     - Medium
     - The header, column and macro benches run in an ``analog``
       configuration at tt_27, ss_125 and ff_m40. The leakage limits are set
       from ff with margin (150 pA, 400 pA, 12 nA and 35 nA).
     - ``signoff run signoff/pgdom.toml``, whose rows ``hdr_leak_m40``,
       ``hdr_leak_27``, ``hdr_leak_125`` and ``hdr_leak_150`` pass on
       HVHDR_X8 at tt_27, ss_125 and ff_m40. The highest leakage is
       18.1 nA at ff_m40 and 150 C.
   * - 8
     - ``sg13g2_inv_1`` simulated from the kit's schematic netlist at
       typ_1p20V_25C reads 12 % fast on fall delay and 14.5 % on fall slew
       against the kit's Liberty. A 5 % bound would fail on every landing or
       catch nothing once loosened.
     - Medium
     - The comparison runs on the netlists that ``signoff extract`` writes for
       the kit's cells, with a median bound of 10 %. signoff's ``arcs`` check
       re-simulates the characteriser's tables of the kit cells at grid
       points and between them, so the project runs no second copy of it.
     - ``signoff run signoff/kitref.toml`` (``reference`` and ``arcs``),
       which ``.ci/run`` runs whole and whose median it prints.
   * - 9
     - The macro column held only HVHDR_X8, so signoff's ``routed`` check
       fails once HVHDR_X32 is a listed row cell. The tie cells drove an
       identification output missing from the pin table.
     - Medium
     - ``--wide N`` adds HVHDR_X32 main fingers after the trickle fingers
       (default 2), and ID[1:0] is a macro pin.
     - signoff's ``routed`` check, which holds the routed block to every
       row cell and passes today on the block of ``vorsa block``. pending:
       unbuilt:cell:HVHDR_X32, unbuilt:macro:PGDOM
   * - 10
     - The VDDR Metal3 tracks of abutted HVRETDFF_X1 cells join into one line,
       so tying one bit's VDDR to VDDV in the macro shorts the two nets.
     - Medium
     - The fault is planted in the cell's wiring, which feeds the balloon
       latch from the VDD rail, and LVS of HVRETDFF_X1 must fail.
     - pending: unbuilt:fault:retention_from_vdd
   * - 11a
     - OpenROAD cuts rows by 6 site heights (40 um) around a voltage domain
       unless a gap is given.
     - Low
     - The macro script passes the gap explicitly.
     - pending: unbuilt:macro:PGDOM
   * - 11b
     - The kit's ESD model file holds only pad diodes and offers no supply
       clamp for the stress study.
     - Low
     - The stress study takes the RC-triggered supply clamp of the kit's I/O
       library as its fixture.
     - pending: unbuilt:stress
   * - 11c
     - With 0.3 ns stages the staged inrush ratio rises to 0.26, above the
       0.25 limit.
     - Low
     - Each HVSWDRV stage takes at least 0.5 ns at the fastest corner.
     - ``col_stage`` and ``col_peak_ratio`` in ``signoff run
       signoff/pgdom.toml`` (least stage 0.62 ns and ratio 0.15 at ff_m40 on
       2026-12-20), and ``tests/test_hvswdrv.py`` for one stage on its own.
   * - 11d
     - The line ``vorsa sweep --temp -40,27,125,150`` fails under argparse.
     - Low
     - The command line uses click, which reads the list as one value.
     - pending: unbuilt:sweep, which stands for a test that runs the line as
       written.
   * - 12
     - The plan's 2.69 um PMOS band ignores pSD.i1 (0.40 um pSD enclosure of
       an HV PFET gate) and pSD.d1 (0.03 um pSD space to the N+ NWell tie),
       so a PMOS gate can reach only 6.14 um. The PMOS band is 3.67 to
       6.14 um (2.47 um), and pSD.j1 against the P+ pSD band at 3.27 um ends
       the NMOS band at 2.87 um.
     - Medium
     - ``template/hv.toml`` carries a full-width P+ pSD band from 3.27 to
       6.54 um and the corrected bands, and ``vorsa/bands.py`` derives every
       band edge from the rules. The 2.0 um header fingers still fit.
     - ``tests/test_bands.py``, where ``test_psd_band_top`` puts the P+
       pSD band's top at 6.545 um and ``test_nwell_top`` the NWell top
       overhang at 0.385 um, each one fault past its limit, and the drc and
       abutment checks of ``signoff run signoff/vorsa.toml`` on every cell.
   * - 13
     - HVSWDRV was to be judged by a bench alone, although G = !EN and
       ACK = !FB, and HVHDR_X8's GI follows G. A Liberty with its EN to G
       table twice too slow, or with no FB to ACK arc, would pass.
     - High
     - HVSWDRV and HVHDR_X8 are logic cells with characterised arcs (GI as a
       switch cell's buffered output, ``function : "G"``). The column and
       header benches stay in ``signoff/pgdom.toml``.
     - The logic, liberty and arcs checks of ``signoff run
       signoff/vorsa.toml`` on HVHDR_X8's G to GI arc at tt_27 and ss_125,
       with two of its items on ``signoff/pending`` as ``tool:`` rows
       (leakage and energy that are zero within numerical residue, with
       ``tests/test_header_liberty.py`` standing in). pending:
       unbuilt:cell:HVSWDRV
   * - 14
     - Charge over swing on G reads 48 fF with VDDV at 0 V on a bare device,
       but 8.4 fF when integrated for 0.1 ns after a 0.1 ns edge, because the
       charge arrives through 5 kohm. No listed check would catch that
       error, and drain capacitance had no second source either.
     - Medium
     - G's capacitance is taken with VDDV at 0 V over at least 5 RC of the
       gate line and compared once with gate area times oxide capacitance
       plus overlap. Drain capacitance is compared once with drain area and
       perimeter times the junction capacitances.
     - ``tests/test_header_second.py``
       (``test_gate_capacitance_against_gate_area``) and
       ``tests/test_header_liberty.py`` (AC runs over G's bias) on the
       extracted cell, where G reads 36.84 fF at tt_27 with VDDV at 0 V
       over 3 ns after the edge, in the Liberty that ``vorsa char`` wrote
       on 2026-12-20. The 48 fF bare-device figure is the kit's pre-layout
       model. signoff's arcs check compares G's charge over swing within
       1.35 times (44.8 fF with VDDV at VDD in ``signoff run
       signoff/vorsa.toml`` on 2026-12-20).
       ``tests/test_method.py`` compares the drain junction capacitance
       that ``vorsa/method.py`` reads from the extracted netlist (9.17 fF
       at zero bias) with the GDS drain area, perimeter less gate edge and
       gate edge times the kit's cjorbot, cjorsti and cjorgat, within 2 %.
       ``tests/test_header_second.py``
       (``test_drain_capacitance_against_ac``) compares junction, wiring
       and gate overlap (15.44 fF) with one AC run of the extracted cell
       (15.62 fF), within 2 %.
   * - 15
     - The plan named three configurations but CI ran two, which would have
       dropped the only check of the characteriser on kit cells. Its cost was
       not in the budget.
     - Medium
     - CI runs every configuration whole, the kit cells' among them, and
       times each stage against the budget.
     - ``.ci/run``, which runs ``vorsa.toml``, ``pgdom.toml`` (HVHDR_X8 and
       its ``header_dc`` bench today; the column and domain benches come
       with HVSWDRV and the macro), ``hdr_min.toml`` (the header variant at
       Cnt.f) and ``kitref.toml`` whole, fails when any of them fails or
       the kit comparison reports no median, and times the kit cells'
       stage. pending: unbuilt:budget:two_cores.
   * - 16
     - A test that expects one error line for a read-only output file cannot
       pass as root, because uid 0 writes a mode-444 file and the rename
       replaces it. CI runs as root.
     - Medium
     - The file-system error tests use cases that fail for root too: a build
       folder under ``/proc``, a plain file where the build folder should be,
       and an output path that is a folder. The outputs of a run are renamed
       into place only after the whole run has succeeded, so a run that
       fails before then changes no earlier output.
     - ``tests/test_cli.py``: ``test_build_folder_under_proc``,
       ``test_build_folder_is_a_plain_file``, ``test_output_is_a_folder``
   * - 17
     - 2.2 x 3 kohm x 43.5 fF is 0.29 ns and the driver adds about 0.06 ns,
       so a 3 kohm finger's GI falls in about 0.35 ns, on the
       ``col_gi_fall`` limit.
     - Low
     - A second healthy control at the drawn resistor's lowest value (about
       4.4 kohm) is added, and the 3 kohm case states its measured margin or
       stays in as a listed miss.
     - The stretch row ``col_gi_fall_3k`` of ``pgdom.toml`` (finger 12 at
       3 kohm: 0.416 ns at tt_27 and 0.440 ns at ss_125 in the clean-clone
       ``.ci/run`` of 2026-12-20, and 0.405 ns and 0.433 ns with a 20 ps
       step, so 0.055 ns of margin at the least), and ``col_gi_fall`` at
       ff_m40 with bcs resistors for the drawn resistor's lowest value
       (0.488 ns).
   * - 18
     - HVTAP with its NWell bottom edge at 3.46 um instead of 3.36 um passed
       every check, because the tap has no device for the NWell to enclose
       and the NWell of each cell reaches 0.3 um past its side edges. One
       tap between two wider cells is covered by their NWell, and three or
       more leave a notch wider than NW.b (0.62 um). Only two taps between
       two inverters, as the block's gap fill places them, leave a notch
       0.36 um wide and 0.1 um deep in the NWell against NW.b. signoff's
       abutment array holds runs of three and more cells, but not that run.
       In ``signoff run signoff/vorsa.toml`` on 2026-12-20 it held an
       inverter, a tap and an inverter, and three and four taps between an
       inverter and a header, but never two taps between two wider cells.
     - Medium
     - ``vorsa cell`` holds every layer that the template runs over the
       whole width (NWell, both pSD bands, ThickGateOx, DigiBnd, the tie
       Activ and the Metal1 rails) to the template's extent at both side
       edges of each cell before the cell is written.
     - ``tests/test_edges.py``: every band edge of every layer moved 5 nm
       up and down at each side, a layer cut away at one side, and the
       HVTAP mutation itself. pending: ``abutment:sequences`` (``tool:``),
       with this check standing in.
   * - 19
     - On kit cells with two or three devices in series, a falling output
       at the slowest slews of the kit's index was 7 to 10 % fast between
       entries against a fresh ngspice run while every entry agreed, so
       signoff's arcs check failed 3 of 147 items (``signoff run
       signoff/kitref.toml`` on the five cells then listed and
       ``sg13g2_nor3_1``, characterised on the kit's own 7 by 7 index).
     - Medium
     - ``signoff/kitref.toml`` listed ``sg13g2_inv_4``, ``sg13g2_nor2_1``
       and ``sg13g2_nand3_1`` beside ``sg13g2_inv_1`` and
       ``sg13g2_nand2_1``, and since finding 23 lists ``sg13g2_inv_1``,
       ``sg13g2_nand3_1`` and ``sg13g2_nor3_1``, the deepest stacks of each
       kind. ``vorsa char --kit-cells`` adds geometric entries wherever the
       kit's index breaks the rule of finding 21, which gives 8 by 11 tables
       holding every kit entry.
     - ``signoff run signoff/kitref.toml`` (SIGNOFF PASS on 2026-12-20 on
       the five cells, every arcs item within 3.2 %, reference median
       4.48 %, and again on the three cells), and
       ``tests/test_char_grid.py`` (``test_refined_*``) for the refined
       index.
   * - 20
     - On ``sg13g2_nor3_1``, A to Y rising at 329 ps input slew and
       2.86 fF read 146.0 ps in the characteriser's table against 152.4 ps
       in signoff's run (-4.2 %). The deck raised and then lowered A, so
       the rising output started with the charge that the falling edge left
       on the PMOS stack's inner nodes, while signoff starts each edge from
       a DC operating point.
     - Medium
     - ``vorsa/char/stack.py`` finds the series stacks in the extracted
       netlist. An output edge through a stack comes second in the deck,
       one more run starts it alone from a DC operating point, and its
       delay and slew entries are the greater of the two.
     - ``tests/test_char_start.py`` (145.9 ps from the deck and 152.3 ps
       from DC on 2026-12-20), ``tests/test_char_stack.py``, the second
       start tests of ``tests/test_char_plan.py``, and ``signoff run
       signoff/kitref.toml`` with ``sg13g2_nor3_1`` listed (SIGNOFF PASS on
       2026-12-20).
   * - 21
     - HVINV_X1's load index stepped from 1 to 5 fF, and at tt_27 its
       falling delay at 1.5 ns and 2 fF read 19.9 ps against 23.7 ps from
       ngspice (-16 %). signoff's ``arcs`` check of a ``cells``
       configuration draws no point between entries.
     - Medium
     - No two neighbouring index entries differ by more than a factor of 3,
       for the library's cells as for the kit's, and ``vorsa char`` refuses
       a circuit table that breaks the rule. HVINV_X1 takes loads of 1, 2,
       4, 8, 16, 40, 100 and 200 fF.
     - ``tests/test_char_grid.py``, and ``tests/test_char_between.py``,
       whose case at 1.5 ns and 2 fF now passes (23.67 ps in the table and
       from ngspice at tt_27 on 2026-12-20).
   * - 22
     - ``pgdom.toml`` extracted HVHDR_X8 with capacitance only, so
       ``hdr_ron`` was the channel alone (141.0 ohm at tt_27 and 27 C).
     - Low
     - ``pgdom.toml`` and ``hdr_min.toml`` extract the header with
       ``parasitics = "rc"``, and the datasheet and README say what the
       extraction leaves out.
     - ``signoff run signoff/pgdom.toml`` (142.75 ohm at tt_27 and 27 C on
       2026-12-20), ``tests/test_header_second.py``
       (``test_wire_resistance_against_hand_count``: 1.740 ohm extracted
       against a count of squares and cuts of 1.788 ohm, and
       ``test_gate_network_against_bench``).
   * - 23
     - Taking every entry of every stacked kit cell as the slower of two
       full decks, and giving the retention flip-flop's constraint searches
       two starts, would bring the two-core CI to 65 to 88 min against the
       specification's 60.
     - High
     - The second start is one single-edge run, taken only for delay and
       slew entries of an edge through a stack. The kit comparison keeps
       ``sg13g2_inv_1``, ``sg13g2_nand3_1`` and ``sg13g2_nor3_1``. The
       largest time step is 100 ohm times the load where that is longer than
       a fiftieth of the input ramp, which shortens the quiet time after a
       fast edge into a heavy load.
     - The stage times that ``.ci/run`` prints, and the budget row
       ``unbuilt:budget:two_cores`` of ``signoff/pending``.
   * - 24
     - HVINV_X1's falling delay at 1.5 ns grows about as the load to the
       power 0.45, so a load step of 3 under 10 fF is still read about 7 %
       low between its entries at tt_27, and more at ss_125.
     - Low
     - No load step that starts under 10 fF exceeds a factor of 2. That
       still left 6.1 % at tt_27 at 1.5 ns and 3 fF, between slew entries
       at 1.0 and 2.0 ns, so HVINV_X1's slew index also holds 0.35, 0.6 and
       1.5 ns.
     - ``tests/test_char_between.py`` at tt_27 and ss_125, on both edges,
       at 1.2 and 1.5 ns and 1.4, 2, 3 and 6 fF.
   * - 25
     - pdngen puts no via stack onto a Metal3 pin inside a core cell, so in
       the streamed block the VDDR track of a retention cell would have no
       path to VDD, and the routed check's LVS would fail.
     - Medium
     - vorsa's own Tcl places each retention cell under a VDD stripe and
       draws the Via3 array where the stripe crosses its track, as for the
       header comb.
     - ``signoff run signoff/vorsa.toml --only routed`` of 2026-12-20 on
       ``vorsa block -o build/block``, with two HVRETDFF_X1 whose VDDR
       tracks four Via3 arrays join to VDD; the same block without the
       arrays fails LVS on the islands. ``tests/test_block_vddr.py``.
   * - 26
     - ``signoff extract`` names its output by cell alone, so extracting the
       header with wire resistance to publish its figures would replace the
       capacitance-only netlist in ``build/extracted`` that ``vorsa char``
       simulates.
     - Low
     - The datasheet reads the header's figures from the values and the
       netlist of the ``pgdom.toml`` and ``hdr_min.toml`` runs, and never
       extracts the header.
     - ``tests/test_header_sheet.py`` (``test_sheet_extracts_nothing``),
       and the datasheet's runs table, which names those runs.
