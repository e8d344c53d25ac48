Design review
=============

The plan was reviewed before any design work, and a second set of cases was raised later by reading the plan and the
specification. Each finding below names the failing case, how severe it is, what was done about it, and the test or
run that covers it. A finding whose part is not built yet says so and has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A ramp behind R_T cannot match an lpflow output: the ratio (t80 - t50) / (t50 - t20) of the cells spans 0.77
       to 1.45 where a ramp through an RC gives 1 to 1.95, and a step behind R_T already has too much slew at 90 fF.
     - high
     - The source is piecewise linear, v + R_T C dv/dt of each lumped-load run, and R_T is fitted per arc and input
       slew on fit nets disjoint from the held-out nets.
     - ``dewl verify nets`` (the ``nets`` bench of ``signoff run``); driver playback unit test
   * - R2
     - A held-out miss put on the pending list would let ``signoff run`` end OPEN and CI pass.
     - high
     - Accuracy gates never stand on the list; ``scripts/pending-gate.sh`` refuses such a row and CI runs it.
     - ``tests/scripts/test_pending_gate.sh`` (ctest ``pending_gate``), on copies of the committed list
   * - R3
     - The lumped table entries R, C and N were all the same circuit as L1, so ``dewl table`` could never print them.
     - high
     - Each lumped entry drops a part of the line (R keeps R alone, C keeps C alone, N keeps nothing) and is judged
       by its own pole.
     - ``test_ladder_choice.cpp`` (at R_T = 5, C_T = 1 the poles of R, C, N and L1 are 1/6, 1/10, 1/5 and 1/12,
       four different REMPs; R against C in both orders); ``dewl table`` prints R, C and N where they win
   * - R4
     - A held-out net past its driver's load limit or off the slew axis would make dewl extrapolate its tables.
     - medium
     - Tables are never extrapolated; such a net is an error naming it; the held-out set stays inside every limit.
     - held-out set unit test, and a case just past the limit that must make ``dewl net`` fail
   * - R5
     - Delays are negative for a drive-16 cell with a slow input and a light load, so a range check on delay or a
       relative midpoint test would stop characterisation.
     - medium
     - Only slews and capacitances are range-checked; refinement uses 1 % or 0.5 ps, whichever is larger.
     - not yet covered: no drive-16 cell is characterised yet (``unbuilt:drivers``)
   * - R6
     - The kit CDL named as a netlist is included as it is, and ngspice stops on its parameters.
     - medium
     - signoff and dewl use the kit's layout extracted by ``signoff extract`` (``parasitics = "c"``).
     - every ``signoff run`` in CI
   * - R7
     - Netlists that differ between dewl and signoff move a delay by 3.3 %.
     - high
     - dewl characterises the very file that ``signoff extract`` writes.
     - the ``netlist`` bench: one point through dewl's reader and on the sign-off netlist, within 0.1 %
   * - R8
     - One transient holding every grid point ran 15 to 30 times longer than planned.
     - high
     - One small transient per point inside one ngspice process per cell and step (row M2).
     - ``scripts/test.sh`` prints each step's time
   * - R9
     - The driver-netlist fault changed nothing if its build only recompiled.
     - high
     - That fault's build characterises the patched cell again.
     - its ``[[fault]]`` entry in ``signoff/dewl.toml``
   * - R10
     - Yosys's default ABC script stops on a library with no buffer.
     - medium
     - ``synth/map.sh`` maps with ABC's ``map`` script.
     - ``synth/map.sh`` on every written library in CI; ``tests/scripts/test_map.sh``
   * - R11
     - Plain CDL netlists read 12 to 17 % fast on the example net and sit 10 to 50 % from the kit's tables.
     - high
     - Characterise and sign off the extracted layout; the plain CDL is a later, second source.
     - the ``reference`` check of ``signoff run`` (kit median within 10 %)
   * - R12
     - The deconvolved source overshoots the rail, so stopping on a non-monotonic source would stop every cell.
     - high
     - The source may overshoot and is interpolated between grid loads point by point in time.
     - ``dewl verify nets``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No CI step or spec row holds the SPEF, SDF, ladder, REMP or t0.9 results, so a SPEF written in the wrong
       unit or the pi-to-L fault would pass.
     - high
     - Each of these parts comes with its own bench and spec row. The ladders, REMP and t0.9 are held by the
       ``ladders`` bench and its four rows, and the pi-to-L fault (``ladder_pi_to_l``) fails
       ``spec:ladder_delay_error``. The SPEF, SDF and OpenSTA's reading of them are held by the ``sta`` bench and
       its three rows; a SPEF in picofarads under a femtofarad unit would move ``sta.spef_rc_error_pct`` by a
       factor of 1000. What the pi-to-L fault does to the OpenSTA rows is row F11.
     - the ``ladders`` bench (``ladder_remp_error``, ``ladder_delay_error``, ``line_delay_error``,
       ``t09_coefficient_error``), the ``sta`` bench (``sta_spef_delay_error``, ``sta_sdf_delay_error``,
       ``sta_spef_rc_error``), the faults ``ladder_pi_to_l`` and ``eq1_cos_sin``, and ``test_views.cpp`` (the SPEF
       of 100 um of met1 against the technology LEF, the SDF of one net with set delays)
   * - S2
     - References that take wire R and C from dewl's own technology LEF reader would hide an error in that reader.
     - high
     - The reference decks carry their own per-micrometre R and C, worked out from the technology LEF and written in
       the verification code, never read through ``src/kit``.
     - ``dewl verify nets`` and ``dewl verify paths``; a unit test holds dewl's reader to the same hand values
   * - S3
     - Lumped entries tried first would let ``dewl ladder --rt 100 --ct 0 --tol 3%`` name C instead of a ladder,
       and leave the SPEF with no pi ladder to write.
     - medium
     - ``dewl ladder`` chooses among L, pi and T alone, and the lumped entries serve ``dewl table`` only. The SPEF
       writer takes the smallest pi ladder within ``--tol`` at both edges, never a lumped entry.
     - ``test_ladder_choice.cpp`` (``--rt 100 --ct 0 --tol 3%`` gives L1 where the table's choice gives C, and no
       lumped choice anywhere on the grid); ``test_views.cpp`` (100 um of met1 behind 4 kohm into 2 fF is written
       as a pi ladder with its resistance)

Driver model along the wire
---------------------------

