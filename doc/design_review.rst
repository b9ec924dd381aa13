Design review table
===================

This table has one row for each finding of the design review of the plan and one for each case found since. Every row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or states plainly that its part is not built yet. The findings are those of *Design review of the architecture*, and the parts are named as in *Threshold-gate study for SG13G2: architecture*.

A finding is rated high when it could let a broken or unmeasured design be signed off, and medium otherwise. Rows F1 to F7 are cases found while the central cells were drawn, F8 to F11 cases found while they were characterised, F12 to F14 cases found with the central block and the sequence bench, F15 to F17 cases found with the leakage, energy and wake benches, F18 and F19 cases found while the views were repaired, F20 to F26 cases found with the header sweep, F27 to F33 cases found with the output-stage sweep and the redrawn sleep-gated cells, and F34 onwards cases found with the four-input cells. T1 to T5 are the findings of the third review, and U3 and U5 to U8 are findings of the fourth.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 30

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two cell GDS files written from fresh layouts can each hold a PCell variant under the same generated name with different geometry. KLayout adds same-named cells together when every cell GDS is read into one layout, so ``routed`` fails DRC and LVS.
     - high
     - Every cell GDS is written flat, as one top cell. A unit test fails on any subcell.
     - unit test ``tests/test_cells.py::test_built_gds_is_flat`` opens every built cell GDS and fails on a subcell; ``routed`` of ``signoff run signoff/central.toml`` reads the four cell GDS files into the central block and passes its DRC and LVS
   * - R2
     - In ``th22_1`` in NULL the current of the off Go-to-DATA stack flows on through the conducting pull-up, so a sum over every device counts it two to four times and misses gate and junction currents.
     - medium
     - The device route sums only the currents of terminals tied to VDD, with each device simulated alone at its operating point. It is checked against a hand calculation on a lone inverter.
     - ``leakage_th22`` and ``leakage_th23`` of ``signoff run signoff/central.toml``, whose ``route_gap_pct`` rows pass at both corners (1e-4% at most); unit test ``tests/test_leakage.py::test_inverter_leakage_by_hand``, where one off NMOS (16.23 pA) and the gate current of the on PMOS (17.65 pA) add up to 33.88 pA, which both routes give within 0.1% at the typical corner
   * - R3
     - The Hold-NULL fault changes the cell plan, so the sequence bench runs under a layout fault in which only nets labelled in the top cell keep their names. A charge injected into ``xb`` by name lands on an unknown node and voids the run.
     - high
     - The bench finds the storage node by structure, as the one net other than a port on the gates of the devices whose drain or source is X. It exits non-zero when it finds none or several.
     - the fault ``th23_hold_null_removed`` in ``signoff/central.toml``, caught by ``spec:sequence_th23_1_mismatches`` (17 mismatches at each corner, see F12); unit tests ``tests/test_sequence.py::test_missing_storage_net_fails`` and ``test_ambiguous_storage_net_fails``
   * - R4
     - ``signoff extract`` matches sizes within 1% of the schematic, so a header drawn at a swept width is refused, and reusing the cell name would delete the signed-off netlist.
     - medium
     - One schematic per point is written from the committed CDL under its own cell name (``th23m_1_w0p50`` and so on), changing only the header's lines, without reading the layout. ``build/sweep/sweep.toml`` checks the drawn points with ``drc`` and ``lvs``, and ``signoff extract build/sweep/sweep.toml --to build/sweep/extracted`` writes their netlists.
     - ``make sweep``, which extracted nine drawn points (four header widths of ``th23m_1``, 0.50, 0.80, 1.20 and 1.60 um, two lengths, two headers in series, the thick-oxide header and ``th22m_1_w0p50``) into ``build/sweep/extracted`` and checks that every file of ``build/extracted`` has the same SHA-256 after the run; unit tests ``tests/test_sweep.py::test_only_the_header_changes`` and ``test_points_the_script_cannot_write_are_refused``
   * - R5
     - In ``th23m_1`` SLEEP switches two headers and two pull-down devices once a cycle and draws a few fJ from its own source. The static twin has no such pin, so leaving it out favours MTNCL.
     - medium
     - The energy bench counts the energy from every input source, SLEEP included, and prints the parts apart and their sum.
     - the ``energy_CELL`` benches of ``signoff run signoff/central.toml``, which print ``supply_fj``, ``inputs_fj``, ``sleep_fj`` and ``total_fj`` at both corners (SLEEP is 5.67 and 6.07 fJ of 43.09 and 57.72 fJ at the typical corner); unit test ``tests/test_energy.py::test_sleep_charge_against_its_capacitance``, where ``th23m_1`` draws 4.51 fC on SLEEP against 5.21 fC from the 4.34 fF that the test computes from the device sizes, the kit's PSP cards and the extracted wiring
   * - L1
     - In the demonstrator ``thxor0m_1`` wakes with A and D high, where X rises higher than with NULL inputs. No limit applied to the peak, although static completion gates downstream latch any pulse past their threshold.
     - high
     - The wake bench takes the peak over every input state whose set function is false, and a spec row holds it below 0.3 VDD. The limit is one criterion for the header width.
     - ``wake_th22m_1_peak`` and ``wake_th23m_1_peak`` of ``signoff run signoff/central.toml`` over every state whose set function is false and every slew of the grid, with ``wake_CELL_states`` holding the number of states (worst 0.144 VDD, ``th23m_1`` with C high at the typical corner); unit tests ``tests/test_wake.py::test_state_list_one_short_fails`` and ``test_wrong_sense_node_gives_a_peak_of_vdd``
   * - L2
     - With the Hold-NULL device removed, the injection either finds a new dangling node and misses the fault or crashes without a catch.
     - high
     - Same fix as R3.
     - the fault ``th23_hold_null_removed``, as for R3
   * - L3
     - ``th23_1`` with a 4.8% gap between routes and ``th23m_1`` with 4.7% both pass, yet the ratio comes to 5.00 by one route and 5.49 by the other.
     - medium
     - One leakage bench per static and sleep-gated pair prints the ratio by each route and ``ratio_gap_pct``, held to 5%. Unit tests cover 4.9% and 5.1% in both orders.
     - ``leakage_th22_ratio_gap`` and ``leakage_th23_ratio_gap`` of ``signoff run signoff/central.toml``; unit tests ``tests/test_leakage.py::test_gap_just_inside_five_percent`` and ``test_gap_just_past_five_percent`` (4.9% and 5.1%, with either route first) and the ratio gap in both orders
   * - L4
     - The kit's PSP cards enable gate tunnelling, GIDL and junction currents, a real share of a pA-level total, so the two routes add up different currents.
     - medium
     - Same fix as R2. The currents drawn from the input and SLEEP sources are printed apart.
     - as for R2; the currents of the input and SLEEP sources are printed apart (``*_inputs_pa``, ``*_sleep_pa``)
   * - L5
     - After a change to the Verilog writer the Icarus dump can name X differently, so the comparator matches no sample and ``mismatches = 0`` passes every cell.
     - high
     - The bench also prints ``samples_compared`` with the sequence length as its minimum, and exits non-zero when ``iverilog``, ``vvp`` or a parse fails. Unit tests cover a garbled UDP and a missing ``iverilog``.
     - the ``sequence_CELL_samples`` rows of ``signoff/central.toml`` (21, 271, 77 and 847 samples); unit tests in ``tests/test_sequence.py`` with a garbled UDP, a missing ``iverilog``, a garbled logic output and a sample list one short in either run
   * - B1
     - About 110 arcs with two side states, a 7 by 7 grid and two corners make about 21,600 ngspice processes, or 1.5 to 3 hours on two cores against 60 minutes for the whole of CI.
     - medium
     - One ngspice process per arc and corner sweeps a grid of at most 5 by 5, side states are compared at the extreme points, and run folders stay outside the project. A make target characterises one cell alone.
     - ``make characterise`` (``thstudy/characterise``); CI prints the minutes of the step "characterisation, two corners". The four central cells took 2 min 58 s on two cores (``taskset -c 0,1 python3 -m thstudy.cli characterise th22_1 th23_1 th22m_1 th23m_1``) against the budget of 12 minutes. The other cells are not built yet, so the budget is not judged for the whole library.
   * - B2
     - ``library.toml`` repeats the central faults, and a fault that names a whole check re-checks all fourteen cells at both corners in each copy. The tally comes to 65 to 70 minutes on two cores.
     - medium
     - Each fault is planted in one configuration and names its narrowest item (``lvs:thand0_1``), run folders live outside the project, and CI prints each step's minutes against the budget table of the plan.
     - the faults ``header_contact_dropped`` and ``th23_hold_null_removed`` sit only in ``signoff/central.toml`` and name ``lvs:th23m_1`` and ``spec:sequence_th23_1_mismatches``; CI step minutes are printed by ``.ci/run``
   * - B3
     - In ``th23m_1`` in sleep the device sum comes to about 3.5 times the supply current. A cold start of the supply transient would also measure the charging of an internal node that settles over microseconds at 25 C.
     - medium
     - Same fix as R2, and the supply transient starts from the held NULL operating point.
     - as for R2; the supply route averages from 2 to 4 us of a transient that starts from the held state's operating point and fails when the two halves of that window differ by more than 1% (``tests/test_leakage.py::test_drifting_supply_current_fails``)
   * - B4
     - The power ring needs a core of 100 um or more, and with fill only in the top and bottom margins the demonstrator's Metal1 density comes to about 28% against the 35% minimum.
     - medium
     - The core is sized from a density estimate at 60% utilisation or more, and the Metal1 rail stripes stop at the core edge so that every margin takes fill. A rule still missed is listed as unmet with its figure.
     - not built yet; its row stands in signoff/pending (demonstrator)
   * - B5
     - Fourteen cells and three kit neighbours make 574 edge pairs, but a run lays at most 500, which would leave 74 junctions unchecked.
     - medium
     - ``central.toml`` keeps the three kit neighbours (84 junctions), ``library.toml`` names one in ``library.abuts`` (462 junctions, all laid), and a release run lays every pair.
     - ``abutment`` in ``signoff/central.toml`` with the default three kit neighbours; ``library.toml`` is not built yet
   * - C1
     - No cell has a reset. With the first Early Completion gate high, the second low and the inputs NULL, the pipeline waits for DATA that a source keeping the protocol does not send.
     - high
     - A static ``th22n_1`` with RST carries the registers and Early Completion gates, and RST is a port of the demonstrator. ``startup_demo`` starts the block from its initial states.
     - not built yet; its row stands in signoff/pending (``startup_demo`` bench)
   * - C2
     - The wake bench drives ideal inputs, but in a stage the first gate's peak reaches the next gate's input just as that gate recovers, so the glitch grows along a chain.
     - high
     - ``wake_chain`` wakes a series of gates as deep as the demonstrator's longest sleep-gated path and holds every X to 0.3 VDD.
     - ``wake_chain_peak`` of ``signoff run signoff/central.toml`` on two chains of three gates (0.194 VDD at most, at the first gate); the depth stays open in signoff/pending until the demonstrator's longest sleep-gated path is known
   * - C3
     - No bench runs the demonstrator, so a stage-2 SLEEP of the wrong polarity would pass every cell row.
     - high
     - ``cycles_demo`` runs the routed netlist over every operand, checks sums and handshakes, and records delay, energy and leakage of each half with the SLEEP distribution and completion counted.
     - not built yet; its row stands in signoff/pending (``cycles_demo`` bench)
   * - C4
     - A lighter load gives a higher peak and a receiver can sit beside its driver, so the wire load of the wake bench hides the worst peak.
     - high
     - The limit holds with the smallest input capacitance in the library and no wire. The peak with routed-wire load is recorded as a second figure.
     - ``wake_CELL_peak`` with 2.29 fF (typ) and 2.20 fF (slow), the smallest input of the committed Liberty, and ``wake_CELL_wired_peak`` with a ``th22_1`` input and the central block's median routed wire (0.82 fF); unit tests of the least pin and of the SPEF median in ``tests/test_wake.py``
   * - S1
     - Ten reset gates give 1,024 start states a corner, about 4 hours on two cores at transistor level against 20 minutes for the library run.
     - medium
     - Every state runs in Icarus, and three named states run at transistor level at both corners. The sequence bench of ``th22n_1`` drives RST against A and B high.
     - not built yet; its row stands in signoff/pending (``startup_demo`` bench)
   * - S2
     - The chain ended in a completion gate, which needs rails of two bits. A register gate with its request high is set by one glitching rail, and its hysteresis keeps the false value.
     - high
     - The chain ends in a register gate with the request held high beside the completion gate, and neither may switch.
     - ``wake_chain_flips`` of ``signoff run signoff/central.toml``: each chain ends in a ``th22_1`` register with its request high, beside a ``th22_1`` completion gate on both chains, and no receiver passes 0.5 VDD (``tests/test_chain.py::test_receiver_flip_is_half_vdd``)
   * - S3
     - In the block the SLEEP buffers reach gates at different times, and a gate that wakes late recovers with its neighbour's peak on its inputs. One ideal SLEEP edge hides this.
     - high
     - Each chain gate gets its own SLEEP delay, swept in both signs up to the largest SLEEP skew that OpenSTA reports (one kit buffer delay until the demonstrator exists).
     - ``wake_chain`` sweeps the skew between neighbours over eleven points from minus to plus one ``sg13g2_buf_1`` delay (149.2 ps typ, 217.9 ps slow), held by ``wake_chain_skews``; the skew range stays open in signoff/pending until OpenSTA reports the demonstrator's
   * - S4
     - Fifteen cells with one kit neighbour make 525 junctions against 500 a run, which would leave 25 unlaid in CI.
     - medium
     - ``library.toml`` lays every own pair with no kit neighbour (465 junctions), and ``kit_edges.toml`` lays the eleven cells that are not central against one kit cell (297 junctions).
     - ``abutment`` in ``signoff/central.toml``; ``library.toml`` and ``kit_edges.toml`` are not built yet
   * - S5
     - The rule table left out the Via1 endcaps, so a jumper drawn to it breaks V1.c1 and M2.c1, and a 0.21 um landing takes the neighbouring 0.34 um track. The Metal2 pitch was given as 0.48 um instead of 0.42 um, and the kit's decap cells can break M1.b.
     - medium
     - Both endcaps and M2.c are in the table, and a landing is counted as taking the next track. Both blocks use plain fill cells.
     - ``drc`` and ``lvs`` of ``signoff run signoff/central.toml`` on the four central cells; datasheets with Metal2 area are not built yet
   * - W1
     - The wiring was drawn to a stand-in 40% coarser than the rules, with a 0.48 um track pitch against 0.34 um, and ``th22m_1`` did not route. With the kit's widths and spacings two clashes remained, even with up to three spare columns on either side.
     - high
     - The generator meets the rule table as drawn. Metal2 jumpers on Via1 are allowed where Metal1 and poly cannot close a cell, declared as OBS and counted in each datasheet.
     - ``drc`` and ``lvs`` of ``signoff run signoff/central.toml`` on the four central cells; datasheets with Metal2 area are not built yet
   * - T1
     - ``signoff/central.toml`` read ``views/lib/thstudy_CORNER.lib``, and ``signoff`` fails a configuration whose Liberty holds a cell that its ``cells`` list does not, so the central run would fail as soon as a fifth cell was characterised.
     - high
     - The characteriser writes one Liberty file a configuration from the same runs. ``central_CORNER.lib`` holds the four central cells and is the one that ``central.toml`` reads, and ``thstudy_CORNER.lib`` holds every cell. Both are committed and compared by ``[[rebuilt]]`` (``views/lib/*.lib``).
     - unit test ``tests/test_characterise.py::test_each_configuration_reads_a_liberty_of_its_own_cells``; ``rebuilt`` of ``signoff run signoff/central.toml``; a run in a scratch copy of the project, with a copy of the ``th22_1`` group renamed ``th33_1`` added to both ``thstudy_CORNER.lib`` files, where ``signoff run signoff/central.toml --only liberty,arcs,logic`` passed all three checks
   * - T2
     - The Python packages were installed only by ``.ci/run``, so ``make all`` stopped at once on a fresh machine (``No module named 'liberty'``), and the fault builds and benches that ``signoff`` starts would have run a Python without them. The run folders of every checkout on the machine shared one folder, which only grew.
     - high
     - The Makefile's first rule makes ``.venv/`` from ``pyproject.toml``, which lists every package and subpackage, and puts ``.venv/bin`` first on ``PATH`` for every rule, ``signoff run`` included. The install is editable and writes nothing under ``build/``. ``.ci/run`` installs only Debian packages. Run folders are one folder per checkout in the system's temporary directory, named from the checkout's path, and each is removed once its figures are read.
     - ``.ci/run`` on a clean clone with an empty HOME, where ``make test`` made the environment and ran to the end with both central faults caught; unit tests ``tests/test_characterise.py::test_each_checkout_has_its_own_runs``, ``test_a_run_removes_only_its_own_folder`` and ``test_a_kept_run_stays``
   * - T3
     - The integral of v times i of an ideal SLEEP source over a rise and a fall is near zero (1.0 fJ on ``th23m_1``), because the source gets back on the fall what it gave on the rise, and an ``internal_power`` written from it failed ``arcs``.
     - medium
     - The SLEEP pin carries one ``internal_power`` group for each input state whose set function is false, with the supply energy of a SLEEP rise and of a SLEEP fall at the five input slews, less leakage, while X stays low. The energy bench charges each input its rise charge times VDD.
     - the ``energy/SLEEP`` items of ``arcs`` in ``signoff run signoff/central.toml``, at both corners for ``th22m_1`` and ``th23m_1`` (``th23m_1`` typical: 10.41 fJ in the Liberty, 10.42 fJ in ngspice); ``tests/test_energy.py::test_sleep_internal_power_against_the_charge_of_xb`` (7.95 fJ against 5.71 fJ for C x VDD^2 of ``xb``); ``tests/test_characterise.py::test_sleep_energy_is_taken_on_the_wake_edge``; ``tests/test_energy.py::test_sleep_charge_against_its_capacitance``
   * - T4
     - With a late-woken output stage, X is the NOR of ``xb``, SLEEP and a delayed SLEEP, so two nets other than ports gate devices on X and the storage-node search of the sequence bench exits non-zero.
     - high
     - The storage node must also be the drain or source of a device gated by a data input.
     - unit tests ``tests/test_sequence.py`` on the hand-written late-woken netlist ``tests/cases/sequence/th23m_late.spice`` (``xb`` is found where the old rule saw ``xb`` and ``sd``, and a net reached only through SLEEP-gated devices is not taken); the sequence benches of ``signoff run signoff/central.toml`` pass on the redrawn cells. The output-stage sweep did not choose a late-woken stage, so no sequence bench runs on a drawn late-woken cell
   * - T5
     - The energy-delay product is continuous, so the leakage tie-break of the sweep's choosing rule never fires, and a longer or stacked header always costs delay.
     - medium
     - The study gives the sleep-gated topology at the least-product point and at the least-standby point that meets the wake limit, each with its delay, energy and leakage.
     - the header and output-stage choices in ``docs/study.md``, where both points are ``th23m_1_w0p50`` in both rounds, because every point that sleeps lower fails the wake or chain limit or, woken late, sleeps higher; unit tests ``tests/test_sweep.py::test_least_product_is_chosen_in_either_order``, ``test_products_within_one_percent_go_to_the_least_leakage``, ``test_wake_peak_at_the_limit``, ``test_entry_peak_at_the_limit`` and ``test_chain_peak_and_receiver_flips_leave_a_point_out``
   * - F1
     - With the PMOS diffusion grown down from 3.16 um, the 1.12 um output PMOS lay 0.29 um inside NWell and its gate 0.28 um inside pSD. Found by ``drc`` (NW.c, pSD.i).
     - medium
     - The PMOS anchor is back at 3.18 um, and the routing rows start at 0.46 um on an 85 nm step, so NMOS contacts fall on 0.63 um and PMOS contacts on 3.01 um.
     - ``drc`` of ``signoff run signoff/central.toml``
   * - F2
     - Same-net gaps filled from corner-to-corner spacing edges gave boxes off the 5 nm grid. Found by ``drc`` (offgrid on GatPoly and Metal1).
     - medium
     - Fill boxes are rounded outward to the 5 nm grid before they are checked against other nets.
     - ``drc`` of ``signoff run signoff/central.toml``
   * - F3
     - Metal1 pieces cut apart by Metal2 jumpers, and lone pin pads, fell below M1.d. Found by ``drc``.
     - medium
     - Every Metal1 piece of a net is grown along free nodes to 0.096 um2. A pin too crowded to grow is routed again as a 0.21 by 0.46 um bar.
     - ``drc`` of ``signoff run signoff/central.toml``
   * - F4
     - The sleep-gated output pull-up of the first CDL (two 1.12 um PMOS) lets X rise to 0.80 VDD on wake in ``th23m_1`` with C alone high, far past the 0.3 VDD limit.
     - high
     - Both output PMOS are 0.32 um in ``th22m_1`` and ``th23m_1``. The plan's schematic probe gave 0.11 to 0.20 VDD with 0.3 um and 1 fF on X, and 0.32 um is the narrowest PMOS whose diffusion takes a contact on the row grid.
     - the reason is in each CDL; the ``wake_th22m_1_peak`` and ``wake_th23m_1_peak`` rows of ``signoff/central.toml`` stand in signoff/pending until the wake bench exists
   * - F5
     - A 0.16 um signal pin cannot hold a Via1 landing (0.21 by 0.29 um in the platform's via definitions), so a block router must widen it toward a neighbour.
     - medium
     - Every signal pin holds one Via1 landing, drawn by the router as part of the net.
     - ``lef`` of ``signoff run signoff/central.toml``; in ``make central-block`` the detailed router reaches every pin of the 16 own cells and ends with 0 violations, and ``routed`` passes DRC
   * - F6
     - ``th23_1`` did not close on Metal1 and poly alone in the 240 orders and spare-column choices searched, against the aim of no Metal2. ``th23m_1`` closed without Metal2 at 16 sites, against 12 sites with three jumpers.
     - medium
     - ``th23_1`` carries five vertical Metal2 jumpers on Via1 (1.38 um2), declared as OBS in its LEF. ``th23m_1`` is drawn without Metal2, at the larger width. The aim of no Metal2 is not met for ``th23_1``.
     - ``lef`` and ``drc`` of ``signoff run signoff/central.toml``
   * - F7
     - A same-net notch next to another net could not be filled, because the fill was the whole box of the spacing error. Found while routing ``th23m_1``, and by the unit test of the fill on a notch with a foreign wire above it.
     - medium
     - A fill that would break spacing to another net, or come near diffusion on poly, is cut back to what keeps the spacing, and the next round judges what is left. A fill thinner than the width rule is widened to it.
     - ``tests/test_cells.py`` (the three ``mend`` tests) and ``drc`` of ``signoff run signoff/central.toml``
   * - F8
     - The first Liberty counted only the VDD source in its leakage, while ``arcs`` counts every source. In ``th22_1`` with A and B high at the typical corner the two came to 81.6 and 144.3 pW, because gate leakage through inputs held high is a large share at 25 C.
     - medium
     - Leakage in the Liberty is the power of every source. The supply and input parts stay apart in ``build/characterise``, and the leakage benches print them apart.
     - the leakage items of ``arcs`` in ``signoff run signoff/central.toml``, which now agree to the printed digit
   * - F9
     - A static gate holds between thresholds, so an operating point with only some inputs high can settle with X either way. The first constant-current check of the pin capacitance started from such a point, found X already high, and measured 1.77 fF against 4.45 fF from the ramp.
     - medium
     - The characteriser reaches every state from all inputs low by a preamble of input steps, and checks X before each measured edge. A leakage state with X stored names X in its ``when`` and starts from a node set on X, whose level is checked. The constant-current check sets X low at the start.
     - ``tests/test_characterise.py::test_pin_capacitance_against_constant_current``, on the schematic of ``th22_1`` at the typical corner: 4.36 fF by charging pin A against 4.45 fF by the ramp, and 4.69 fF by discharging it, each held within 5% of the ramp's figure
   * - F10
     - ``pytest.approx`` has an absolute tolerance of 1e-12 by default, so a comparison of charges in coulombs passed at any value, and the faulty check of F9 passed with it.
     - medium
     - Figures are compared in ns or fF, or with ``abs=0``.
     - ``tests/test_characterise.py``
   * - F11
     - With the time step left to ngspice's default (the print step of 1 ps), one sweep took 30 times longer than needed, which would overrun the characterisation budget.
     - medium
     - The largest step is the run's length over 1,000. Against 1 ps steps, delays moved by 0.1% and slews by 0.3% at most over the grid's extreme points of ``th22_1``.
     - ``arcs`` of ``signoff run signoff/central.toml``, which re-simulates with its own settings
   * - F12
     - The sequence bench first injected 4 fC in each hold. With the Hold-NULL device MP3 removed from ``th23_1``, that moved the floating ``xb`` by 0.53 V at the typical corner, short of the output inverter's switching point, and the fault passed at both corners.
     - high
     - Each hold injects 10 fC, as a current pulse with a 1 ns flat top and 0.1 ns ramps that starts 2.5 ns after the input edge, against the level the node should hold. The floating node of ``th23_1`` holds about 7.5 fF (4 fC moved it 0.53 V), so 10 fC carries it past a whole VDD at either corner, while a driven storage node of the four cells moves by 0.096 VDD at most (``th23_1`` at the slow corner with A alone high).
     - the fault ``th23_hold_null_removed`` in ``signoff/central.toml``: 17 mismatches at each corner, all in holds with C alone high, and 0 on every intact cell
   * - F13
     - In the central block, global placement of 39 cells took 20 to 23 s a step instead of 0.1 s whenever other jobs held the cores, because OpenMP threads spin at barriers. Whole flow runs took 94 to 117 s instead of about 55 s on eight cores.
     - medium
     - ``make central-block`` runs the flow with ``OMP_WAIT_POLICY=PASSIVE``. With six busy loops beside it, one placement step took 0.14 s against 22 s without the setting.
     - CI prints the minutes of the step "central block through ORFS"
   * - F14
     - The platform's power grid rings the core on the top metals and needs a core of 100 um or more, which would leave a block of 16 own cells almost empty and its run long.
     - medium
     - The central block carries its own grid (``blocks/central/pdn.tcl``): Metal1 followpins and TopMetal1 straps, which are also its supply pins. The core is 40.8 by 37.8 um.
     - ``routed`` of ``signoff run signoff/central.toml``, whose LVS of the block passes
   * - F15
     - The wake bench loads X with a capacitor, but in a chain the load is the input of a gate that wakes at nearly the same time. At the typical corner the first ``th23m_1`` of the chain, with C high, peaked at 0.1765 VDD with 0.0966 ns SLEEP edges, where the lone gate peaks at 0.1217 VDD with the same edge on 2.29 fF. With 0.3294 ns edges, the lone gate's worst slew, the chain peaked at 0.194 VDD (typ) and 0.182 VDD (slow), against 0.144 and 0.131 VDD for the lone gate. The chain first swept its skew at 0.0966 ns only, so it missed its own worst slew.
     - high
     - ``wake_chain`` sweeps the SLEEP slew over the three middle points of the grid (0.0966, 0.3294 and 1.263 ns), which bracket the lone gate's worst, as well as the skew. ``wake_chain_slews`` holds the count. Every peak stays under 0.3 VDD, so no cell changes.
     - ``wake_chain_peak`` and ``wake_chain_slews`` of ``signoff run signoff/central.toml``; ``tests/test_chain.py::test_sleep_slews_are_the_middle_of_the_grid``
   * - F16
     - A hand estimate of the capacitance on SLEEP of ``th23m_1`` that takes the drawn gate length (0.13 um) times Cox counts 5.93 fF of gate, and the measured SLEEP charge comes to 0.52 of it. A hand check in that form would fail a correct bench by a factor near 2.
     - medium
     - The hand check takes the charged channel length of the kit's PSP cards (L plus LVAR less twice LAP plus DLQ, 0.037 um for the lv NMOS and 0.025 um for the lv PMOS) and the overlap capacitance apart. It then gives 4.34 fF, and the measured 4.51 fC is 0.87 of C times VDD.
     - ``tests/test_energy.py::test_sleep_charge_against_its_capacitance``, held to 0.7 to 1.4
   * - F17
     - The two leakage routes read the same models at the same operating point, so they agree to 1e-4% or better in every state and corner. The ``route_gap_pct`` rows confirm the bookkeeping of the device route (each VDD terminal once, junction geometry carried over) and cannot show a fault of the models.
     - medium
     - None to the benches. The study says what the gap shows, and the hand check of ``tests/test_leakage.py`` ties the device route to the off current of a lone device.
     - ``tests/test_leakage.py::test_inverter_leakage_by_hand``; the leakage section of ``docs/study.md``
   * - F18
     - Every X of the Liberty claimed the grid's last load, 0.3 pF, as ``max_capacitance``, while a sleep-gated X rises in about 8 ns at 0.3 pF at the slow corner against a ``max_transition`` of 2.5074 ns.
     - medium
     - Each output's ``max_capacitance`` is the load at which its slowest transition over every arc and input slew reaches 2.5074 ns at the slow corner, read linearly between grid loads: 0.05305 pF for ``th22m_1`` and 0.05296 pF for ``th23m_1``. The static cells stay under the limit across the grid and keep 0.3 pF.
     - ``tests/test_characterise.py::test_max_capacitance_of_th23m_1_against_a_linear_read_of_the_slow_grid`` and the tests just under and just over a grid point, and with unequal corners and arcs in both orders
   * - F19
     - A fault drawn at random (seed 20261225) removed ``MP2`` of ``th22m_1``, the PMOS that holds the header's source at VDD in sleep, from its CDL and plan, and every check of ``signoff/central.toml`` still passed.
     - medium
     - None. The header sweep measured the device on the extracted cells with and without it. Without it the worst wake peak of ``th22m_1`` rises from 0.104 to 0.123 VDD (``th23m_1``: 0.144 to 0.219 VDD), ``ns`` sits 27 to 47 mV below VDD in a DATA sleep, and that sleep draws 28 to 55% less. No limit is crossed, so no spec row can fail without it. The device stays for its margin on the wake limit, and the miss stays listed.
     - ``docs/sweep/keeper.csv`` of ``make sweep``; the row ``thstudy:faults:header_keeper_removed`` of signoff/pending; unit tests ``tests/test_keeper.py``
   * - F20
     - The CDLs of ``th22m_1`` and ``th23m_1`` said the keeper never fights the first stage when awake. When a cell wakes in DATA, X is still low, so the keeper feeds ``xb`` through the header against the pull-down, and that wake is 14 to 39 ps slower with it.
     - medium
     - The comment in both CDLs now names the exception. The circuit is unchanged.
     - ``data_wake_x_rise_ps`` in ``docs/sweep/keeper.csv`` of ``make sweep``
   * - F21
     - On a schematic with no wiring, the output NMOS on SLEEP pulls X through half VDD before a slow SLEEP ramp reaches half VDD, and the characteriser refuses the negative delay, so the full grid cannot be run on a schematic point.
     - medium
     - The sweep runs each arc at the one grid point of the table (0.0966 ns, 23.4 fF) on every side state and keeps the slowest, on drawn and schematic points alike. The Liberty of the committed cells is not affected, because their extracted wiring keeps every SLEEP delay positive.
     - ``make sweep``; unit tests ``tests/test_sweep.py::test_the_slowest_side_is_kept`` in both orders and ``test_a_side_without_a_delay_fails``
   * - F22
     - The row's gate columns hold only 0.13 um gates, so a 0.25 or 0.50 um header could not be drawn.
     - medium
     - A plan places a long device over two gate columns with ``~`` between them, up to 0.65 um (Gat.d to a wider neighbour's diffusion binds), and the search keeps it whole.
     - ``drc`` and ``lvs`` of ``th23m_1_l0p25`` and ``th23m_1_l0p50`` in ``make sweep``; ``tests/test_long_gate.py``
   * - F23
     - A single 0.80 um ``sg13_hv_pmos`` header does not fit the row: NW.c1 (0.62 um), TGO.b (0.27 um to the VDD tie) and TGO.a (0.27 um) leave 0.72 um of diffusion at most. The kit's main deck checks none of the thick-oxide rules, which only its maximal deck holds.
     - medium
     - The thick header is two 0.40 um fingers in a band of the row template (``[thick_oxide]``, y 2.37 to 2.77 um) under a ThickGateOx box, and the plan check refuses thin diffusion or gates nearer the box than TGO.b and TGO.d. ``signoff``'s ``drc`` runs the maximal deck as well (its ``extra`` pass), and a run of the kit's maximal deck alone on ``th23m_1_hv`` was clean too.
     - ``drc`` and ``lvs`` of ``th23m_1_hv`` in ``make sweep`` (21 sites); ``tests/test_thick_gate.py``
   * - F24
     - The committed order of ``th22m_1`` does not close with a 0.50 um header.
     - medium
     - A point whose derived plan does not close is drawn from a searched order, with the committed plan's search settings. ``th22m_1_w0p50`` came out at 9 sites, one fewer than the committed cell.
     - ``drc`` and ``lvs`` of ``th22m_1_w0p50`` in ``make sweep``
   * - F25
     - The energy bench stops when X moves on wake, so the points that fail the wake limit badly (``th23m_1_l0p50`` at the typical corner, ``th23m_1_hv`` at both) have no energy figure.
     - medium
     - None needed for the choice: those points fail the wake limit and take no part. The table shows the figure as missing with the reason, and a point within the limit with a figure missing stops the choice.
     - ``tests/test_sweep.py::test_a_missing_or_garbled_figure_stops_the_choice``
   * - F26
     - The LEF writer gives every gate area ``ANTENNAMODEL OXIDE1``, so the LEF of ``th23m_1_hv`` counts the thick fingers' gate area on SLEEP as thin oxide.
     - medium
     - None yet. The sweep's LEFs are read only by its ``drc`` and ``lvs`` run, and no cell of the library has a thick device.
     - not built yet; its row ``thstudy:views:thick_antenna`` stands in signoff/pending
   * - U3
     - The chosen 0.50 um header was the narrowest width the header sweep drew, and the product and the sleeping current still fell toward narrower headers, so an untried point could beat the rule.
     - high
     - 0.32 and 0.40 um headers were drawn, checked and measured, and the rule applied again over every point. Both have lower products (54.80 and 53.69 fJ ns against 57.02) but fail the chain (0.344 to 0.354 and 0.305 VDD), so 0.50 um is the narrowest header the chain allows and stands.
     - ``docs/sweep/header.md`` of ``make sweep`` on d4666b4; ``drc`` and ``lvs`` of ``th23m_1_w0p32`` and ``th23m_1_w0p40`` in that run
   * - F27
     - Three headers that meet the wake limit alone fail the chain with the point as first gate: 0.40 um (0.305 VDD), 0.32 um (0.344 and 0.354 VDD) and the 0.25 um length (0.306 VDD). The header sweep's rule held only the wake peak, so it would have let the narrow headers take part.
     - high
     - Rule 1 of the choice also holds the entry peak and the chain's worst peak to 0.3 VDD at both corners and allows no receiver flip. The rule was changed from the work item's statement after seven exploratory points had been read and before the full run. It leaves out ``th23m_1_l0p25``, which took part in the first header sweep, and does not move the choice.
     - ``make sweep`` on d4666b4; unit tests ``tests/test_sweep.py::test_entry_peak_at_the_limit`` (0.299 and 0.301 VDD at each corner) and ``test_chain_peak_and_receiver_flips_leave_a_point_out``
   * - F28
     - The sweep's chain puts the point first and the committed cells after it. With the redrawn cells in every place, the first gate peaks at 0.297 VDD at the typical corner against 0.272 VDD in the sweep, 0.003 VDD under the limit.
     - medium
     - None to the design: the limit is met. The study states the margin, and a later sleep-gated function that copies this design is the first gate of a chain of its own (U5).
     - ``spec:wake_chain_peak`` of ``signoff run signoff/central.toml`` at both corners (0.2972 and 0.2825 VDD)
   * - F29
     - Every late-woken thin-oxide point meets every limit with a wide margin but costs 26 to 32% more energy per cycle, eight transistors and 31% more area, and sleeps at 423 to 565 pA at the slow corner against 316 pA, so none comes within 10% of the chosen product.
     - medium
     - None: the committed output stage stays, and the study gives the figures and why. The delay element's wake-edge devices are stacks of two at the least contacted widths, as the CDL that the sweep writes says.
     - ``docs/sweep/stage.md`` of ``make sweep`` on d4666b4; hand check ``tests/test_delay.py::test_delay_element_against_its_charge_over_its_drive`` at both corners (1.30 and 1.13 times C x VDD / I); ``tests/test_sweep.py::test_a_late_point_without_its_delay_element_is_refused``
   * - F30
     - The thick-oxide header woken late still fails the wake limit (0.58 to 0.88 VDD), because the delay element wakes the stage 200 to 330 ps after SLEEP falls while the thick header recovers ``xb`` in 780 to 1410 ps. Its sleeping current at the slow corner rises from 142 to 280 pA with the delay element and a 0.50 um pull-up.
     - medium
     - None: the point is a study row beyond the brief and the choice refuses it. A delay about four times longer was not drawn.
     - ``docs/sweep/stage.md``; unit test ``tests/test_sweep.py::test_a_thick_oxide_header_is_refused``
   * - F31
     - The derived plan of ``th23m_1_st2_o0p50_late`` did not close with the committed spare columns (``SLEEP`` and ``sn`` clashed after 100 passes).
     - medium
     - A derived plan that does not close is tried again with a fixed list of spare columns and negotiations before a search; the point closed with no spares and three negotiations. Late-woken and thick-oxide points are never searched, because the search knows neither.
     - ``drc`` and ``lvs`` of ``th23m_1_st2_o0p50_late`` in ``make sweep`` on d4666b4
   * - F32
     - Written from the redrawn 0.50 um header, the thick-oxide study point would split into two 0.25 um fingers, under the kit's least ``sg13_hv_pmos`` width of 0.30 um.
     - medium
     - The thick point keeps the width it was first drawn at, two 0.40 um fingers, whatever the committed header.
     - unit test ``tests/test_sweep.py::test_the_thick_header_is_two_hv_fingers_in_the_band``
   * - F33
     - The redrawn ``th22m_1`` plan puts its output stage in the middle of the row, so the sweep's late-woken plan, which replaces the output stage at the left end, cannot be derived from it.
     - medium
     - None needed now: no late-woken stage was chosen. The derivation refuses such a plan instead of drawing a wrong one.
     - unit test ``tests/test_sweep.py::test_the_redrawn_th22m_1_plan_has_no_output_stage_at_its_left_end``
   * - U5
     - A sleep-gated function that is never the first gate of a chain could peak past 0.3 VDD in the demonstrator, although it meets the limit alone.
     - high
     - Each sleep-gated function is the first gate of a chain in its worst false state, added with the cell. The library configuration's chain starts chain A with ``th44m_1`` (B, C and D high) and chain B with ``th22m_1`` (B high), with the central chain's slews, skews and receivers. The central chain keeps ``th23m_1``.
     - ``spec:wake_chain_library_peak`` and ``wake_chain_library_flips`` of ``signoff run signoff/library.toml`` at both corners (0.242 and 0.249 VDD, no flip)
   * - U6
     - The generator's test cases were in no configuration, so nothing in CI would draw them.
     - medium
     - ``DRAWN_CELLS`` of the Makefile draws ``th24comp_1``, ``thand0_1``, ``thxor0_1`` and ``thand0m_1`` (GDS and LEF, no models or views) in ``make all``, and ``signoff/drawn.toml`` holds them. Their other checks stand in ``signoff/pending``.
     - ``signoff run signoff/drawn.toml --only drc,lvs`` in ``make test``, which passes for all four
   * - U7
     - The router orders nets by name, so the ``thand0_1`` plan rebuilt with A and B exchanged might not close, and the layout fault's build would crash instead of failing LVS.
     - high
     - ``thstudy search --exchange A B`` keeps only orders that close both ways. The first order that closed without it failed with A and B exchanged (six nets clashing), and the committed plan was searched with it.
     - unit test ``tests/test_cells.py::test_thand0_plan_closes_with_a_and_b_exchanged`` builds both; ``tests/test_search.py::test_an_order_that_fails_exchanged_is_open``
   * - U8
     - Chains and benches run twice overrun the library sign-off's 20 minutes.
     - medium
     - Every bench runs in one configuration: the central benches in ``central.toml``, those of the TH44 pair in ``library.toml``. The library chain carries two different functions.
     - the library sign-off's seconds on two cores in the closing note of the TH44 step, and ``thstudy:budget:library_signoff`` in ``signoff/pending``
   * - F34
     - The plain static TH44, with separate Go-to-NULL, Hold-NULL, Go-to-DATA and Hold-DATA networks, had no closing order, because each input gates four devices in two gate columns and the Hold nodes join five devices.
     - high
     - The static four-input cells share devices between blocks, with the function exactly the static NCL gate's, so that each input gates as many devices in each network, and the order search has a method (``--method paired``) that walks the PMOS row and follows it in the NMOS row gate by gate. ``th44_1`` closed in 5 s at 12 sites (15 sites once its pins were kept clear, F39), and the three other static cells closed at 13 to 15 sites.
     - ``drc`` and ``lvs`` of ``signoff run signoff/library.toml`` and ``signoff/drawn.toml``; unit tests ``tests/test_schematics.py`` (every first stage against its set function, in every input state and stored X) and ``tests/test_search.py::test_paired_columns_share_a_gate_wherever_both_rows_have_a_device``
   * - F35
     - Two Via1 cuts of one net were drawn 0.15 to 0.20 um apart in ``th24comp_1`` and ``thand0_1``, under V1.b (0.22 um), and one pair merged under V1.a. The router spaces the landings of different nets only.
     - high
     - A drawn layout whose cuts of one net break V1.b is routed again with those nodes made dearer, as a same-net gap that cannot be filled is. No committed cell had such a pair, so their layouts are unchanged.
     - unit test ``tests/test_cells.py::test_via1_cuts_of_one_net_keep_v1b`` (0.20 um fails, 0.235 um passes); ``drc`` of ``signoff/drawn.toml``
   * - F36
     - The rise of ``th44m_1`` at the slow corner had not settled within 0.2% of VDD by the end of the characterisation run, so the characteriser stopped.
     - medium
     - An arc whose X has not settled is run again with tails twice and four times as long. The central cells settle in the first run, so their Liberty is unchanged.
     - unit tests ``tests/test_characterise.py::test_an_unsettled_arc_runs_again_with_longer_tails`` and ``test_an_arc_that_never_settles_fails``; ``rebuilt`` of ``signoff run signoff/central.toml``
   * - F37
     - ``th44m_1`` rises 1.40 to 1.51 times slower than ``th23m_1``, because its keeper and header feed ``xb`` against a pull-down four devices deep until X turns the keeper off.
     - medium
     - None yet: the pull-down was drawn at the central cells' 0.54 um and was not swept. The study gives the figure.
     - ``arcs`` of ``signoff run signoff/library.toml``; ``docs/study.md``, section "Four-input pair"
   * - F38
     - The best paired orders of ``thxor0_1`` route badly: with seed 1 and one negotiation each, 81 attempts (orders with their spare-column settings) ended with nets clashing.
     - medium
     - The plan was searched with seed 2 and two more negotiations (``--retries 2``), and its first attempt closed in 26 s. Redrawn with its pins kept clear (F39), it closed from seed 3 in 357 s on two workers. The seed and settings are in the plan. ``th24comp_1``, redrawn after F35, was searched the same way.
     - ``drc`` and ``lvs`` of ``signoff/drawn.toml``
   * - F39
     - The library block's global route stopped on DRT-0073, no access point for X of two ``th44_1`` instances. A probe of OpenROAD's ``pin_access`` with each cell alone at the seven phases between 0.48 um sites and 0.42 um Metal2 tracks, in four orientations, found ``th44_1`` X without access at 16 of 28 placements and A at 4, ``th24comp_1`` A and B at all 28, ``thand0_1`` C at 12 and D at all 28, and ``thxor0_1`` B at 16. The cells' own Metal2 jumpers stood where a block router lands on the pin. The central cells, ``th44m_1``, ``thand0m_1`` and three kit cells had access everywhere.
     - high
     - A plan key ``pins = "clear"``, which the central plans do not set, holds Metal2 half a track pitch each side of every pin's landing during routing, so jumpers keep Mn.b from it. ``th44_1`` was searched again with it (15 sites against 12) and has access at all 28 placements. ``thxor0_1`` was searched again with it too (17 sites against 15) and has access at all 28 placements. ``th24comp_1`` and ``thand0_1`` found no such order in the time given to them, so they keep their plans until their own step, and their pending rows say so. The probe was run from scratch scripts outside the project, and is not part of CI.
     - unit tests ``tests/test_cells.py::test_jumpers_keep_clear_of_a_pins_metal2_reach`` (a jumper 0.52 um from the pin fails, 0.65 um passes) and ``test_a_pin_holds_metal2_each_side_of_its_landing``; ``routed`` of ``signoff run signoff/library.toml``

Cases from the second review of the plan
----------------------------------------

The four numbered cases below are those of the section "Second review: cases on the demonstrator and the wake glitch" in *Design review of the architecture*. The plan was changed for each, and each has its own row in the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 54 14 26

   * - No.
     - Case
     - Held for the plan
     - Entry
   * - 1
     - The pipeline has no reset and can power up deadlocked.
     - yes
     - C1, not built yet
   * - 2
     - The wake bench holds its inputs steady, but in a real stage they glitch too.
     - yes
     - C2 (with S2 and S3), not built yet
   * - 3
     - No bench runs the demonstrator, so a dead pipeline can be signed off.
     - yes
     - C3, not built yet
   * - 4
     - The wire load of the wake bench hides the worst glitch.
     - yes
     - C4, not built yet
