Design review
=============

Each row is a failing case found against the plan, with its severity, the fix and what covers it. Rows DR1 to DR9 come from the review of the architecture, DR10 and DR11 from a second reading of the plan and the specification, DR12 to DR14 from building the router, the spare cell and the decap, DR15 from the characterisation, DR16 from the kit's DRC on rows of kit cells with avrow cells between them, DR17 from the DDS block's sign-off, DR18 from its pin-access check, and DR19 and DR20 from running the library's views in the kit's LVS deck and in OpenROAD on whole blocks, DR21 from an SDF-annotated simulation in Icarus, DR22 from a second reading of the plan's block simulation, DR23 from reading the views beside the kit's in OpenSTA and Yosys, DR24 from following the READMEs on a fresh clone, DR25 from simulating the decaps at 1 GHz, DR26 from the kit's LVS deck on the block with the new cells, DR27 to DR30 from the plan's later review of a clean clone and of a held-out design run through the flow, DR31 to DR34 from its review of the decap fill after routing, DR35 and DR36 from building the PCell library and the flow include, DR39 from a clean clone's CI run, DR40 and DR41 from drawing both tap widths in one layout and from including the flow include in a tree without its views, and DR47 from simulating the decaps at the slow corner. Where the part is not built yet, the row names the step that adds it, and ``signoff/pending`` holds the item.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - OpenROAD's ``pin_access`` still finds three valid points on a pin bar moved off its Metal2 track, at the bar's centre, and the block routes cleanly. A gate that only counts points passes the planted off-track fault.
     - high
     - The pin's Metal1 encloses the Via1 landing of each access point, so the points are part of the layout and the LEF. A cell-level access check rejects any reported point off x = k * 0.48 um or y = j * 0.42 um. The block script counts only points whose low and high types are on grid.
     - The cell-level access check, ``checks/access_check.py``, run by ``make accesscheck`` in ``make test`` on the reports and LEF of all five central cells, with its tests in ``tests/test_access_check.py`` (a point 0.005 um off each track, a pin with one point, the least pin in both orders, edge and rail tracks, a landing outside its pin, an empty, garbled or missing report or LEF). The planted ``access_off_track`` fault, a ``command`` fault on that check in signoff's faults check, caught in ``.ci/run`` on 2026-12-19. The ``avrow-route`` tests (every landing inside its pin and on both grids, a pin shut in with one crossing refused). In the routed DDS block, ``checks/block_access.py`` (``make access``) counts only points on both grids, with its tests in ``tests/test_block_access.py``; every signal pin of every avrow instance had two or more at commit 6b5e485.
   * - DR2
     - The DDS netlist has no constant 0, so hilomap places no tie, and ``repair_antennas`` picks the kit's antenna cell and only where a net breaks the rule. signoff ``routed`` then finds av_tielo and av_antenna_2 unused.
     - high
     - An insertion script places every avrow master by name on a real net, and a test counts each master in the final database.
     - The flow include's insertion scripts in ``flow/`` and ``make access``, which fails when a drawn avrow cell has no instance in the routed block or an avrow input has no net (tests in ``tests/test_block_access.py``); signoff's routed item, which passed for the five drawn cells at commit 6b5e485. av_decap_6, av_decap_24 and av_antenna_2 are not drawn yet (pending ``avrow:routed:*``).
   * - DR3
     - ``pin_access`` skips a pin without a net, so spare outputs and a reserve tie read zero access points even when they are good.
     - high
     - The block script gives every avrow signal pin a temporary net on a copy of the final database before ``pin_access``.
     - ``checks/block_access.py`` (``make access`` in ``.ci/run``), which gives the temporary nets and reported two or more on-grid points on the spare's X and Y and the reserve ties' L_LO at commit 6b5e485.
   * - DR4
     - NWell drawn 0.24 um above the top edge ends short of the kit's cells, whose n+ strip ends at 3.93 um and needs NW.e beyond it.
     - medium
     - ``avrow tech`` reads the extents from the kit's cells (NWell 1.75 to 4.17 um, 0.24 um past the sides).
     - signoff drc and abutment pass on av_tap, av_tiehi, av_tielo, av_decap_12 and av_spare_x2n2. The template test compares ``tech/sg13g2.toml`` with a fresh read.
   * - DR5
     - signoff's LVS turns ``ntap1`` and ``ptap1`` into wires, so a layout without its ``ntap1`` passes lvs and drc.
     - medium
     - The tap check runs the kit's KLayout LVS deck on av_tap against a CDL with both devices and fails unless both are extracted and the netlists match.
     - ``make tapcheck``, ``tests/test_tap_check.py``, and the planted ``tap_without_ntap1`` fault in signoff's faults check.
   * - DR6
     - The locked limits judge three corners, but only typical and slow Liberty were planned, so fast was missing for the block's hold timing and 1.5 V Liberty would have been committed unjudged.
     - medium
     - ``make lib`` builds the three 1.2 V corners and ``make corners`` the 1.5 V ones as corners of their own in ``signoff/avrow.toml``. CI rebuilds every committed Liberty.
     - All six corners: ``make liberty`` in ``make`` characterises them into ``build/lib``, and in ``.ci/run`` signoff's liberty, arcs, logic and spec checks run at each of them and its rebuilt check compares all six files of ``lib/``. On the tree of commit 2d85ac6 before it was committed (2026-12-21), liberty passed 205 of 205 items and arcs 336 of 336 over the six corners, and every spec row held. ``tests/test_request_lines.py`` runs ``make lib CORNERS=typ,slow`` and ``make corners`` as written.
   * - DR7
     - A clock target set at zero slack in the project's own timing fails signoff whenever its extraction is slower.
     - medium
     - The target is the shortest closing period from the project's OpenSTA run with the SDC's derates, plus at least 50 ps, and the flow is run again at that period.
     - ``make sta`` (``block/dds/flow/clock_target.py``, in ``.ci/run``), with its tests in ``tests/test_clock_target.py``. On the block at 2.5 ns (commit df34fbb) it gave a shortest period of 1.6899 ns and a target of 1.74 ns, and ``signoff run signoff/dds.toml --record`` at 1.74 ns on the tree of commit 29744db ended SIGNOFF PASS with 0.094 ns of setup slack at the slow corner and 0.054 ns of hold slack at the fast one. The project's own slack there was 0.041 ns, 53 ps below signoff's. ``make twintable`` fails when the project's own slow setup slack lies more than the margin above signoff's.
   * - DR8
     - ``cargo`` is a rustup proxy and stops with "no default is configured" when HOME is empty.
     - high
     - ``.ci/run`` sets RUSTUP_HOME to the machine's rustup folder and stops with a clear message when no toolchain is found. CARGO_HOME lies under ``build/``, ``Cargo.lock`` is committed and every build uses ``--locked``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - DR9
     - ngspice with the kit's ``.spiceinit`` keeps two threads busy, which breaks one thread a run and costs CPU under ``make -j``.
     - medium
     - The project's copy of ``.spiceinit`` adds ``set num_threads=1``, and a test compares one run's CPU time with its wall time.
     - ``char/.spiceinit``, copied into every characterisation run, and the test ``test_one_thread_a_run`` in ``tests/test_char.py``, which runs a ring oscillator through the characteriser and fails when CPU time exceeds 1.25 times wall time (10.0 s in 5.1 s with two threads, a trial with the line changed). A second test fails when the copy is not the kit's file with the line added.
   * - DR10
     - msb is defined only as the phase MSB. Taken before the triangle register it leads tri by one clock (at FCW 64 the sample for phase 192 arrives with the MSB of phase 256), so the shaper inverts samples at every half cycle. Benches that compare tri alone pass.
     - high
     - msb is registered in the same stage as the triangle output, and both benches compare msb with the model on every clock. The block's README states the rule.
     - The signoff testbench, whose seven runs compare msb and the triangle output with the model after every rising edge, in signoff's bench, gatesim and mutants items of ``signoff run signoff/dds.toml`` (commit 8a45422, 2026-12-20). The planted ``dds_msb_early`` fault, msb taken from the phase before the output register, fails every run and is caught in signoff's faults check. signoff's gatesim runs the same vectors on the final netlist (row DR22).
   * - DR11
     - The benches use FCW 1, 3 and 255 only, so fcw[8] is never set and a top bit that is delayed wrongly or left unconnected passes.
     - medium
     - Both benches add FCW 257 and 511 and the changes 1 to 257 and 257 to 1 while running, at the fixed latency.
     - The signoff testbench's runs fcw_257, fcw_511 and workload in ``signoff run signoff/dds.toml`` (commit 8a45422, 2026-12-20). The planted ``dds_fcw_bit8_cut`` fault, fcw[8] dropped at the skew register, passes the runs at FCW 1, 3 and 255 and fails those three, and is caught in signoff's faults check. signoff's gatesim runs the same vectors on the final netlist (row DR22).
   * - DR12
     - gds21 stamps the current time into every GDS, so two runs of one cell differ byte for byte. The test of two runs writing into one folder failed in round 30 of 50 under ``cargo test``, when a round crossed a second, although the views were whole and from one run.
     - medium
     - Every GDS is written with the fixed date 1970-01-01, so a cell's views are the same from run to run.
     - ``avrow-views`` test ``gds_is_the_same_from_run_to_run``; the concurrent-runs test in ``crates/avrow/tests/cli.rs``.
   * - DR13
     - signoff's logic check asks every output of a cell with inputs for two levels. The spare's L_LO is a constant 0, so the check fails on it at every corner although the cell is right.
     - medium
     - The item stays open with a ``tool:`` reason. ``checks/tie_level.py`` holds all 16 input states of the spare's extracted netlist in ngspice at each 1.2 V corner and fails unless L_LO stays within 10% of the supply of VSS.
     - ``make tielevel`` in ``make test`` and ``tests/test_tie_level.py`` (dividers at 9% and 11%, the farthest state in either order, an output that follows an input, garbled and missing netlists). Pending ``avrow:logic:av_spare_x2n2/*/verilog/L_LO`` and, since the Liberty came, ``avrow:logic:av_spare_x2n2/*/liberty/L_LO``.
   * - DR14
     - The plan puts poly columns on the site pitch, but a contact between two gates needs 0.51 um, and Metal1 at a contact column 0.255 um from a gate shuts out that gate's contact. The spare's outputs X and Y run in Metal1 from one diffusion row to the other, and nothing in Metal1 can cross them, so an input whose two gates lie on either side of such a run cannot be joined in Metal1 alone.
     - medium
     - Poly columns are placed freely on the 5 nm grid, neighbouring columns of one net are joined in poly, contacts can be kept to the rail side so Metal1 crosses the diffusion, and a gate's poly may carry a net under the Metal1 of another. The spare routes at 16 sites, the specification's ceiling, but misses its 12-site goal (``cells/av_spare_x2n2/README.md``).
     - signoff drc, lvs and abutment on av_spare_x2n2; the ``avrow-route`` tests.
   * - DR15
     - At the fast corner and 1 fF the spare's output edges take about 20 ps. With ngspice's default truncation-error limit and a 20 ps step ceiling, the characteriser measured the fall transition of B to X at 27.1 ps where signoff's own run read 21.8 ps (24% high, past the arcs check's 5%).
     - medium
     - The arc decks use gear integration with a truncation-error limit of 0.15 and a 100 ps step ceiling, which reads 21.8 ps.
     - signoff's arcs check at every corner in ``.ci/run``; the RC stand-in test in ``tests/test_char.py``.
   * - DR16
     - av_tap deepened its n+ tie to 0.105 um from each side, clear of the 0.07 um of pSD that most kit cells draw past their sides. sg13g2_ebufn_2 and sg13g2_slgcp_1 draw it 0.30 um past both sides, sg13g2_buf_8 0.24 um and sg13g2_decap_4 and sg13g2_buf_2 0.16 um on one side, so beside them the kit's DRC read a butted tie and flagged pSD.e and pSD.d1. signoff's abutment item passed, because its default kit cells reach no farther than 0.07 um.
     - high
     - ``avrow tech`` reads the farthest pSD reach of the kit's cells (``psd_reach``, 0.30 um), and the deepened n+ starts pSD.d1 beyond it, 0.33 um from each side. ``library.abuts`` names the kit cells of farthest pSD and NWell reach, from ``tech/kit_reach.py``.
     - signoff's abutment item with that list, which failed on the earlier tap (pSD.e, 9 places); the ``avrow-geom`` test of the tap's clearance; ``tests/test_kit_reach.py``.
   * - DR17
     - The plan names the triangle output ``tri``, a keyword of Verilog. Written as the escaped identifier ``\tri``, the RTL passed Verilator, Yosys and the testbench, but OpenROAD's ``write_verilog`` wrote the port bare, and signoff's final netlist stopped Yosys with a syntax error, so gatesim on the final netlist, equiv, rtl, structure, crossings, power and ir could not run.
     - high
     - The port is named ``triangle``. The block's README gives the reason.
     - signoff's equiv, rtl, structure, crossings and gatesim items on the final netlist written from synthesis's database, which failed with the escaped name and pass with ``triangle``.
   * - DR18
     - OpenROAD 26Q2's Python API returns an instance pin's access points only as the one preferred point. The full list, ``dbMPin.getPinAccess()``, and each point's low and high types come back as bare SWIG pointers, and the block's list of points does not say which class of instances (master, orientation and track offset) a point belongs to, so points of a mirrored class could be counted for the wrong instance.
     - medium
     - The probe reads the vector of classes and the types through ctypes, and stops unless every pointer is a point of the block and each instance's preferred point lies in its own class. The check then holds every point's types to its coordinates against the track grids and fails where they disagree, or where a point lies outside its pin.
     - ``make access`` on the routed block at commit 6b5e485, where the types and coordinates agreed on all points; ``tests/test_block_access.py`` (types that disagree with the tracks, a point outside its pin).
   * - DR19
     - av_tap carried the texts ``well`` and ``sub!`` by which the kit's LVS deck extracts ``ntap1`` and ``ptap1``. The deck makes every NWell that such a text touches one ``ntap1`` and stops counting the other n+ ties in it, and a row's NWell is one shape across its abutting cells, so in a routed block every p-channel bulk of a row with a tap moved off VDD and the kit's deck no longer matched the block. signoff's LVS passed, because it reads both devices as wires. In the DDS block, 67 taps in 25 rows gave 13 ``ntap1``, one for each well that two rows share, and every master with a p-channel device failed to match.
     - high
     - The library's av_tap ties as the kit's cells do, without texts or a Substrate shape, and its CDL holds no device. The labelled form is av_tap_labelled (``avrow cell tap --labelled``), for a tap in an NWell of its own. ``make blocklvs`` runs the kit's deck on the routed DDS block.
     - ``make blocklvs`` (``checks/block_lvs.py``, tests in ``tests/test_block_lvs.py``), which matched the routed DDS block (296 instances, 2,464 devices) on 2026-12-20 and failed on the block with the earlier tap, and the planted ``dds_tap_labels`` fault, which puts the texts back on av_tap and must make it fail; the tap check and its ``tap_without_ntap1`` fault on av_tap_labelled; the ``avrow-geom`` test that the two forms differ in the recognition alone.
   * - DR20
     - No avrow LEF pin carried antenna data. signoff's antenna check of the DDS block left the spare's inputs out, OpenROAD's ``check_antennas`` listed the spare's tie net without its pins, and nets that avrow cells drive were judged as if they had no diffusion.
     - high
     - avrow computes each input's ``ANTENNAGATEAREA`` (with ``ANTENNAMODEL OXIDE1``) and each output's ``ANTENNADIFFAREA`` from its own shapes, and refuses to write the LEF of an input on no gate or an output on no diffusion.
     - ``make antennacheck`` (``checks/antenna_check.py``, tests in ``tests/test_antenna_check.py``), which holds the gate areas within 5% of W times L in each CDL and the diffusion areas within 10% of the extracted ``ad`` and ``as``, and fails on the spare with C given A's area; the ``avrow-geom`` test of a cell measured by hand and the ``avrow`` test of the spare's gate areas; signoff's antenna item on the DDS block.
   * - DR21
     - The spare's XOR has only ``when``-conditioned arcs, so OpenSTA's SDF for X holds only COND IOPATHs, which Icarus drops without a message. An annotated run kept the Verilog model's typical 0.253 ns where the slow corner gives 1.221 ns.
     - medium
     - An unconditional ``non_unate`` arc beside the conditional ones, as sg13g2_xor2_1 has, at each table point the slower of the two conditional delays, and a plain path in the Verilog model. Icarus 13 applies a plain IOPATH to the conditional paths as well, so there the Liberty arc alone brings X to its corner, and the model's plain path serves simulators that match paths exactly. ``write_sdf`` leaves the typical value empty, so Icarus needs ``-Tmax`` or ``-Tmin``.
     - ``make sdfcheck`` in ``make test``: every edge of X and Y within 1 ps of the slow corner's annotation (2026-12-20). ``tests/test_sdf_check.py`` runs it on a copy of the slow Liberty without the unconditional arcs, where it fails naming A to X and B to X, and holds its 10% limit from both sides. On a copy of the model without its plain path the check passes, as above.
   * - DR22
     - The plan's ``make block-sim`` would simulate the final netlist with the testbench's vectors, which signoff's gatesim already does from random starts.
     - low
     - Dropped from the plan. The clock target was built under DR7.
     - signoff's gatesim item of ``signoff run signoff/dds.toml``, 14 of 14 runs on the synthesised and the routed netlists in ``.ci/run``.
   * - DR23
     - av_tap and av_decap_12 carried no Liberty marks, so every design had to list them in ``DONT_USE_CELLS`` by hand. A spare with X and Y open is removed by Yosys in synthesis and by ``eliminate_dead_logic`` at the floorplan, and no document said how to keep one.
     - medium
     - The characteriser marks the physical cells by footprint as the kit marks sg13g2_decap_8 (``dont_touch``, ``dont_use``, and ``is_decap_cell`` for decaps), and the DDS flow drops its list. The spare's README and datasheet give the two ways to keep it: insertion after the floorplan, or ``(* keep *)`` in the RTL with ``set_dont_touch`` before ``eliminate_dead_logic``.
     - ``tests/test_char.py`` (the marks of each footprint), ``tests/test_spare_keep.py`` (OpenROAD's ``report_dont_use`` from the Liberty alone, and a one-spare design through the flow's synthesis and floorplan four ways), and signoff's liberty and rebuilt items.
   * - DR24
     - A failed ``make block`` left the last block's ``6_final`` copies in place, and ``make access`` and signoff then passed on them. ``make access`` on a damaged database left its last report. Two block runs in one folder broke each other without saying why, an empty ``FLOW_HOME`` gave ``No rule to make target 'clean_synth'``, and a byte that is not UTF-8 in ``signoff/pending`` gave a traceback.
     - high
     - ``make block`` removes its copies before any step and brings each back whole at the end, ``make access`` removes its report first and reads the database alone before the probe, both block targets run under a kernel lock on ``$(BUILD)/dds.lock`` and check ``FLOW_HOME``, and every check reads its inputs through one UTF-8 reader that names the file and the line.
     - ``tests/test_block_flow.py`` (each failure with planted old copies, a second run refused while the first goes on, the lock free after its holder is killed) and the tests of each check for bad bytes and lines that do not parse.
   * - DR25
     - av_decap_12's two gates were single fingers 4.51 um long, and the charge reaches the middle of such a channel through the channel. The cell kept 57% of its 1 MHz capacitance at 1 GHz with its channels cut into 8 segments and 53% in the kit's RF mode, so at clock frequencies it held about as much per um2 as sg13g2_decap_8, not the 1.7 times that the 1 MHz bench gave.
     - high
     - The decap generator chooses the fingers of each device for each width: of the counts whose gates keep 90% at 1 GHz by a model fitted to the bench's own sweep at the typical corner, the one with the most gate area. av_decap_12 has 2 and 3 fingers and keeps 98.6% and 97.1% there, and holds 88.8 fF instead of 104.2 fF at 1 MHz, 1.45 times the kit's density. av_decap_6 and av_decap_24 follow the same rule.
     - ``make decapfreq`` in ``make test`` (``checks/decap_freq.py``, tests in ``tests/test_decap_freq.py``), each decap and sg13g2_decap_8 in both forms at the typical corner, the 90% limit, the 15-point spread between forms and the hand estimate held within a factor of 2 of the segmented loss, with planted copies of the bench for a factor of 2 in R or C and for swapped devices; the ``avrow-geom`` tests of the finger choice where it changes.
   * - DR26
     - The flow writes KLayout's technology file, whose LEF list the streaming step reads, only when the file is missing. After av_decap_6, av_decap_24 and av_antenna_2 joined ``ADDITIONAL_LEFS``, the block was built again in a folder whose file was left from an earlier run. It did not list the new cells' LEF, and its paths to the other avrow LEF did not resolve from the folder, so KLayout streamed every flipped avrow instance one row low. The kit's deck found VDD, VSS and four signals on one net. A clean clone writes the file afresh and did not show it.
     - high
     - ``make block`` removes the technology file before the flow's later stages, so the flow writes it again from the LEF of this run.
     - ``make blocklvs`` on the block built again in the same folder, which matched 291 instances and 2,443 devices on 2026-12-20 and had failed on the same block streamed with the old file.
   * - DR27
     - The stick layouts lay in ``cells/<cell>/<cell>.sym``, so the request's own line, ``avrow route cells/av_spare_x2n2.sym --grid m1m2 --report build/access.txt``, typed in a clean clone after ``make``, stopped with "cannot read cells/av_spare_x2n2.sym".
     - medium
     - The three stick layouts moved to ``cells/<cell>.sym``, beside each cell's folder of views, and ``avrow cell`` reads them there. The README gives the request's line unchanged.
     - ``tests/test_request_lines.py``, which runs the request's three ``avrow`` lines exactly as written in a copy of the tree, holds the route report's counts to the README's pin-access table, and shows that a missing ``.sym`` is named; the ``avrow`` command-line tests.
   * - DR28
     - signoff prints a missed stretch row and gates nothing on it, and nothing put the two missed stretch rows of av_decap_12 on the pending list: density over sg13g2_decap_8 of 1.448 to 1.453 against 1.5, and leakage per fF of 1.030 to 1.041 times the kit's against 1.0, after its fingers were chosen for 1 GHz (DR25).
     - low
     - Each missed stretch row stands in ``signoff/pending`` under the project's key ``stretch:<row>`` with its worst value and corner. ``checks/stretch_rows.py`` (``make stretchcheck``, run by ``.ci/run`` after the library's sign-off) reads the run's ``report.json`` and fails on a missed row that is not listed, a listed row that is met, or a listed value or corner that differs from the run's.
     - ``tests/test_stretch_rows.py``: both cases, each limit met exactly and just missed, a stale value and a stale corner, and a missing, garbled or non-UTF-8 report, limits file or list.
   * - DR29
     - The plan placed decaps before routing. The hooks kept four free sites at each end of every gap for the repairs that follow, and after routing the gaps took plain fill, since a decap placed there can break M1.b against the wires. A held-out design of 1,500 cells at 60% utilisation held 1,742 um2 of avrow decap (about 7.1 pF) where the kit's own flow on the same floorplan filled 6,706 um2 of its decaps (about 18.5 pF): 0.38 times the capacitance, from cells 1.2 to 1.7 times denser.
     - high
     - ``flow/fill_decaps.tcl``, the include's ``POST_DETAIL_ROUTE_TCL``, places the decaps after detailed routing, widest first from the left of each gap, only where the decap's own Metal1 grown by M1.b meets no routed Metal1 or Via1 landing of another net. The fill before global routing is gone, since the same block held more decap without it. ``checks/block_decaps.py`` gives a routed block's decap capacitance, and the DDS block is compared with its kit-only twin.
     - ``tests/test_fill_decaps.py`` (the stand-in block of DR34); ``tests/test_block_decaps.py`` (a hand sum of gate area, the kit's Liberty leakage, a missing master, an empty block, a block without decaps and a garbled database); the DDS and twin totals from one run in the block's README, section Kit-only twin.
   * - DR30
     - The antenna hook raised an error on an input port whose net reaches no instance. A held-out design that leaves two inputs unused stopped in global routing with ``insert_antennas: input uio_in[6] reaches no instance``.
     - medium
     - An input without a sink, or without a net, gets no diode and a log line naming it, and the hook goes on.
     - ``tests/test_insert_antennas.py``, which runs the hook in OpenROAD on two small placed designs of the kit's cells, one with three used and three unused inputs (one of them without a net) and one with no used input, and holds the count of diodes, the net on each diode's A, the log lines and a clean ``check_placement``.
   * - DR31
     - avrow draws no decap narrower than 5 sites, so a gap of 4 or 5 sites holds nothing where the kit's fill puts sg13g2_decap_4 (17.9 fF), and an 11-site gap holds 37.6 fF (one av_decap_6) against the kit's 53.4 fF (decap_8 and decap_4). Dense blocks are mostly narrow gaps.
     - medium
     - The include's default list of masters ends with the kit's sg13g2_decap_4, under the same rule.
     - ``tests/test_fill_decaps.py``: an 11-site gap in a row of each orientation takes av_decap_6 and sg13g2_decap_4, with the masters given in any order; the DDS and twin totals from one run.
   * - DR32
     - The twin filled by the platform's ``FILL_CELLS`` places kit decaps with no check against the wires, the very places that the avrow fill refuses, and nothing runs DRC on the twin; built by the DDS hooks instead it holds no decap at all.
     - medium
     - The fill's masters are a variable. The twin runs the same hook with sg13g2_decap_8 and sg13g2_decap_4 under the same rule (``block/dds/flow/twin.mk``), and ``make twinfill`` builds the twin with the platform's own fill and runs the kit's DRC deck on it.
     - ``tests/test_twin.py`` (the twin's hook and masters, and the platform fill of ``make twinfill`` resolved through the flow's make); the twin's column and the platform fill's figures in the block's README.
   * - DR33
     - A rule on the decap's outline refuses legal places (av_decap_6's Metal1 lies 0.14 um inside its sides, a Via1 landing on track 3 is 0.355 um from the nearest tab), so no change of the tabs could change a refusal.
     - low
     - The decap's own Metal1, from its LEF in the row's orientation, grown by M1.b, is checked against other nets' Metal1 and Via1 landings.
     - ``tests/test_fill_decaps.py``: a Via1 landing in the middle of a gap, inside the decap's outline and clear of its tabs, leaves the place to the decap in both row orientations.
   * - DR34
     - A stand-in with a wire right across a gap passes any rule, a wrong one included; a landing 0.17 um from a tab is an M1.b error that only a block which happens to have it would show.
     - low
     - Stand-in cases just inside and just past the distance (0.17 and 0.19 um), a Via1 alone, each in both row orientations.
     - ``tests/test_fill_decaps.py``: Via1 landings 0.1, 0.17 and 0.19 um from av_decap_6's VDD tab, each with a Metal2 stub and no Metal1 wire, refused, refused and placed in a row of each orientation; a Metal1 wire across a gap refuses every master there while the gap beside it is filled.
   * - DR35
     - KLayout 0.30 catches an exception raised in a PCell's ``produce`` or ``coerce_parameters``. ``create_cell`` then returns a cell with no shapes, the message as a text on the error layer and an empty name, which a GDS writer drops or a reader refuses, so a bad parameter would have drawn an empty cell instead of raising.
     - medium
     - The library checks the parameters and runs the binary where KLayout names the variant (``cell_name_impl``), whose exceptions reach the caller of ``create_cell``. ``produce`` only copies the drawn cell.
     - ``make pcelltest`` (``tests/pcell/run.py``): 18 bad parameters, among them each range's first value past both ends, must raise with the PCell, parameter and range named, leave no cell and run no binary.
   * - DR36
     - The DDS block's track file set Metal1 and Metal2 offsets of 0, which holds only while the rows start on both grids counted from the die's origin. The include serves any design, and ``make_tracks`` counts offsets from the die's origin, so a die that does not start at (0, 0) would have put every pin off its tracks.
     - medium
     - ``flow/make_tracks.tcl`` takes the offsets from the lowest row's origin less the die's.
     - ``tests/test_flow_include.py``, which runs the track file in OpenROAD on a die at (0, 0) and one at (0.2, 0.1) um and holds the Metal1 and Metal2 tracks on the rows' grid.
   * - DR39
     - A part of the kit's DRC deck crashed in CI on the routed gcd block: KLayout 0.30.8 stopped on signal 11 in a worker thread of the extra rules (``sg13g2_maximal``, deep mode, eight threads in each of eight parts at once). The deck logged the exception, merged the other parts' reports and printed its pass. ``checks/block_drc.py`` failed only because the crashed part had left a report of its own beside the merged one, and a part that crashes before it writes a report leaves one report and a pass (shown with a stand-in KLayout that crashes the part at its start). In ten runs of the check at that setting on the gcd block the part crashed three times and hung once, and in ten with two threads in each part it crashed twice.
     - high
     - ``checks/block_drc.py`` reads the deck's run log and each part's own log, and fails naming every part that raised with its exit status, every part whose log ends before its completion line without a line for it in the run log, a run log that is missing, cut short or holds a line it cannot read, and a run without the extra rules. The deck runs with one thread in each part, which gave no crash or hang in 20 runs (the README, section gcd). ``checks/tap_check.py``, which both LVS checks use, names a crash of the kit's LVS deck from its run log.
     - ``tests/test_block_drc.py``: the kit's deck with its extra rules crashed by a stand-in KLayout, with the parts at once and one at a time, and run folders of the deck's logs: a clean run, a crashed part with and without its own log, two crashed parts in either order, an unfinished part without a line, no extra rules, a run log cut short, missing, doubled, not UTF-8 or with an unread line. ``tests/test_block_lvs.py``: the kit's LVS deck crashed by the same stand-in, and the deck's run logs of a crash and of a failure.
   * - DR40
     - ``avrow cell tap --sites 2`` drew its cell as av_tap, the name of the 3-site tap. Two widths could not stand in one library, and a KLayout layout that held AvTap at both widths wrote the second as ``av_tap$1``.
     - medium
     - A tap of another width than the library's 3 sites is named after its sites (av_tap_2, and av_tap_labelled_2 for the labelled form), in the GDS, the LEF and the PCell library.
     - The generator's and the command line's tests of both widths and both forms; ``make pcelltest``, in which one layout with AvTap at 2 and 3 sites writes av_tap_2 and av_tap.
   * - DR41
     - A design that included ``flow/avrow.mk`` before ``make`` had been run in the checkout stopped deep inside the flow: on a missing Liberty file with make's "No rule to make target .../lib/avrow_typ_1p20V_25C.lib", and on missing GDS only at the merge after routing.
     - low
     - The include looks for every LEF, GDS and Liberty file it names when it is read, and stops with the first missing file, the count of others and the checkout in which to run ``make``. ``make block-synth`` draws the cells first.
     - ``tests/test_flow_include.py``: a copy of the tree without ``build/cells``, and one without the slow Liberty, each stopped with the message before synthesis writes anything.
   * - DR47
     - The README claimed 90% at 1 GHz for each decap, naming no corner. At slow_1p08V_125C av_decap_6 and av_decap_24 keep less in RF mode.
     - low
     - The claim names the typical corner.
     - Nothing, since no limit sets this share.