The plan's single R_T per arc, edge and input slew, with Ceff matched by charge at the 50 % point, missed the
held-out nets: 3 mm of met1 behind clkinvkapwr_2 came out 5 to 6 % slow in slew, because short wires are fitted by
the cell's early, current-source-like behaviour and long resistive wires follow its late resistance. R_T and the Ceff
match level are now fitted per arc, edge and slew at knots of wire resistance (fit nets within 25 % of each other
form one knot), and a net takes values interpolated in its own wire resistance. This change was reviewed on its own
by working cases through it, with the results below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - On iso4_a_m2_2600, input falling at 200 ps, the model played back in ngspice gives a far-end slew 3.96 %
       below transistor level (budget 3 %), and dewl's own slew lies 2.97 % above that playback (budget 0.1 %), so
       the two cancel to 1.1 %. The printed source comes from the delay solve alone.
     - medium
     - Fixed by row B4 below: the playback now plays back every line solve dewl times an edge with. Before that,
       since the second receiver window (E4), the nets bench at tt read 17.9 % (driver model) and 18.7 % (line) on
       the slew of iso1_sleep_m3_175, input falling, which cancelled to 2.6 %.
     - row B4
   * - D2
     - clkinvkapwr_2 on 5300 um of met2 (35 % more resistive than the top knot, inside max_capacitance) took the
       top knot's values and missed the driver-output delay by 7.7 %.
     - medium
     - Each driver has a met2 fit net at 99.5 % of its load limit, met2 being the most resistive layer for its
       capacitance, and a wire more resistive than the top knot is an error naming the limit.
     - unit test ``a wire past the most resistive fit net is refused``; the held-out limit tests
   * - D3
     - Two held-out nets lie within 0.6 % and 7.7 % of a fit net in wire resistance (iso4_sleep_m3_1700 against the
       met1 300 um fit net), although their lengths and loads differ, so the held-out rule misses the knot axis.
     - low
     - Still open: the held-out rule does not yet cover wire resistance.
     - ``review:heldout_wire_resistance`` in ``signoff/pending``

Load pins as receivers
----------------------

The plan lumped each load pin as one fixed capacitance, the charge over its whole swing. Real inputs take their
Miller charge while their own output switches, so the charge is bunched in the middle of the swing, and the held-out
nets with several inverter loads missed (clkinv2_a_m2_450 delay 1.42 of the bound, iso1_sleep_m3_175 slew 1.67).
dewl now writes ``receiver_capacitance1`` (lower slew threshold to delay threshold) and ``receiver_capacitance2``
(delay threshold to upper slew threshold) of every input pin and edge over input slew, and times a net with two line
solves, one per window. This change was reviewed on its own by working cases through it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The tables are measured with the load cell's output on 0.5 fF. A load cell that drives a real load takes its
       Miller charge later: clkinvkapwr_2 A rising at 300 ps has a second window of 6.42 fF on 0.5 fF but 4.47 fF on
       100 fF. A path stage isobufsrc_4, 100 um of met3, clkinvkapwr_2, 2000 um of met1 misses its first far-end slew
       by 5.7 %, and eight clkinvkapwr_2 loads whose outputs carry 100 fF read 18 % slow in slew. The held-out decks
       put 2 fF on every load output, so they do not see it.
     - high
     - The receiver tables now also run over the load cell's own output load; ``dewl net --load-output`` gives it,
       and a path looks each inner pin up at the next stage's Ceff. The path stage now reads 106.66 ps against
       106.71 ps, and the fan-out 288.4 ps against 285.5 ps on 100 fF (``dewl path`` and ``dewl net`` against the review's transistor-level decks).
     - ``test_receiver.cpp`` (two-axis interpolation, lookup at the cell's own load, an ngspice integrator check)
   * - E2
     - The window loads can exceed the pin-capacitance total, so a net at 88 % of the driver's load limit
       (inputiso1p_1 A, 1030 um of met2, eight clkinvkapwr_2 loads) is refused at an intermediate guess of the
       iteration, and the refused total is not monotonic in length.
     - medium
     - Loads and lookups are held on the tables while the slew iterates, and every limit is checked once on the
       settled values; the 1030 um net now times.
     - ``test_receiver.cpp`` (a net just inside the limit with eight clkinvkapwr_2 loads times, one just past fails)
   * - E4
     - Once the nets bench gave dewl the load cells' true 2 fF output load, iso1_sleep_m3_175 (a 1.4 ns input into
       five clkinvkapwr_2 loads) missed its falling slew by 1.24 of the bound: the second window's solve reached 50 %
       53 ps later than the first, when the slow input had already strengthened the drive, so its 50-80 % part was
       13 ps short.
     - high
     - The upper window's source is built from the first window's lumped waveform up to the delay threshold, then
       charges the second window's Ceff from that crossing; the same net now reads 0.51.
     - ``dewl verify nets``; ``test_receiver.cpp`` (a slow ramp into a stepped load against an exact ladder)
   * - E3
     - OpenSTA reads the ``receiver_capacitance`` group without a warning but none of its delay calculators uses
       it, so OpenSTA with a SPEF will time the pins at their plain capacitance (3.0 % and 4.5 % from dewl on an
       eight-load net).
     - medium
     - The OpenSTA comparison holds the SPEF route to the transistor-level reference, not to dewl's own sum, with its
       own bound of 10 % (``sta_spef_delay_error``); the SPEF route's difference from dewl is printed beside it,
       stage by stage, and not gated.
     - the ``sta`` bench: ``sta.spef_delay_error_pct`` 4.63 % over 15 nets and 4 paths, both edges; the stage
       differences from dewl reach -10.75 % on inner path stages (guide, Views and OpenSTA)

First review of what landed
---------------------------

The first cells were then tried as a new user would, on a clean clone with an empty HOME. Each repair below names the
case that showed the fault and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ``bash scripts/example.sh`` printed about 120 ``char: miss`` lines and one line per refinement candidate and
       per fit slew before the answer, so the net's figures were a long scroll away.
     - low
     - ``dewl char`` prints one line per step with the points or runs done, the total and the time so far, refreshed
       on a terminal and printed at most every 10 s elsewhere. The remaining predicted misses go to ``misses.txt``,
       worst first, with one terminal line giving their count and the worst ratio to its bound; the other detail
       lines go to ``char.log``.
     - ``test_progress.cpp``; one ``bash scripts/example.sh`` on a terminal printed 40 lines
   * - F2
     - ``dewl net --driver sky130_fd_sc_hd__lpflow_isobufsrc_8`` said ``unknown cell``, although the kit has it.
     - low
     - A cell of dewl's catalogue that the library folder lacks is named as not characterised there, with the
       ``dewl char`` command that adds it (after ``signoff extract`` when its netlist is missing); a kit cell outside
       the catalogue, such as isobufsrc_8, is named as one dewl cannot characterise yet; a name the kit does not
       have stays an unknown cell.
     - ``test_missing_cell.cpp`` (``dewl net`` and ``dewl path`` on a folder without inputiso1p_1, on isobufsrc_8 and
       on ``nokit_inv_1``)
   * - F3
     - ``timing/receiver.hpp`` and ``views/liberty.hpp`` included ``char/model.hpp``, and ``views/drivers.hpp``
       included ``timing/``, so the folders had no order in which each built only on those beneath it.
     - low
     - The cell and driver model types moved to ``src/model/``. The folders are ordered in ``CMakeLists.txt``
       (util, line, ladder, spice, kit, model, views, timing, char, verify, cli), and a script refuses an include
       that runs upward, an unknown folder or a garbled include line.
     - ctest ``include_order`` on the tree and ``include_order_refusals`` (24 planted cases on copies); the unit
       tests unchanged, and ``dewl net`` and ``dewl path`` output byte-identical to e464ea3
   * - F4
     - Test fixtures were copied between test files, and the ``femto`` formatter and the timing options of
       ``dewl net`` and ``dewl path`` were written twice.
     - low
     - One shared test header, one ``femto`` in ``util/units``, one registration of the timing options.
     - ``duplicates --change`` lists no pair added by the change; the remaining whole-tree pairs are shape only
   * - F5 (D3)
     - The held-out rule held length and total load apart from the fit nets but not wire resistance, the axis the
       driver model is interpolated on. ``iso4_sleep_m3_1700`` lies 0.6 % below the met1 300 um fit net.
     - low
     - A held-out wire must lie at least 10 % from every knot of its driver, counting both the model's stored knots
       and every fit net's wire. A net kept near a knot on purpose is marked ``near`` in the case file, must lie
       within 10 % of one, and is timed, reported and gated like the others. Five nets were added, so 24 of the 29
       held-out nets lie apart from every knot; five are marked near, ``iso4_sleep_m3_1700`` among them. One added
       net, ``iso1_sleep_m3_950``, first had seven isobufsrc_4 loads, a total of 98.1 fF, 5.4 % below the 103.7 fF of
       the inputiso1p_1 met3 1200 um fit net. In the ``driver_nmos_length`` fault's build the isobufsrc_4 pins are
       29 % larger, the total came to 103.1 fF, within the rule's 1 %, and the nets bench stopped on the breach
       instead of giving a figure, so the fault was not caught (first CI run of this work). The net now has six
       loads: 95.6 fF, and 99.9 fF in the fault's build.
     - the ``[heldout]`` unit tests (9.9 % and 10.1 % from a knot on both sides, garbled marks, the count); the
       nets bench at tt on the 29 nets: ``delay_error_ratio`` 0.2104, ``slew_error_ratio`` 0.5079, no miss
   * - F7
     - The ``driver_nmos_length`` fault characterised all three cells again, although its patch touches the
       isolation buffer's netlist alone.
     - medium
     - ``dewl char`` adds cells to, or replaces them in, the library of its output folder, keeping every other cell
       exactly as its model file ``cells/CELL.json`` holds it. The fault's build characterises isobufsrc_4 alone
       into the copy's library and prints each step's time.
     - ``test_library_folder.cpp`` (a library written at once equals one built by adding a cell); two real runs
       of adding inputiso1p_1 gave files byte-identical to a full run's; ``signoff run --only faults``:
       ``driver_nmos_length`` still fails ``spec:net_delay_error`` (6.83); on two cores its build took 755 s
       against 1043 s for the three cells (two-core CI run of 4d2f4ca)
   * - P1
     - On ``iso4sleep_m3_clkinv2_m2_iso1_m1`` with a falling first input, stage 2 (clkinvkapwr_2 A rise to Y fall,
       900 um of met2) read 384.3 ps of far-end slew against 421.7 ps at transistor level, while the whole path was
       within 1.5 %. The cause is the shape of the stage's input. The far end of 1800 um of met3 behind
       isobufsrc_4 crosses 20, 50, 80, 90 and 95 % at 582.6, 969.9, 1458.0, 1754.4 and 2027.9 ps, so its 80 to
       95 % tail takes 570 ps where a ramp of the same 875.4 ps 20-80 % time ends 292 ps after its 80 % point. In
       ngspice, stage 2 driven by that far-end waveform gives 421.7 ps and driven by the ramp 387.3 ps, and dewl
       followed the ramp. No straight ramp gives both edges: in the rising case every ramp from 189 to 270 ps gives
       274.5 to 276.8 ps against 290.0 ps, because the output switches after any such ramp has ended while the real
       input still lies a few per cent from the rail. A rule that took the stage's slew from a secant of the input
       waveform brought the falling case to -3.2 % but the rising one to +6.4 %, and was not kept. These figures
       come from ngspice runs of stage 2 alone, cut from the paths bench's reference deck at tt and driven either
       by the far-end waveform saved from the whole-path run or by straight ramps (scratch decks, not committed).
     - high
     - Every arc is characterised a second time under a shaped input (the far end of an open line after a ramp of
       0.01 line time constants), and a stage takes its lumped waveforms interpolated linearly in its input's tail
       ratio (t90 - t80) / (t80 - t20), held between the ramp's 1/6 and the shaped input's 0.497. Two choices were
       made while this path was being diagnosed, so the path is not an unseen check of them: the tail is measured
       at 90 % rather than 95 % (dewl's far end of stage 1 reached 95 % 53 ps late on the rising edge, but 90 % only
       14 ps late), and the axis has the two end shapes alone. Two held-out paths were then added and run once,
       unseen: their worst stage reads 445.8 ps against 425.6 ps (+4.7 %, 0.95 of the bound), on
       ``clkinv2_m2_iso4sleep_m1_clkinv2_m3_iso1`` rising, stage 2, whose input tail as dewl handed it on (0.52,
       dewl's own figure for the far end of stage 1) lay past the shaped input's and was held there. With the shaped
       grid then thinned to every other slew and load, the two-core CI run of 4d2f4ca reads 417.2 ps on the stage
       above, ``slew_error_ratio`` 0.948 over the four paths at tt and the whole-path delay within 3.19 %. The row
       ``path_slew_error`` now bounds it.
     - the ``paths`` bench and its spec row ``path_slew_error``; unit tests of the interpolation in slew, load and
       tail ratio (off the grid on all three axes, both shape intervals, held ends), of the tail ratio against hand
       values (ramp, exponential, the line's step response), of the shaped input, of a net that moves only through
       its tail, and of the stage slew figure (both orders, just inside and past the bound, a missing stage)
   * - P2
     - The guide's *Shaped inputs* gave 0.50 to 0.52 as a weak driver's far-end tail ratio on a long wire: dewl's own
       figure. ngspice runs reported with issue 26, not run here, give at most 0.489.
     - low
     - Withdrawn.
     - none (documents)
   * - F8
     - One ``dewl net`` on the example net took 0.46 s against 9.7 s for one transistor-level ngspice run of the same
       net, a ratio of 21. About two thirds of it went to parsing ``drivers.json`` (6.1 MB) and ``lumped.json``
       (1.1 MB), both read whole for three cells, so the cost grew with every cell added.
     - medium
     - Each cell's driver model is a file of its own, ``drivers/CELL.bin``, holding the numbers as doubles with the
       lumped waveforms already worked out, and ending in a checksum. ``dewl net`` and ``dewl path`` read the driver
       files of their driving cells alone and skip every Liberty cell group they do not name. ``lumped.json`` is no
       longer kept in the library folder, whose cell model files hold the same data. On the timing side the line's
       response is prepared once per source for the many times a crossing search asks for, an R_T and wire solved a
       moment before is not solved again, and t0.9 and the Elmore delay are worked out for the printed edge alone.
       The output of ``dewl net`` on the example is byte-identical to 74b9b87's. With five paired runs pinned to one
       core, ``dewl net`` took 0.029 s (median) against 10.4 s, a ratio of 357, where 74b9b87 took 0.58 s, a ratio of
       17 (whole-process figures, session of 2026-12-20, libraries of the same three cells). The aim of 1000 is not
       reached. Of the instructions that remain (callgrind, 54.6 million), timing takes 61 % (the line's poles, 200
       solved for each R_T and C_T the Ceff and receiver iterations visit, 21 %; the crossing searches 19 %), reading
       the models 32 % (the two Liberty cell groups 13 %, the Liberty header 8 %, the technology LEF 8 %, the driver
       file 7 %), and start-up the rest.
     - ``test_driver_files.cpp`` (round trip, R_T in kilohms, cut, altered and foreign files), ``test_liberty.cpp``
       (named cells read alone, a skipped cell with braces in strings and comments, a skipped cell left open),
       ``test_net_timing.cpp`` (the prepared response against the summed one on dense and sparse sources and three
       lines), ``test_heldout.cpp`` (the models of a named driver and load), ``test_library_folder.cpp``; the
       ``rt_kohm_as_ohm`` fault on the new reader; ``bench/net_time.sh`` prints the ratio of medians in CI
   * - F9
     - Each point of a grid deck ran ``alterparam`` and then ``reset``, which reads the circuit and its model
       library again. On the isobufsrc_4 A-rising grid deck loading took 8.8 s, ten points with ``reset`` 5.0 s more,
       and the same ten points 0.19 s more with the load changed by ``alter``.
     - medium
     - Grid, refinement, shaped-input and receiver decks change the load with ``alter cload`` and the inputs with
       ``alter`` of their PWL sources, the breakpoints computed in C++ and written as the shortest text that reads
       back as the same double. The cell decks set leakage states and the load-limit pulse the same way, and the fit
       nets alter their 30 ladder sections and load once per net and the input once per slew. No deck of ``dewl
       char`` resets. On the isobufsrc_4 A-rising grid deck every crossing is identical to the deck with ``reset``;
       charges integrated over the whole run move by up to 1.6e-4, which a breakpoint moved by one unit in the last
       place does to the old deck as well. On this machine a ``reset`` costs about 0.1 s, not 0.5 s, so the grid deck
       went from 31.6 to 19.3 s and the whole run gained less than hoped. ``dewl char`` of the three cells at tt
       took 337.7 s before (74b9b87) and 294.6 s after (9b00bfe) with ``-j 8`` on 8 cores, and 917.6 s before and
       852.4 s after under ``taskset -c 0,1`` with ``-j 2`` (session of 2026-12-20, one run each, the machine
       otherwise lightly loaded). Most of the rest is the fit nets' transients (110 s of the 8-core run), about 1 s
       each. The fit of R_T and match levels fell from 33.0 to 7.2 s through the prepared line response of F8.
     - ``test_char_grid.cpp`` (a grid deck has no ``reset``, each point's ``alter`` carries its own load and the
       ramp of its own slew and edge, the shaped breakpoints); the signoff ``rebuilt`` check of the rebuilt Liberty
       against the committed sample (0 entries differ); CI
   * - F11
     - The planted pi-to-L patch changes how ``src/ladder/`` builds a pi ladder, but the SPEF writer splits each
       wire into pi sections of its own and only takes the stage count from the ladder choice, so the patch cannot
       move the SPEF's delays. Run against the OpenSTA rows, it made the pi ladders look like L ladders to the
       choice, whose REMP then stays above 3 % up to 20 stages on ``iso4_sleep_m2_2300`` (3.28 % at 20), so ``dewl
       net`` refused to write that net's SPEF and the ``sta`` bench stopped there with the reason, giving no figure.
     - low
     - The ``[[fault]]`` keeps pointing at ``spec:ladder_delay_error`` (82.7 % in the CI run of 112bb8c), which it
       moves by a figure. The OpenSTA rows fail under it only because their bench cannot run, so the fault is not
       pointed at them.
     - a run of ``dewl verify sta`` on a copy with the patch applied (session of 2026-12-20)
   * - F10
     - After F8 the planted ``rt_kohm_as_ohm`` fault (R_T read in kilohms as ohms) no longer pushed a delay past its
       bound. In its build on a clean clone of 03ff64c ``nets.delay_error_ratio`` read 0.796 and
       ``paths.delay_error_pct`` 4.01 %, while ``nets.slew_error_ratio`` read 5.69 and ``paths.slew_error_ratio``
       4.69. Before F8 the reader rebuilt every lumped waveform from its source with the misread R_T, which moved the
       delays (18.3 of the bound); now the waveforms are stored as written, and the Ceff match holds the 50 % point
       whatever R_T is, so only the shielded part of the edge, the slew, moves.
     - medium
     - None in the design, which is not made weaker to catch a fault. The ``[[fault]]`` still names
       ``spec:net_delay_error``, and the miss stands in ``signoff/pending`` as ``dewl:faults:rt_kohm_as_ohm`` with
       these figures, so the sign-off reads OPEN while it fails. A second entry, ``rt_kohm_as_ohm_ring``, names
       ``spec:ring_period_error``: while the far end's last part followed R_T, the misread R_T changed the tail ratio
       each stage hands on, and ``clkinv2_m1_3000_x3`` read 10.68 % under the patch. Since G1 the far end settles
       through the cell's own resistance, the ring's period stays within 2.67 % under the patch, and that entry
       fails as well and was listed as ``dewl:faults:rt_kohm_as_ohm_ring`` until the ring stage row of C1 caught it.
     - signoff's ``faults`` check in every CI run

Review of the ring
------------------

``dewl verify ring`` was run on the rings of ``tests/cases/rings.csv`` while ``dewl ring`` was built, and each stage
was compared as well as the period. These rows give what it showed. Their ids start with G to keep them apart from
the first review's.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - In ``clkinv2_m1_3000_x3`` (three clkinvkapwr_2, each on 3000 um of met1, at the edge of the cell's 1.5 ns
       slew axis) every rising stage read 1592.1 ps against 1491.3 ps (+6.76 %), and in your ring every stage read
       2.2 to 2.9 % long. The wire part agreed (349.8 ps against 352.8 ps, ngspice measured at the driver output),
       the cell part did not (1238.8 ps against 1138.5 ps). The cell's input is the far end of the stage before,
       whose shape dewl hands on as its tail ratio. Transistor-level decks of your ring's first stage, written for
       this review and not committed, gave these cell delays for a falling input of the ring's own 302.5 ps: a ramp
       317.8 ps, the shaped input (tail ratio 0.497) 387.7 ps, an open line's far end stretched to the ring's own
       tail ratio of 0.284, 338.0 ps, and the ring's own waveform 341.4 ps. Interpolating linearly in the tail ratio
       at 0.284 gives 342.7 ps, so the interpolation holds. The tail ratio dewl gave the far end did not: about
       0.36 in the ring against 0.284. R_T, fitted on the 50 % point and the 20-80 % slew, is larger than the
       resistance with which the cell settles the whole load near the rail, so the far end driven through it
       reached 90 % late.
     - high
     - The far end's part from the upper slew threshold to 90 % is timed from a second solve, through the cell's
       settling resistance: the time constant of its lumped waveform's 95 to 99 % part at the net's total load,
       divided by that load. Delays and 20-80 % slews keep R_T. Your ring's stages now read -0.99 % rising and
       -0.63 % falling, its period -0.815 % (was +2.57 %), ``clkinv2_m1_3000_x3`` +0.607 % (was +5.62 %), the worst
       stage slew 0.843 of the bound (was 1.58), and in the paths bench ``delay_error_pct`` 0.759 % (was 3.19 %) and
       ``slew_error_ratio`` 0.590 (was 0.948); the nets and OpenSTA figures are unchanged.
     - ``test_settling.cpp`` (that part of clkinvkapwr_2 on 800 um of met1 against ngspice: 97.8 ps against 102.0
       ps, R_T alone 117.1 ps); ``test_ring.cpp`` (a cell whose R_T is twice its waveforms' resistance settles as
       equation (2) gives for the waveforms'); the ``ring`` and ``paths`` benches in signoff sim on 5c91fa8
   * - G2
     - In ``clkinv2_long_m3_x5`` the first stage drives 4500 um of met3, 93 % of its load limit. Its far end swings
       only from 0.048 V to 1.718 V within the half period, so each edge starts short of the rail, while dewl times
       every edge from the rail. That stage reads +9.57 % falling and +4.98 % rising (after G1). dewl net on the
       same stage and input slew gives 1148.1 ps against 1144.6 ps for an ideal ramp in ngspice, so the engine
       agrees with a single net and the difference is the swing.
     - medium
     - Each stage now starts from what its edge before left on the line, with the cell's own part of that start
       (row V4 below). The stage reads +1.82 % falling and +1.16 % rising, the ring's period +0.77 % (was +2.80 %).
     - the ``ring`` bench and its rows ``ring_stage_delay_error`` and ``ring_stage_slew_error``; row V4
   * - G3
     - A ring's transistor-level run could be sized or judged by the prediction under test, and a run stopped
       before the start-up has passed would measure a cycle that is not yet periodic.
     - medium
     - The run's stop time comes from a bound of the bench's own (a fixed delay and drive resistance per cell, and
       the reference wire), 1.6 to 2.0 times the simulated period. Two rising crossings at stage 1's input are
       skipped, two whole cycles are measured, and the first and last measured cycles must agree within 0.1 %, or
       the ring is an error that names it.
     - ``test_verify_ring.cpp`` (the deck's stop inside the step limit; measured cycles 0.09 % apart read, 0.11 %
       apart refused as a start-up not passed); the ``ring`` bench, where the cycles agreed within 0.0004 %

Second review of what landed
----------------------------

What had landed was tried again as a new user would, on clean clones of 138cf2e with an empty HOME, and a random
draw of twelve new nets was run at transistor level. The rows below give each repair. Finding V2 of the plan's review
(*Design review of the architecture*, the review of the plan for the library, the corners and the ring stages) is
the drawn net of row B3, which the same kind of draw had found before.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The locked limits held only the first rows, so eleven reviewed rows stood in ``signoff/dewl.toml`` alone,
       where the library's configuration would never see them.
     - medium
     - The locked ``dewl.limits.toml`` now holds the eleven rows and ``path_stage_delay_error``, and
       ``dewl-corners.limits.toml`` the ss and ff corners of the library run. Both are copied into ``signoff/`` as
       they are, and the rows left ``signoff/dewl.toml``, so no row stands twice.
     - ``signoff lock`` (LOCK PASS) and the ``lock`` check of every ``signoff run``
   * - B2
     - Under the planted ``rt_kohm_as_ohm`` patch ``clkinv2_m2_iso4sleep_m1_clkinv2_m3_iso1`` falling reads 211.6
       ps at stage 2 against 228.6 ps at transistor level (-7.4 %, 1.49 of max(5 %, 2 ps)), while the whole path
       stays within 2.6 %. Only whole paths were gated, so the stage went unseen.
     - high
     - The paths bench times each stage alone, from its cell's input 50 % to its load pin's 50 %, prints those errors
       as a histogram with every stage past the bound named by path, stage, cell, arc and edge, and gives the worst as
       ``stage_delay_error_ratio``, which the locked row ``path_stage_delay_error`` bounds. The ``rt_kohm_as_ohm``
       entry now names that row.
     - ``test_verify.cpp`` (each stage alone, the worst in either order, early and late alike, just inside and past
       the bound, the 2 ps floor, a missing arrival); the ``paths`` bench; the ``rt_kohm_as_ohm`` fault
   * - B3 (V2)
     - isobufsrc_4 A on 290 um of met1 into six clkinvkapwr_2 A pins, a 70 ps input and the loads' outputs open, read
       a falling far-end slew of 89.6 ps against 94.4 ps (-5.06 %, 1.012 of the bound). The receiver tables were
       taken under straight ramps from a 0.5 fF output. The far end of a net spends more of its 20-80 % time past
       50 % than a ramp does (its split, 0.56 on this net against 0.5), so a load inverter's output moves further
       inside the second window: one clkinvkapwr_2 under this far end took 6.52 fF in the second window on 0.5 fF,
       under a ramp of the same slew 6.15 fF, and under the far end of an open line 6.83 fF. At an open output the
       far end's own waveform gave 6.76 fF, which the tables did not reach. These figures come from ngspice runs of
       one clkinvkapwr_2 driven by the far-end waveform saved from the net's transistor-level run, by a ramp and by
       the shaped input, at tt (scratch decks of the session of 2026-12-20, not committed).
     - high
     - The receiver tables start at an open output, and every pin and edge is characterised a second time under the
       shaped input of the driver arcs (the far end of an open line, split 0.657). A net reads its load pins
       interpolated linearly in its far end's split between the ramp's table and the shaped one, and iterates the
       split with the far-end slew. The shaped tables are kept in ``receivers/CELL.json`` beside the Liberty, which
       holds the ramp's. The drawn net now reads 91.8 ps against 94.4 ps (-2.75 %, 0.55 of the bound). The split was
       chosen while this net was diagnosed, so the net is not an unseen check of it, and linear interpolation in the
       split sits 0.38 of the way to the shape where this far end's own waveform sits 0.54 of the way, leaving the
       second window 3.6 % low. A far end whose split lies below a ramp's (a slow input into a strong driver) is
       held at the ramp's table, because no such shape is characterised.
     - the ``nets`` bench with ``drawn_iso4_a_m1_290`` and five more short wires into four or more loads, for every
       driver and pin, three of them with open outputs; ``test_receiver.cpp`` (the shaped windows at an open output
       against a second simulation, and a run that stops past the windows against the whole run of a heavy point);
       ``test_receiver_shape.cpp`` (interpolation off the grid on both axes, in the last intervals and in the split,
       held ends, the split of a ramp, an exponential and the line against hand values, garbled tables and receiver
       files)
   * - B4 (D1)
     - The driver-model playback played back the first receiver window's source alone, so its budget terms did
       not measure the model dewl times with. On ``iso1_sleep_m3_175`` the driver and line terms read 17.9 % and
       18.7 % in slew and cancelled.
     - medium
     - The bench plays back every line solve of an edge (the first window behind R_T, the second window's switched
       source, and the source behind the settling resistance), each into its own far-end load on the reference
       wire, and assembles the delay, the slew and the tail ratio from them as dewl does. In ``signoff sim`` of the
       nets bench on 3055571 the driver model terms read 1.87 % in delay and 2.75 % in slew, inside the plan's 3 %,
       and the line terms 0.001 % and 0.011 %, inside its 0.1 %.
     - ``test_budget.cpp`` (a linear driver's three parts against dewl within 0.1 %, with a lone first window,
       swapped windows and a missing settling part each missing by far more); the ``nets`` bench's budget terms
   * - B5
     - ``LumpedArc`` in the driver fit repeated the fields of ``model::DriverTable``, and the last change had added
       four more to both.
     - low
     - The fit takes and fills ``model::DriverTable`` itself; ``LumpedArc`` and its file record are gone.
     - the driver fit's unit tests; a fresh characterisation of the three cells gave a Liberty, driver model files,
       cell model files and ``misses.txt`` byte-identical to those of the commit before the change
   * - B6
     - Found by B4: with every part played back, the driver model's tail ratio reads 33.4 % off on
       ``iso1_sleep_m3_175`` rising (its 80-90 % part 167 ps in dewl against 124 ps at transistor level), where
       the line term is 0.003 %, so the settling resistance of G1 misses on that net.
     - medium
     - None yet. The tail ratio is a figure dewl hands to the next stage, and no row bounds it.
     - ``review:settling_tail`` in ``signoff/pending``; the ``nets`` bench prints the term
   * - B7
     - The shaped receiver tables and the open output (B3) took the receiver points from 338 to 910. On two cores
       they ran 322 s of the characterisation's 1200 s, and with the ``driver_nmos_length`` fault characterising
       isobufsrc_4 again, ``.ci/run`` took 64 min 16 s on two cores of commit f3bf670, past CI's 60 min.
     - high
     - Each pin and edge runs its ramp and shaped receiver points in one ngspice process, so the models load once,
       and each receiver point stops 20 steps past its second window, because a heavy output settled long after it
       at the input's fine step. The three sample cells gave a Liberty, driver model files and cell model files
       byte-identical to the earlier run's but for the Liberty's first comment, and the receiver step fell from
       140.7 s to 41.8 s on six cores.
     - ``test_receiver.cpp`` (a run that stops past the windows against the whole run of a heavy point);
       ``test_char_grid.cpp`` (a deck of mixed inputs); the two-core ``.ci/run`` of 4337637, 50 min 5 s (guide,
       Results)

Ring stages that start short of the rail
----------------------------------------

Finding V4 of the plan's review (*Design review of the architecture*) estimated that a linear remainder of the last
edge explains only half of G2. It was measured before anything was built: stage 1 of ``clkinv2_long_m3_x5`` was
simulated alone at transistor level, driven by the waveform its input took in the whole ring's run, once with the
ring's history (so its line starts where the ring leaves it) and once with the input held for 20 ns before the same
edge (so the line starts at the rail). These decks and the lumped ones below were scratch runs of the session of
2026-12-21 and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V4
     - Alone, the stage reproduced the ring's delays (1053.9 ps falling, 1078.9 ps rising). From the rail it took
       1144.9 ps and 1127.9 ps, so the unsettled start is worth 91.0 ps and 49.0 ps. dewl from the rail read 1154.8
       ps and 1132.6 ps, within 0.9 % of that, so the model from the rail holds and the start is the whole miss.
       The line's own remainder through R_T's slowest pole moves the crossings by 45.8 ps and 26.2 ps, half of it,
       as V4 estimated. The rest is the cell: clkinvkapwr_2 into a lumped 390 fF, released 47 mV or 93 mV short
       of the rail, kept 86 % (falling output) and 77 % (rising output) of its lead at input 50 % to its own 50 %
       crossing, in proportion to the lead, because a switching transistor in saturation is closer to a current
       source than to R_T.
     - medium
     - Every arc is characterised once more on every other slew and load of its grid, its output held 20 % of the
       swing short of the rail it leaves until the input ramp passes its first slew threshold, and the share p of
       that lead left where the same point's run from the rail crosses each kept level is stored with the driver
       model. A ring stage reads its line's far end and near end at that moment of its input from the same stage's
       edge before, a lap of delays earlier. The far end is then its run from the rail, plus the far end's start
       decaying through the line's slowest pole, plus the near end's start times the line's response to the source
       p + R_T Ceff dp/dt, which gives a lumped load exactly p. The starts are iterated round the ring with the
       slews. The stage now reads 1073.4 ps falling (+1.85 %) and 1090.6 ps rising (+1.09 %), of which the line's
       remainder is 45.8 ps and 26.4 ps and the cell's part 35.6 ps and 15.6 ps. Held at 10 % instead, the ring bench
       gave the same figures within 0.06 points of period error, so p is taken as linear in the start up to 20 %. A
       start past the characterised 20 %, or a next edge that begins before the far end has passed its upper slew
       threshold, is an error naming the stage. The held starts add 487 points in ten ngspice processes to the three
       sample cells (26 s on seven cores, 141 s of the two-core CI run of 19b5ec8).
     - ``test_start.cpp``: a ring of five linear stages against a second simulation of the whole ring (a ladder of
       60 pi sections a wire, stepped by backward Euler at 0.1 ps): the period within 0.07 % and every stage within
       0.75 %, where the stages timed from the rail read the period 3.1 % long, so a missing or doubled remainder
       fails, and a start past a 5 % table refused; p interpolated off the grid in both axes and in the last intervals on a table whose corners all
       differ; the start's source against p + tau dp/dt worked out by hand; starts just inside and just past the
       characterised share in both signs; garbled start tables. The ``ring`` bench.
   * - C1
     - Ring stages were reported and not gated, so a stage could miss while the period met its bound (G2), and the
       ``rt_kohm_as_ohm_ring`` fault, which moves stage delays by 10.7 % and the period by 2.7 %, was not caught.
     - high
     - The rows ``ring_stage_delay_error`` (figure ``ring.stage_delay_error_ratio``) and ``ring_stage_slew_error``
       (``ring.stage_slew_error_ratio``), each the worst stage as a share of max(5 %, 2 ps) with at most 1, stand in
       ``signoff/dewl.toml`` as the issue gave them, until the next review locks them. ``rt_kohm_as_ohm_ring``
       names the stage delay row, which it fails at 2.14 of the bound (stage 6 of ``iso4_x6_clkinv2`` falling, 341.7
       ps against 382.7 ps), while the period stays within 2.9 %.
     - the ``ring`` bench; the ``rt_kohm_as_ohm_ring`` fault; ``test_verify_ring.cpp`` (the worst stage against its
       bound and the largest start picked in either order, a missing far-end extreme refused)
   * - C2
     - One ring of the bench had a far end that does not settle, so the start model would be judged on one stage.
     - medium
     - Three rings join it: clkinvkapwr_2 on 3700, 2400 and 1200 um of met1, the same on 4000, 2400 and 1200 um
       of met2, and two inputiso1p_1 at 91 % and 92 % of their load limit closed by one clkinvkapwr_2. The heavy
       clkinvkapwr_2 stages stop at 76 % and 75 % of the load limit, because a longer wire takes the next stage's
       input past the 1.5 ns slew axis. Their far ends miss the rail by up to 6.25 % at transistor level.
     - the ``ring`` bench
   * - C3
     - Found while C1 was tested: a lumped output settling as an exponential was rebuilt with a tail twice as slow.
       The source's slope at the last kept level (99 %) came from a quadratic through the last three crossings, about
       half an exponential's, and the tail past it was built from that slope, so on 1000 um with R_T 2 kohm the far
       end's remainder 3 ns after the edge read 0.0045 where equation (2) gives 0.0025.
     - low
     - The last slope is taken from an exponential approach to the rail through the last two crossings. A lumped
       exponential's own source now reproduces it past 99 % within 1.5 % of the remainder (it read 2.7 times too much
       two time constants on). The nets and paths benches gave the same figures within 0.001 of a bound, the ring
       bench's period error 1.970 % against 1.916 % before, and the ladder ring of ``test_start.cpp`` 0.07 % against
       0.13 %. The settling tail of B6 is not this: its figure stayed at 33.4 %.
     - ``test_start.cpp`` (the ladder ring); ``test_driver_model.cpp`` (a lumped exponential's source past 99 %)

The library and its strong drives
---------------------------------

Findings V1, V3 and V5 of the plan's review (*Design review of the architecture*) concern the library run, which
characterises the library's cells beside the CI sample and signs them off with their own configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The library's configuration reaches only the locked limits, so spec rows still standing in
       ``signoff/dewl.toml`` (the ring stage rows among them) would judge the CI sample and never the library.
     - high
     - ``signoff/dewl-library.toml`` holds every spec row of ``signoff/dewl.toml`` that is not locked, as written.
     - ``test_configurations.cpp`` (the two files' unlocked rows compared; a row that differs in one value, stands
       in one file alone, has no name or is given twice is found); the library run printing every row
   * - V3
     - CI exercises no strong drive: a fixed 250 ohm floor on R_T refused isobufsrc_8 while CI passed, because the
       sample's R_T are kilohms.
     - high
     - R_T is bounded per arc and slew by the cell itself, between a tenth and ten times the resistance its lumped
       waveform shows at the load limit, and a fit that ends within a thousandth of a bound fails by name. The fit
       nets of drives 8 and 16 reach 6.3 and 12.7 kohm of wire inside their load limits. isobufsrc_16 has not joined
       the CI sample: with it and four held-out nets of its own (branch ci16, 4f7d2f4), a two-core CI run spent
       2617 s characterising, 1480 s of them on the fit nets, and was stopped at 52 min before its sign-off, so it
       cannot end within 60 minutes. The row ``review:ci_strong_drive`` stays open.
     - ``test_driver_files.cpp`` (the bounds of a linear cell against its lag's closed form; a fit just inside and
       on either bound); the library run, where every drive of isobufsrc was fitted
   * - V5
     - A load cell left out at a corner takes its nets with it, so a driver kept in the library can fall below four
       held-out nets, three layers or both pins with nothing checking it again.
     - medium
     - The nets bench leaves out by name every net that names a cell the library lacks, then every driver whose
       remaining nets fall short of four, of all three layers or of a net from each pin it has an arc from, with its
       nets, and prints both; the library report lists them.
     - ``test_heldout.cpp`` (a load left out takes a driver below four nets; a driver short of a layer or a pin; a
       missing driver)
   * - L1
     - The first fit of the four new drives refused isobufsrc_16 SLEEP rise to X fall: at every slew its short met1
       fit net (1205 um, 1076 ohm) missed by -4.0 to -4.5 % in slew. That net and met3 8020 um (1256 ohm, but 689 fF
       against 104 fF) fell within the fit's 1.25 grouping of wires, so one R_T and match level had to serve both.
     - medium
     - The short met1 fit net of isobufsrc_16 lies at 980 um (875 ohm), a knot of its own, and the fit passes. The
       same grouping then refused isobufsrc_8 SLEEP rise to X fall (met1 640 um with met3 3960 um, -3.08 % and
       -3.27 % in slew at two slews), so its short met1 fit net lies at 420 um (375 ohm), apart from met3 3960 um
       (620 ohm).
     - the library run (``fit:`` lines of ``char.log``)
   * - L2
     - The library's first sign-off stopped the nets bench before any simulation: 14 held-out nets, five of the CI
       sample's among them, shared a length or a total load within 1 % with a fit net of a new drive, or lay within
       10 % of a knot of their own driver.
     - medium
     - The new drives' fit nets and held-out nets were moved until none is within those bounds, the CI sample's nets
       unchanged; the bench's own check of the rules confirms it on every run. A faults run on 5f04604 then found
       the driver_nmos_length fault stopping the nets bench instead of failing its delays: the fault raises
       isobufsrc_4's A pin from 2.51 to about 3.1 fF, which took iso1_a_m1_900 (81.29 fF) to 82.48 fF, within 1 %
       of isobufsrc_2's met2 1040 um fit net (83.01 fF). That fit net lies at 1150 um (91.57 fF), at least 4.5 %
       from every held-out total of both sets, clean or with the isobufsrc pins 30 % larger.
     - the nets bench of the library run (breaches are printed and stop it)
   * - L3
     - The third library run (0e02810) signed off every arc and held-out net but failed the paths bench on
       isobufsrc_8 SLEEP rise to X fall driving met3 3500 um (548 ohm, 300 fF) into isobufsrc_16: far-end slew
       237.9 ps against 214.6 ps (+10.89 %, 2.18 of the bound). R_T was read between the knots of met1 420 um
       (375 ohm, 36 fF, 0.68 kohm at a 195 ps input) and met3 3960 um (620 ohm, 339 fF, 0.26 kohm), so a long
       met3 wire took a third of its R_T from a short met1 wire's small load. With R_T forced in a scratch build (not
       committed), the same stage reads 212.3 ps at 0.26 kohm and 224.3 ps at 0.32 kohm.
     - high
     - Knots are kept and read per layer family (ohms per farad within a quarter), in the log of the wire
       resistance inside a family and of the ohms per farad between families. The fits themselves did not change
       (isobufsrc_8 keeps its six knots and values); the stage now reads 218.2 ps (+1.7 %).
     - ``test_driver_wire.cpp`` (a thick wire between its own knots past a thin knot, a thin wire on its one knot,
       a wire between families in the last slew interval, families listed in either order, families of fit nets just
       inside and past a quarter); the library run of doc/library.rst
   * - L4
     - The library's per-cell median against the kit's own tables grows with the drive: 2 to 6 % for drives 1 to 4,
       10.32 % for isobufsrc_8 and 24.96 % for isobufsrc_16, dewl being faster (transitions about 47 % below the
       kit's on drive 16). A second simulation at the kit's index (2,2) shows dewl's decks agree with hand-written
       ones on the C-only extraction within 0.4 ps, the kit's plain netlist is faster still, and a resistive
       extraction of the layout (not a project netlist) comes within 2 to 14 % of the kit on drive 16. The gap is
       the output stage's wiring resistance, which the C-only netlist that dewl characterises and signoff
       re-simulates leaves out.
     - medium
     - Not mended: signoff re-simulates the C-only extraction, so characterising another netlist would break the
       arcs check's agreement. The whole library's median (7.55 % in the third run) stays inside its 10 % bound, and
       the wider drives of clkbufkapwr and clkinvkapwr will add to it.
     - a scratch comparison of one point on the plain, C-only and resistive netlists (not committed); the library
       report's per-cell medians

Fewer model loads
-----------------

Every ngspice process loads the kit's models, about 9 s of one core, and the three sample cells took 93 processes
at tt. Each step of a cell now runs in one process where the cores allow it (guide, *Characterisation*, Processes).
Working that change through gave the rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A deck of a whole cell's grid ran far longer than its decks of one arc and edge together. ngspice keeps the
       plot of every transient, and each plot kept slows the runs after it: the 121 grid points of inputiso1p_1 A
       rise took 19 s of CPU in one process, and run four times in one process 80 s, against 38 s with each plot
       destroyed.
     - high
     - Every point of a characterisation or fit-net deck ends with ``destroy all`` once it is measured. The figures
       are identical to those of a deck that keeps its plots.
     - the two-core runs of the guide's Processes table
   * - M2
     - On two cores, one process per cell and step leaves a core idle while the largest cell runs: the grids of
       isobufsrc_4 alone take about as long as those of the two other cells together.
     - high
     - A step's processes are planned per cell from each point's run over its maximum step and the model load, and
       the costliest is split while that shortens the step's estimated time, never below one arc and input edge.
     - ``test_char_processes.cpp`` (a split that pays and one that does not, a cell split in either order, a
       plateau that needs two splits, never more processes than units, bad input); the two-core runs
   * - M3
     - The held starts hold the output short of its rail by ``.ic``, which ``alter`` cannot change, so one deck
       cannot hold a cell's rising and falling outputs.
     - low
     - The held starts run once per cell and output edge, and a held-start deck given both edges is refused.
     - ``test_char_grid.cpp`` (a held-start deck of one output edge, and one of two refused)
   * - M4
     - A fit-net deck of two arcs must drive each side input from a source of its own, where a deck of one arc tied
       it to a supply. The far-end times moved by up to 3.1e-4, and R_T at a knot by up to 0.96 %.
     - low
     - Kept: the old decks with the side input on its own source give the new times exactly, and tightening
       ``reltol`` from 1e-3 to 1e-4 moves the old decks' times by as much, so this is ngspice's integration error,
       which the fit enlarges. The characterisation decks already drove every side input from its own source and
       give identical tables.
     - the comparison of the guide's Processes section; ``test_char_processes.cpp`` (a fit-net log of two arcs read
       back to each arc, and a missing, stray or garbled line)
