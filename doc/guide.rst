dewl user guide
===============

dewl treats a metal run between two cells as a distributed RC line of total resistance R and capacitance C, driven
through a resistance R_T and loaded by C_T. The method is that of *Methods for Analyzing a Word Line Delay and Their
Applications* (1982). The driving cell is modelled by the paper's R_T behind a source waveform, and both are fitted
to dewl's own ngspice runs of the cell's extracted layout. Every number dewl prints about a cell comes from those
runs; no table is taken from the kit's shipped Liberty files, which dewl reads only for their header.

The line
--------

With s' = sCR, R_T = R_L/R and C_T = C_L/C, the far-end transfer function of section 2 of the paper, equation (1),
has on the negative real axis (s' = -x^2) the real denominator

    D(x) = (1 - R_T C_T x^2) cos x - (R_T + C_T) x sin x

whose roots give the poles sigma_k = x_k^2. Each root lies in its own interval of pi/2, so dewl brackets it, checks
the sign change and refines it by Brent's method to a relative 1e-12. The residues come from the derivative of D,
taken analytically. The step response is the Heaviside expansion of equation (2), summed over 200 poles and over
more where t is small, and the ramp response is its integral in closed form. A piecewise-linear source is a sum of
ramps. The near-end voltage and the charge drawn by the line have the same poles with their own residues.

``dewl pole --rt 0.1 --ct 0.5`` prints sigma1 and C1 (1.01000761416 and -1.18093546785), and ``--poles N`` the
first N poles and residues. At R_T = C_T = 0 the unit tests hold sigma1 = pi^2/4 and C1 = -4/pi to 1e-9.

dewl prints t0.9 both from the exact line and from equation (4), t0.9 = CR [1.02 + 2.21 (R_T + C_T + R_T C_T)], and
the Elmore delay CR (R_T + R_T C_T + 1/2 + C_T).

Ladders and the paper's table
-----------------------------

A circuit simulator cannot take the distributed line as it is, so the line is replaced by a lumped ladder, and the
paper measures how good a ladder is by the relative error of its smallest pole against that of equation (1), REMP.
``dewl ladder`` names the simplest ladder whose REMP lies within a tolerance:

    build/dewl ladder --rt 0.1 --ct 0 --tol 3%

It tries one stage upward, and within a stage count an L, then a pi, then a T ladder, so a pi ladder is named
wherever a pi and a T ladder of the same size both qualify, as the paper does to save nodes. It prints the REMP with
its sign (positive for a ladder faster than the line), the ladder's node count and, beyond the paper, the ladder's
50 % and 90 % step-response times beside the line's, so that you can see what the REMP means in delay. For the
example above that is pi2 at -2.79 % with three nodes, 0.4515 CR against 0.4534 CR at 50 % and 1.2630 CR against
1.2418 CR at 90 %. Past 20 stages the command stops and names the best REMP it found. Only ladders are candidates,
so ``--rt 100 --ct 0 --tol 3%`` names L1. With ``--spice FILE`` and the run's ``--layer`` and ``--length`` (or its
``--r`` and ``--c``) the chosen ladder is written as ``.subckt dewl_pi2 near far``, which you can place in a deck of
your own between the driver and the load. R_T and C_T stay outside it.

``dewl table --tol 10%`` (and ``--tol 3%``) prints the choice over the paper's grid of R_T and C_T (0, 0.01, 0.1,
0.2, 0.5, 1, 2, 5, 10, 20, 50 and 100 on each axis) with the paper's entry of table 1 (section 2) beside each of
dewl's. Here the paper's lumped entries are candidates too, each judged by its own pole: N keeps neither the line's
resistance nor its capacitance (R_T into C_T), R keeps its resistance alone (R_T + R into C_T), and C its
capacitance alone (R_T into C + C_T). They are tried first, N, then R and C with the smaller REMP first, and then
the ladders. The paper's entries come from ``tests/fixtures/paper_table1.txt``, which
``tests/fixtures/extract_paper_table.sh`` extracts from the reference copy of the paper with the recognised text
unchanged. The command also prints the paper's three-stage claims as dewl computes them at R_T = C_T = 0 (L3
-27.76 %, pi3 and T3 -2.26 %, against the paper's about 30 % and 2.3 %), a histogram of the REMPs of its choices, and
equation (4) refitted.

The recognised table has 13 entries in each row under a heading of 12 R_T values and the two axis labels, with the
label R_T standing between 0.5 and 1. dewl aligns the heading's tokens one for one with a row's entries, drops the
labels, and leaves out the column under the label R_T, which has no value. The comparison says so, names the two
entries recognised as a bare ``P`` (no stage count) in part a, and prints how many entries would agree had each
other column been the one left out.

The figures below come from ``dewl table --tol 10%`` and ``--tol 3%`` on the branch that added the command, in the
session of 2026-12-20.

.. list-table::
   :header-rows: 1

   * - tolerance
     - agreements
     - disagreements
     - the paper's entry past the tolerance by dewl's REMP
     - best agreement with another column left out
   * - 10 %
     - 126 of 142 readable entries
     - 16
     - 12
     - 134, leaving out the 10th recognised entry of each row
   * - 3 %
     - 114 of 144
     - 30
     - 30
     - 124, leaving out the 11th, 12th or 13th

Every disagreement is listed with both REMPs, and each falls in one of three groups:

* The paper's entry would miss its own tolerance by dewl's REMP. At 10 % these are 12 entries, eight of them in the
  columns R_T = 2 and 5 (C at R_T = 2, C_T = 0.01 to 0.5 gives REMPs of 17 to 25 %), where the paper's choices fit
  the next column to the right: leaving out an entry further right than the label raises the agreements, so the
  recognised rows most likely hold one entry too many there rather than under the label. Of the other four, three
  are N (R_T = 50 and 100 at C_T = 10, and R_T = C_T = 20, with REMPs of +10.01 to +12.01 %) and one is R at R_T = 1,
  C_T = 5 (+11.85 %), where dewl names L1.
* Both lie within the tolerance and dewl tries its own entry first: none at either tolerance.
* R and C both lie within and dewl takes the smaller REMP: four at 10 % (R_T = 10 with C_T = 10 to 100), where the
  paper took C. At R_T = C_T the two have equal REMPs, since (R_T + 1) C_T = R_T (1 + C_T) there, and dewl takes R.

At 3 % all 30 of the paper's entries that differ lie past 3 % by dewl's REMP, by 0.0002 percentage points (N at
R_T = 100, C_T = 50 and at R_T = 50, C_T = 100, +3.0002 %, so on the boundary to the paper's rounding) to 5.46 points
(C at R_T = 10, C_T = 5, +8.46 %). Nine of them lie in the column R_T = 10, where the paper names C in eight and R
in one, and dewl pi1 or L1.

Equation (4) was refitted by least squares of its relative error against dewl's own t0.9 of equation (1), each of
the 36 grid points with R_T and C_T at most 1 weighted alike:

.. list-table::
   :header-rows: 1

   * - coefficients
     - a
     - b
     - worst error, R_T and C_T at most 1
     - worst error elsewhere on the grid (108 points)
   * - the paper's
     - 1.02
     - 2.21
     - +1.12 % at R_T = C_T = 0.2
     - -4.02 % at R_T = C_T = 100
   * - refitted
     - 1.0206
     - 2.2128
     - +1.22 % at R_T = C_T = 0.2
     - -3.90 % at R_T = C_T = 100

The paper claims 1.1 % and 4 %. Its coefficients hold within 0.02 percentage points of its claims on this grid, and
the refit, which weights the 36 points alike rather than bounding the worst, trades a slightly larger worst error in
the region for a smaller one outside it. These figures are compared, not gated.

Characterisation
----------------

``dewl char`` characterises cells at one corner into a Liberty file and a driver model file per cell:

    build/dewl char --cells sky130_fd_sc_hd__lpflow_isobufsrc_4,sky130_fd_sc_hd__lpflow_inputiso1p_1,\
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --corner tt --netlist-dir build/extracted --out build/lib/tt -j 8

The netlists are the kit's layouts extracted with wiring capacitance by ``signoff extract``, the very files that
signoff simulates. ``scripts/characterise.sh`` runs both steps, with one ngspice process per core, or as many as
``DEWL_JOBS`` gives when you set it, and ``-j`` sets how many processes run at once. One ngspice process runs a whole
step of a cell (see Processes below), with one small transient per point in a ``.control`` loop. The input is a
straight ramp whose 20-80 % time is the table's slew, and the thresholds are read from the kit's Liberty header of
the corner.

.. list-table::
   :header-rows: 1

   * - quantity
     - how it is found
   * - load limit (``max_capacitance``)
     - an 8-run bisection for the load at which the output slew reaches 1.5 ns at the slowest input, checked again
       on every edge of the finished grid
   * - delay and transition tables
     - 11 slews from 5 ps to 1.5 ns by 11 loads from 0.5 fF to the load limit, then up to two rounds of refinement
   * - pin capacitance
     - the driving source's charge over the swing, at the base slew nearest 100 ps and the smallest load
   * - leakage
     - operating points at every input state, with gmin set to 1e-15 so that the devices' own leakage is measured
   * - internal power
     - energy from the supplies less leakage and the load's C V^2 where the supply charges it
   * - held starts
     - every other slew and load of the final grid again, the output held 20 % of the swing short of the rail it
       leaves until the input ramp passes its first slew threshold, and sampled where the same point's run from the
       rail crosses each kept level (see Rings)

A table gains breakpoints where its second differences predict that bilinear interpolation misses by more than 1 %
or 0.5 ps, whichever is larger. Predicted misses are simulated at up to four midpoints per table, and a confirmed
miss adds a breakpoint. After two rounds the remaining predictions are written to ``misses.txt`` by cell, arc and
interval, worst first, and ``dewl char`` prints their count and the worst one's ratio to its bound. Delays may be
negative for a strong cell with a slow input, so only slews and capacitances are range-checked. A run that fails, or
a measure that never triggers, stops the command with the deck's path.

While it runs, ``dewl char`` prints one line per step (limits and leakage, grids, each refinement round, shaped
inputs, held starts, receiver points, fit nets, and the fit of R_T and match levels) with the points or runs done, their total
where it is known beforehand, and the time so far. On a terminal the line is refreshed in place. Where the output is
not a terminal, as in a CI log, a line is printed every 10 s at most, and a last line gives each step's count and
time, and how many ngspice processes the step took. A failure ends the open line and prints the error, which names
the deck or the arc, below it. The lines per cell, per arc and per candidate go to the output folder:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``dewl_lpflow_tt.lib``
     - the Liberty file, whose first comment names the command that wrote it
   * - ``drivers/CELL.bin``
     - each cell's driver models, the lumped waveforms their sources give and the shaped-input waveforms (see
       below)
   * - ``cells/CELL.json``
     - each cell's whole characterised model in SI units (tables, crossings, receiver tables, leakage, area and
       limits), its corner and its remaining predicted misses
   * - ``receivers/CELL.json``
     - each input pin's receiver tables under the shaped input, with the splits of the ramp and the shape
   * - ``misses.txt``
     - the table intervals still predicted to miss after refinement, worst first
   * - ``char.log``
     - each run's lines, appended: the command, each cell's load limit and leakage, the points and time of each
       process of the grids, shaped inputs and receiver points, every refinement candidate, the receiver capacitance
       ranges, the fit nets left out and the driver fit per arc and slew, and the error that stopped a failed run
   * - ``runs/``
     - the ngspice decks and logs of every run

Processes
~~~~~~~~~

Loading the kit's models takes about 9 s of one core in every ngspice process, more than many steps spend on the
points of one arc, so one deck holds every arc and input edge of a cell. Every input pin has a PWL source of its own
(``Vin_a`` and ``Vin_sleep`` on isobufsrc_4), and before each point ``alter`` sets the load and every source: a ramp
or the shaped input on the switching pin, and a constant level on each side pin. Each point echoes its index, pin and
edge (``POINT 3 SLEEP fall``) ahead of its measures. A point that is missing from the log or echoes another pin or
edge, and a figure that is missing or garbled, stop the command with the deck and the point. A cell's fit nets share
one deck the same way, and each of their result lines names its pin, edge, slew and net. Each point's plot is
destroyed once it is measured, because every plot that ngspice keeps slows the runs after it (design review M1).

A step starts as one process per cell. Where that would leave some of the ``-j`` slots idle, the costliest process is
split in two, again and again, down to one arc and input edge a process (half of an arc's slews for the fit nets).
dewl estimates the step's time at every count of processes, each process started costliest first on the slot that
frees first, and keeps the quickest count, the smaller of two equally quick ones. A process is estimated at 8.5 s for
its model load and, for each point, its run divided by its maximum step times a time per step that grows with the
cell's transistors. The estimate only chooses the split: the three sample cells give the same files at ``-j 2`` as at
``-j 3``. The held starts run once per cell and output edge, because the output is held short of its rail by one
``.ic``, which ``alter`` cannot change. A refinement round runs the midpoints of its candidates and then the rows and
columns they add, as two decks of each process.

The table compares commit 702c69d, which ran one process per arc and input edge, with commit ed69029. The two ran
at the same time on one 8-core machine in the session of 2026-12-21, 702c69d pinned to cores 2 and 3 and ed69029 to
cores 4 and 5, while other work kept the remaining cores busy:

    taskset -c 2,3 build/dewl char --cells sky130_fd_sc_hd__lpflow_isobufsrc_4,sky130_fd_sc_hd__lpflow_inputiso1p_1,\
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --corner tt --netlist-dir build/extracted --out OUT -j 2

Each step gives its time and its ngspice processes, and the CPU time is user and system time from ``/usr/bin/time
-v``.

.. list-table:: Two cores, three sample cells at tt
   :header-rows: 1

   * - step
     - 702c69d
     - ed69029
   * - limits and leakage
     - 18.6 s, 3 processes
     - 17.5 s, 3
   * - grids
     - 104.8 s, 10
     - 66.5 s, 3
   * - refinement round 1
     - 53.2 s, 16
     - 30.5 s, 6
   * - refinement round 2
     - 50.7 s, 14
     - 27.4 s, 6
   * - shaped inputs
     - 63.2 s, 10
     - 42.9 s, 3
   * - held starts
     - 45.2 s, 10
     - 40.9 s, 6
   * - receiver points
     - 55.8 s, 10
     - 34.3 s, 3
   * - fit nets
     - 315.5 s, 20
     - 258.8 s, 8
   * - R_T and match levels
     - 15.0 s
     - 13.8 s
   * - whole run
     - 722.6 s, 93 processes
     - 533.0 s, 38 processes
   * - CPU time
     - 1401.9 s
     - 967.7 s

With the cores swapped (702c69d on 4 and 5, ed69029 on 2 and 3) and the machine more loaded, the runs took 1032.0 s
and 813.7 s, and 1949.2 and 1417.7 s of CPU. With three slots and no pinning, ``DEWL_JOBS=3 bash
scripts/characterise.sh`` took 675.0 s and 1814.9 s of CPU in 93 processes on 702c69d, and 468.4 s and 1235.4 s
of CPU in 43 processes on ed69029. Those two ran an hour and a half apart, each beside other work, so their times
compare less closely than the pinned pairs.

The Liberty file, the cell and receiver model files and ``misses.txt`` came out identical to 702c69d's, every
number, and so did the driver model of clkinvkapwr_2. The fit nets of isobufsrc_4 and inputiso1p_1 now drive their
side input from a source of its own, where a deck of one arc tied it to a supply. That moved their far-end times by
up to 3.1e-4 of the delay (isobufsrc_4 SLEEP fall), which is ngspice's own integration error: the old decks with the
side input on a source of its own give the new times exactly, and tightening ngspice's ``reltol`` from 1e-3 to 1e-4
moves the old decks' times by 3.3e-4, while at that ``reltol`` the two kinds of deck differ by 3.3e-5. The fit of
R_T passes the difference on and enlarges it. R_T moved by up to 0.11 % (inputiso1p_1 SLEEP fall), its share at a
knot by up to 0.96 % (isobufsrc_4 A fall), the match levels by up to 0.47 % (inputiso1p_1 A fall), the sources
built from them by up to 0.10 % and the lumped waveforms that the driver model file works out from the sources by up
to 0.15 %. The worst error over the fit nets of any arc and slew moved by 0.12 percentage points at most, and the
worst of them all stayed at 0.63 % in delay and 1.62 % in slew.

The library run of the seven cells was run before and after this change, neither time on a quiet 8-core machine.
On c9d0a41 (before) it ran with 5 ngspice runs at once, unpinned, beside two other characterisations. On 4e8e54b
(after, the run of the library report) it ran pinned to cores 4 to 7 with 4 at once, beside two CI runs on cores 0
to 3. The points are the same 9454 in both runs, and the fit nets the same 2624.

.. list-table:: The library run's characterisation, seven cells at tt
   :header-rows: 1

   * - step
     - c9d0a41, 5 at once
     - 4e8e54b, 4 cores
   * - limits and leakage
     - 33.0 s
     - 28.9 s, 7 processes
   * - grids
     - 207.4 s
     - 136.9 s, 8
   * - refinement rounds 1 and 2
     - 209.0 s
     - 109.7 s, 14
   * - shaped inputs
     - 185.8 s
     - 122.5 s, 8
   * - held starts
     - 152.7 s
     - 87.0 s, 14
   * - receiver points
     - 220.4 s
     - 102.3 s, 8
   * - fit nets
     - 778.7 s, 52 processes
     - 876.9 s, 20
   * - whole step, as the report gives it
     - 1816 s
     - 1497 s

The simulation steps take 40 % less time on fewer cores. The fit nets now take more than half of the step, and
isobufsrc_16 and isobufsrc_8, whose ladders reach 12.7 and 6.3 kohm, hold 8 and 5 of their 20 processes. At 214 s a
cell on 4 cores, the aim of 40 s a cell on 8 cores is not met.

Adding a cell
~~~~~~~~~~~~~

``dewl char`` adds to the library already in its output folder. The cells you name are characterised and their
driver models fitted, and every other cell of the folder is kept exactly as its model file in ``cells/`` holds it.
The Liberty file is then written anew for all cells, in the catalogue's order (see below), through a temporary
file, and the named cells' model and driver model files are written beside the kept cells' files, which are left as
they are.
The Liberty file's first comment names the cells that were carried over. For example, the second command below
adds the input isolation cell to the library that the first one wrote:

    build/dewl char --cells sky130_fd_sc_hd__lpflow_isobufsrc_4 --corner tt --out build/lib/mine -j 3
    build/dewl char --cells sky130_fd_sc_hd__lpflow_inputiso1p_1 --corner tt --out build/lib/mine -j 3

A cell named again replaces its old tables. A kept cell of another corner, or a folder whose files disagree (a cell
in the Liberty file with no model file, or a file missing beside the others), stops the command with a message that
names the cell or the file, before any simulation. A folder written before ``dewl char`` kept model files can only
be characterised afresh, by naming all its cells. Because each cell is characterised on its own grid from its own
load limit, a library built by adding a cell equals one written from all cells at once, apart from the first
comment.

dewl's cell catalogue is read from the kit's own Liberty of the corner (its ``cell``, ``pin`` and ``pg_pin``
groups, never its tables). The pins and functions are the same in every corner's file, so the tt file serves every
corner. The file is indexed once per process, in about 50 ms, and a cell's group is read the first time the cell is
named. The catalogue holds every cell of these lpflow families:

.. list-table::
   :header-rows: 1

   * - family
     - cells in the kit
     - related power pin
   * - isobufsrc
     - drives 1, 2, 4, 8 and 16
     - VPWR
   * - isobufsrckapwr
     - drive 16
     - VPWR on A, KAPWR on SLEEP and X
   * - inputiso
     - 0n, 0p, 1n and 1p, drive 1
     - VPWR
   * - clkbufkapwr and clkinvkapwr
     - drives 1, 2, 4, 8 and 16
     - KAPWR

Each cell gets one arc from every input to its single output. The timing sense follows from the function, and a
cell with an input that is not unate in it is refused. The other inputs are held at the lowest-numbered state that lets the output
follow the input, where a state is numbered bit by bit in the kit's pin order with the first pin as the lowest bit (as
the leakage states are). On isobufsrc this holds SLEEP low for the A arc and A high for the SLEEP arc. On inputiso1p
it holds SLEEP low for A and A low for SLEEP. KAPWR is a ``backup_power`` pin and is tied to the supply with VPWR and
VPB, and VGND and VNB are tied to ground. The Liberty file lists its cells by family in the order of the table,
and by drive within a family.

The other lpflow cells (the bleeder, the decaps, the input isolation latch and the level shifters) and every cell
outside lpflow are refused by name with the reason. The driver fit also needs the cell's fit nets in
``tests/cases/fit_nets.csv``. Only isobufsrc_4, inputiso1p_1 and clkinvkapwr_2 have them so far, so for any other
cell ``dewl char`` stops at the fit, after its grid has been characterised.

When ``dewl net`` or ``dewl path`` is given a catalogue cell that the library folder lacks, the message names the
``dewl char`` command that adds it, after the ``signoff extract`` command when its extracted netlist is missing. A
kit cell that the catalogue refuses, such as ``sky130_fd_sc_hd__lpflow_inputisolatch_1``, is named as a kit cell that
dewl cannot characterise, with the reason, and a name the kit does not have is an unknown cell.

The driver model
----------------

The driver model of an arc and edge is a resistance R_T behind a piecewise-linear source. At each grid point of
the lumped-load runs the source is v + R_T C dv/dt, built from the simulated output v(t) on the load C, so every
lumped-load waveform is reproduced whatever R_T is. The source may overshoot the rail. R_T only matters where wire
resistance shields part of the load from the driver. A cell drives its output much like a current source early in
the edge and like its linear-region resistance late, and the more resistive the wire, the more of the far-end edge
falls in the late part. A single R_T per slew cannot serve both, so R_T and the Ceff match level (the share of the
swing up to which Ceff takes the line's charge) are fitted per arc, edge and input slew at knots of wire resistance.

The fit nets of ``tests/cases/fit_nets.csv`` (the driver's transistors on a 30-stage pi ladder, into a lumped load)
reach from short met3 up to the driver's load limit; met2 carries the most resistance for its capacitance, so a
met2 fit net at 99.5 % of the load limit sets the most resistive knot. The fit nets fall into layer families by
their ohms per farad (met1 and met2 in one, met3 in another, each family holding the wires within a quarter above
its least ratio). Inside a family, fit nets whose wire resistances lie within a quarter of each other form one knot,
and each knot is fitted on its own nets by least squares of the far-end 50 % delay and 20-80 % slew errors, from
the most resistive knot down. A small pull toward the next knot keeps a knot on which R_T hardly matters (short
met3) from wandering. The families are kept apart because a strong drive under a slow input switches a small load
while its input is still rising, so its R_T follows the load as much as the wire: isobufsrc_8 fits 0.68 kohm on
met1 420 um (375 ohm, 36 fF) and 0.26 kohm on met3 3960 um (620 ohm, 339 fF) at a 195 ps input. A net is timed at
R_T and match level interpolated in the log of its wire resistance between the knots of its own family, and in the
log of its ohms per farad between families. A wire shorter than a family's first knot takes that knot's values,
where R_T hardly matters, and a wire more resistive than the most resistive fit net is an error, because the model
is never extrapolated. A fit that leaves any fit net past 3 % (or 1.2 ps) stops the command and names the arc, slew and
net. Each fit net's error per slew is written to ``char.log``.

The driver model file ``drivers/CELL.bin`` keeps R_T per slew in kilohms, as Liberty's ``pulling_resistance_unit``,
R_T at each knot as a share of it with the knot's family in ohms per femtofarad, times in ns and loads in pF, all as the machine's own doubles so that they read
back exactly. It also keeps the lumped waveform each source gives on its grid load, worked out when the file is
written, so a command that times a net reads the stored numbers and computes nothing before it starts. The file
begins with a title line and ends with a checksum, and a file that is cut short, altered or written by another
version of dewl is refused with its path. ``dewl net`` and ``dewl path`` read the driver model files of their
driving cells alone and the Liberty groups of the cells they name, skipping every other cell group unread, so their
start-up time does not grow with the library.

Shaped inputs
~~~~~~~~~~~~~

A cell inside a path is not driven by a ramp but by the far end of the wire before it. That waveform approaches the
rail slowly, and a cell whose output switches late in that tail gives a later and slower output edge than a ramp of
the same 20-80 % time would. dewl therefore characterises every arc a second time, on every other slew and load of
its final grid (the ends kept), with a shaped input: the far end of an open distributed RC line driven by a ramp of
0.01 line time constants, stretched so that its 20-80 % time is the grid point's slew. An input's shape is told by
its tail ratio (t90 - t80) / (t80 - t20), which is 1/6 for a straight ramp, 1/2 for an exponential and 0.497 for the
shaped input. The lumped waveforms of the ramp and of the shaped input are interpolated linearly in the tail ratio,
as in slew and load, and the source is built from the result. The tail ratio is held inside that axis. At or below
the ramp's it is taken as the ramp, which is what a single net's input is, and past the shaped input's it is taken
as the shaped input, because no input with a longer tail is characterised. The tail is measured at 90 % rather than
closer to the rail, where the far end of a long wire moves slowly.

The tail ratio that a stage hands to the next is its far end's, and the part of it past the upper slew threshold is
not taken from R_T. R_T is fitted on the 50 % point and the 20-80 % slew, where the cell's output transistors are
still saturated, and it is larger than the resistance with which the cell settles the whole load near the rail. A
far end driven through R_T alone reaches 90 % late. dewl therefore takes the cell's settling resistance from its own
lumped waveform at the net's total load, as the time constant of its 95 to 99 % part divided by that load, rebuilds
the source behind it, and times the far end's 80-90 % part from that solve, while the delay and the 20-80 % slew keep
R_T. On clkinvkapwr_2 with 800 um of met1 into one clkinvkapwr_2 (its output on 20 fF) and a 302.5 ps falling ramp,
``test_settling.cpp`` gives 97.8 ps for that part against 102.0 ps from ngspice, where R_T alone gave 117.1 ps. The
far end's tail ratio there reads 0.342 instead of 0.410. The driver model files and the cell model files keep the shaped input's crossing
times and axes beside the ramp's, with the tail ratios. The Liberty file holds the ramp tables
alone.

Nets and paths
--------------

``dewl net`` times one driver, one wire and its loads:

    build/dewl net --driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --layer met2 --length 1500um \
      --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --lib build/lib/tt

Layer R and C come from the technology LEF of the corner's RC corner (R = RPERSQ / WIDTH, C = CPERSQDIST x WIDTH +
2 EDGECAPACITANCE, at the layer's default width). Note that this is an isolated-wire capacitance, about half of
what a routed met1 wire among neighbours sees.

An effective capacitance Ceff is iterated until the model delivers the same charge into Ceff as into the line up to
a matching level, to a relative 1e-4 within 30 iterations; the converged source then drives the exact line, and
the far-end delay and slew come from its response. The printout gives, for both load-pin edges, the 50 % delay from
the driver input to the load pin with its cell and wire parts, the 20-80 % slew at the load pin, t0.9 by equation
(4) beside the exact line's, and the Elmore delay, with R, C, R_T/R and C_T/C.

Each load pin is a receiver. An input takes its Miller charge while its own output switches, so its charge is bunched
in the middle of the swing, and it comes later when that output drives a real load. dewl measures, for every input pin
and edge, the pin's capacitance between the lower slew threshold and the delay threshold (``receiver_capacitance1``)
and between the delay threshold and the upper slew threshold (``receiver_capacitance2``). Each is a table over input
slew (``input_net_transition``) and the cell's own output load (``total_output_net_capacitance``), taken at an open
output and at six grid loads from 0.5 fF to the cell's ``max_capacitance``, and dewl writes both into its Liberty. A
grid point whose time step is coarser than a fiftieth of its input ramp is simulated again at that step, because a
heavy output load lengthens the grid's step past the windows of a fast input. ``rise_capacitance`` and
``fall_capacitance`` are unchanged. A receiver table over input slew alone is refused when the Liberty is read, and
you must characterise again.

The far end of a net is not a ramp, and the split of an edge (the share of its 20-80 % time that lies past 50 %)
tells how it differs: 0.5 for a straight ramp, about 0.56 for a cell's output on a nearly lumped load, and 0.657 for
the far end of an open line. The longer an edge stays in the second window, the further a load inverter's own output
moves inside it, and the more Miller charge the pin takes there. dewl therefore measures both windows a second time
under the shaped input of the driver arcs, on every other slew and load of the arc's grid with the receiver slews and
an open output added, and a net reads its load pins interpolated linearly in its far end's split between the ramp's
table and the shaped one. The split is iterated with the far-end slew, and it is held at the ramp below 0.5 and at
the shape past 0.657. The Liberty keeps the ramp's tables, and the shaped ones go to ``receivers/CELL.json``, which
``dewl net``, ``dewl path`` and ``dewl ring`` read beside it and without which they stop.

The delay and the lower part of the slew come from a solve of the line whose far-end load is the first window's
capacitance, and the upper part of the slew from a solve with the second's. The second solve is driven from the
first one's 50 % crossing, because the real load switches there. Its source follows the first window's lumped
waveform up to the delay threshold and then charges the second window's Ceff, with the cell's current at each level
taken as a function of time alone from the driver's own lumped waveforms. A source built on the larger load alone
would cross 50 % later, under a stronger drive when the input ramp is slow, and shorten the upper part. Both window
capacitances are looked up at the far-end slew until it settles to a relative 1e-4, within 20 iterations, and at the
load cells' own output load. ``dewl net`` reads the load pins at an open output, the receiver tables' smallest load,
unless you give ``--load-output`` (for example ``--load-output 2fF``, or ``--load-output open``), and prints the
value it used.

The driver's ``max_capacitance`` applies to the wire capacitance plus the load pins' ``rise_capacitance`` or
``fall_capacitance`` for the edge they see, as in any Liberty reader. The receiver windows can sum past that total,
so the window loads and every lookup are held on their tables while the far-end slew moves. Once it has settled, the
windows take their own loads, and each limit is checked once: the far-end slew and the output load on each receiver
table, each window's Ceff against ``max_capacitance`` and the input slew on the driver's slew axis. A value past any
of them is an error that names the net and the limit, because tables are never extrapolated.

``dewl path --cells C1,C2,C3 --wires met1:800um,met2:1500um`` times a chain in which each cell drives its wire into
the next. Each stage takes the far-end slew and tail ratio of the stage before as its input's, and each stage's load
pin is read at the next stage's Ceff. The whole chain is timed again until no inner output load moves by more than a
relative 1e-3, within 20 passes, and then once more with the limits checked. The last load is read at an open output
unless you give ``--load-output``.

Rings
-----

``dewl ring`` times a ring oscillator, a closed chain in which each stage is a cell driving its own wire into the
next stage's cell and the last stage drives the first:

    build/dewl ring --cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --stages 11 --wire met1:800um

Each stage is timed as a net whose one load pin is the next cell's ring input, read at that cell's own output load,
which is the Ceff of the stage it drives. A rising edge launched at the first stage's input goes round the ring once
and comes back falling, since the count of inverting stages is odd, so dewl times two laps: each stage once for a
rising and once for a falling far end. Every stage takes the far-end slew and tail ratio of the stage before as its
input's, the first stage of each lap the last stage's of the other lap. The two laps are timed again and again until
no input slew, tail ratio or load-cell output load moves by more than a relative 1e-4 from one pass to the next,
first with the guesses held on the tables as in a path, then with every limit checked. The ring fails when that
takes more than 50 passes. The period is the sum of every stage's rising and falling delay, and a stage's delay runs
from its cell's input 50 % to the next cell's input 50 %. The printout gives each stage's delay and far-end slew by
the edge at its far end, each wire's R and C, the passes taken, the period and the frequency.

In a ring whose wire is long for its period, a stage's far end has not reached the rail when its next edge starts.
dewl carries what is left round the ring with the slews. Half an input slew before a stage's input crosses 50 %,
where the characterisation released its held starts, dewl reads the stage's far end and near end from the same
stage's edge before, a lap of stage delays earlier, and takes how far each stands from the rail as the stage's
start. The line is linear, so that start decays through the line's slowest pole, and the cell adds its own part: a
cell switching in saturation is closer to a current source than to R_T, so the output keeps most of its lead where
R_T would let it decay. The held-start points give the share of the lead a lumped output keeps at each level of its
run from the rail, and a source behind R_T built from that share (p + R_T Ceff dp/dt) drives the line for each unit
of the near end's start. The stage's far end is the sum of its run from the rail, the line's decaying start and the
cell's part, and its crossings give the stage's delay, slew and tail ratio. A start past the 20 % that was
characterised, or a next edge that begins before the far end has passed its upper slew threshold, is an error naming
the stage. The printout gives each stage's start beside its delay and slew, as a share of the swing in %.

``--cells`` times a ring of mixed cells, one per stage (``NAME*COUNT`` repeats one), with ``--wire`` for every stage
or ``--wires`` per stage, and ``--pins`` gives each cell's input in the ring (A by default). A stage's sense comes
from its driver model: its arc must give a rising output for one input edge and a falling one for the other. A ring
needs at least three stages and an odd count of inverting ones. ``--tap CELL`` adds one load pin to the far end of the
last stage, or of the stage ``--tap-stage`` names, and that stage is timed with both pins. The tap cell's own output
takes ``--load-output``, or an open output, its receiver tables' smallest load, when you give none. Every limit of a
net applies to each stage, and an error names the stage and its far-end edge.

Ring figures
~~~~~~~~~~~~

The ring bench (described under Verification) held every ring of ``tests/cases/rings.csv`` to transistor-level
ngspice of the whole ring. The column "from the rail" comes from ``signoff sim signoff/dewl.toml ring`` on commit
3bf2e52, before stages carried their starts, with the last three rings added to its case file; "with starts" comes
from the same bench on the commit that added them, with the library characterised by it (both in the session of
2026-12-21, on 8 cores).

.. list-table::
   :header-rows: 1

   * - ring
     - stages
     - ngspice (ps)
     - dewl from the rail (ps)
     - error
     - dewl with starts (ps)
     - error
   * - ``clkinv2_m1_800_x11`` (your ring)
     - 11
     - 7918.75
     - 7855.04
     - -0.805 %
     - 7854.61
     - -0.810 %
   * - ``clkinv2_short_x3``
     - 3
     - 566.79
     - 573.66
     - +1.212 %
     - 569.55
     - +0.487 %
   * - ``clkinv2_m1_3000_x3``
     - 3
     - 8626.96
     - 8680.38
     - +0.619 %
     - 8657.12
     - +0.350 %
   * - ``clkinv2_long_m3_x5``
     - 5
     - 5946.11
     - 6112.93
     - +2.805 %
     - 5995.05
     - +0.823 %
   * - ``iso4_x6_clkinv2``
     - 7
     - 7692.88
     - 7712.89
     - +0.260 %
     - 7708.86
     - +0.208 %
   * - ``clkinv2_x9_tap_iso1``
     - 9
     - 6609.52
     - 6610.12
     - +0.009 %
     - 6609.57
     - +0.001 %
   * - ``iso1_x4_clkinv2``
     - 5
     - 7088.12
     - 7102.04
     - +0.196 %
     - 7094.53
     - +0.090 %
   * - ``clkinv2_m1_3700_x3``
     - 3
     - 6690.49
     - 6883.02
     - +2.878 %
     - 6802.55
     - +1.675 %
   * - ``clkinv2_m2_4000_x3``
     - 3
     - 6455.76
     - 6673.57
     - +3.374 %
     - 6582.97
     - +1.970 %
   * - ``iso1_m1_m2_x2_clkinv2``
     - 3
     - 5425.37
     - 5488.95
     - +1.172 %
     - 5440.66
     - +0.282 %

The worst period error, ``ring.period_error_pct``, is now 1.970 % (``clkinv2_m2_4000_x3``), against 3.374 % from the
rail and the specification's 10 %. No stage delay and no stage slew misses max(5 %, 2 ps): the worst stage delay is
stage 1 of ``clkinv2_m2_4000_x3`` falling, 1256.9 ps against 1211.7 ps (+3.73 %, ``ring.stage_delay_error_ratio``
0.747), and the worst stage slew is stage 2 of the same ring rising, 1019.6 ps against 1066.1 ps (0.872 of the bound,
``ring.stage_slew_error_ratio``). From the rail, four stage delays missed, the worst stage 1 of
``clkinv2_long_m3_x5`` falling at +9.57 %; that stage now reads 1073.4 ps against 1053.9 ps (+1.85 %). At
transistor level the largest share of the swing any far end misses is 6.25 % (stage 1 of ``clkinv2_m2_4000_x3``
before it falls, ``ring.start_miss_pct``), and dewl's largest start, taken half an input slew before the input's 50 %
crossing, is 9.70 % (stage 2 of ``iso1_m1_m2_x2_clkinv2`` falling). The start-up window of every ring gave two whole
cycles within 0.0004 % of each other.

Views and OpenSTA
-----------------

``dewl net`` and ``dewl path`` hand their results to the tools timing engineers already use. Each writes, into
``--out`` (``build/views/net`` or ``build/views/path`` by default), structural Verilog, SPEF and SDF of the net or of
every net of the path, under the top module ``dewl_net`` or ``dewl_path``:

.. list-table::
   :header-rows: 1

   * - view
     - contents
   * - Verilog
     - the driver and load instances (``u_driver``, ``u_load_1`` ... or ``u_1`` ... ``u_n``), the input port
       ``in``, an output port for each last cell's output, and every side input such as SLEEP tied to the level
       that sensitises the timed arc; power pins are left to the Liberty's ``pg_pin`` groups
   * - SPEF
     - units ns, fF and ohm, ``*PORTS``, and one ``*D_NET`` a wire with its total capacitance, ``*CONN`` (the driver
       pin and every load pin with their directions), and ``*CAP`` and ``*RES`` of the smallest pi ladder whose
       REMP lies within ``--tol`` (3 % by default) at the R_T and C_T of both edges; never a lumped entry, so 100 um
       of met1 behind 4 kohm into 2 fF still gets its resistance
   * - SDF
     - ``TIMESCALE 1ps``, the ``IOPATH`` of each driving cell at the cell delay dewl computes for it on this net and
       an ``INTERCONNECT`` from the driver pin to each load pin at dewl's wire delay, rise and fall by output edge,
       with four decimals

``sta/spef.tcl`` reads dewl's Liberty, the Verilog and the SPEF, so OpenSTA works the delays out itself, and
``sta/sdf.tcl`` reads the SDF instead, so the path carries dewl's own delays. The README shows how you run them on
the files of your own ``dewl net``. Both set a virtual clock with input and output delays on the ports, because
``report_checks`` finds no path between ports without one, and the input transition and output loads of the case.

The ``sta`` bench holds both routes to account over the four held-out paths and 15 held-out nets (the first in
file order for each driver, pin and layer whose loads are all one cell, so every driver arc and every layer is
there), both edges. The SPEF route is timed to each output port, the load cell's own output, and compared with
transistor-level ngspice at that cell's output, from the reference decks of the nets and paths benches. The SDF
route is timed to each stage's load pin and compared with dewl's own arrival there, because the cell past the last
load pin has no SDF entry. The total R and C of each net are read back from OpenSTA (C as ``report_net`` gives it,
R from OpenSTA's Elmore delay to each load pin, which for equal pi sections is R (C/2 + C_pin)) and compared with
dewl's. Any OpenSTA warning or error, a report that cannot be parsed or a path that is not found stops the bench.

The figures below come from ``signoff sim signoff/dewl.toml sta --corner tt`` on the branch that added the views,
in the session of 2026-12-20:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - worst case
   * - ``sta.spef_delay_error_pct``
     - 4.63 %
     - 10 %
     - ``iso4_sleep_m2_2300``, input rising, 861.5 ps in OpenSTA against 823.4 ps in ngspice
   * - ``sta.sdf_delay_error_pct``
     - 0.041 %
     - 0.5 %
     - ``iso4_sleep_m1_500``, input rising, at the load pin
   * - ``sta.spef_rc_error_pct``
     - 1.3e-5 %
     - 0.1 %
     - ``iso4_a_m1_150``, capacitance
   * - OpenSTA's ``arnoldi`` calculator with the SPEF against ngspice (printed only)
     - 13.41 %
     - none
     - the same net and edge, 933.8 ps
   * - stage delays, OpenSTA's default calculator with the SPEF against dewl (printed only)
     - 30 of 52 within 0 to +2 %, the worst -10.75 %
     - none
     - stage 2 of ``iso1sleep_m1_clkinv2_m3_iso4_m2``, falling
   * - the same with ``arnoldi`` (printed only)
     - the worst +14.50 %
     - none
     - ``iso4_sleep_m2_2300``, rising

The SPEF route differs from dewl most on the inner stages of paths, where OpenSTA is up to 10.75 % faster than dewl.
There the stage's input is the far end of a long wire, whose slow tail dewl takes into account through its shaped
inputs (design review P1) while OpenSTA drives every cell with a ramp, and OpenSTA times each load pin at its plain
capacitance because none of its delay calculators uses the ``receiver_capacitance`` groups it reads (design review
E3). Over whole paths to the output port the two effects stay within 3.83 % of transistor level with the default
calculator.

Verification
------------

Each comparison runs as a signoff bench, reads the netlist that signoff prepares (``$SIGNOFF_NETLIST``) and prints
``name = value`` figures, a text histogram and every miss by name. A reference is never built by the code it
checks: the 30-stage pi ladders of the references are their own deck templates, the wires' R and C per micrometre
in the reference decks are written in ``src/verify/reference.cpp`` with their working from the technology LEF, and
the cells are instantiated from the sign-off netlist with explicit port orders.

.. list-table::
   :header-rows: 1

   * - bench
     - reference
     - figure and limit
   * - ``poles``
     - ngspice ``.pz`` of a 30-stage pi ladder over the paper's 12 by 12 grid of R_T and C_T
     - ``worst_error_pct`` of sigma1, at most 0.1 %
   * - ``ladders``
     - ngspice ``.pz`` and transients of each ladder that ``dewl table`` names at 10 % and 3 %, of the paper's own
       ladder entries and of L3, pi3 and T3 at R_T = C_T = 0, from one deck template per kind; the 30-stage pi ladder
       over the paper's grid for the line
     - ``remp_error_pts``, at most 0.2 percentage points; ``delay_error_pct`` (each ladder's 50 % and 90 % times)
       and ``line_delay_error_pct`` (the line's by equation (2)), at most 0.1 %; ``t09_coefficient_error``, a and b
       of equation (4) refitted on ngspice's t0.9 against dewl's, at most 0.01
   * - ``sta``
     - OpenSTA on dewl's Liberty with the SPEF, against transistor-level ngspice; with the SDF, against dewl's own
       delays; the R and C it reads from the SPEF, against dewl's
     - ``spef_delay_error_pct``, at most 10 %; ``sdf_delay_error_pct``, at most 0.5 %; ``spef_rc_error_pct``, at
       most 0.1 %
   * - ``nets``
     - transistor-level ngspice of the 35 held-out nets of ``tests/cases/nets.csv``, both edges
     - ``delay_error_ratio`` and ``slew_error_ratio``, the worst error as a share of max(5 %, 2 ps), at most 1
   * - ``paths``
     - transistor-level ngspice of the whole chains of ``tests/cases/paths.csv``
     - ``delay_error_pct``, at most 10 %; ``stage_delay_error_ratio``, the worst delay of any stage alone, from its
       cell's input to its load pin, and ``slew_error_ratio``, the worst far-end slew of any stage, both as shares of
       max(5 %, 2 ps), at most 1
   * - ``ring``
     - transistor-level ngspice of each whole ring of ``tests/cases/rings.csv``, started from an initial condition
     - ``period_error_pct``, at most 10 %; ``stage_delay_error_ratio``, the worst delay of any stage, from its
       cell's input to the next cell's input, and ``stage_slew_error_ratio``, the worst far-end slew of any stage,
       both as shares of max(5 %, 2 ps), at most 1
   * - ``netlist``
     - one point simulated through dewl's netlist reader and on the sign-off netlist
     - ``agreement_delay_error_pct`` and ``agreement_slew_error_pct``, at most 0.1 %

The held-out nets share no length and no total load with the fit nets, and each lies inside its driver's load limit,
its slew axis and the wire resistance of its driver's most resistive fit net. A held-out wire must also lie at least
10 % from every knot of its driver, the distance being (R - R_knot) / R_knot in either direction. The knots are the
wire resistances stored in the driver model of the net's arc for both edges, which the timing interpolates in, and
the wire of every fit net of the driver, because a stored knot is the mean of the fit nets it groups and a wire can
lie near one of them while far from the mean. The bench refuses a set that breaks a rule and names the net, the knot
and the distance.

A net may be kept near a knot on purpose by writing ``near`` in the ``knot`` column of ``tests/cases/nets.csv``
(``apart`` otherwise). Such a net is exempt from the 10 % rule but must lie within 10 % of a knot, and it is timed,
reported and gated like the others. The nets bench marks its rows and names its nearest knot. Of the 35 held-out
nets, 29 lie apart from every knot and 6 are marked near one, among them ``iso4_sleep_m3_1700``, whose wire lies
0.6 % below the met1 300 um fit net.

Each net gives the load on its load cells' own outputs in the column ``load_output_ff`` (2 fF for most, 0 for an
open output). Six nets are short wires (400 um or less) into four or more loads, inverter inputs among them, one for
each driver and pin, where the receivers are most of the load. The first of them is the net drawn at the second
review of what landed, isobufsrc_4 on 290 um of met1 into six clkinvkapwr_2 with their outputs open (design review
B3). Unit tests hold every rule, with wires 9.9 % and 10.1 % from a knot on both
sides, and a net 2 % past the load limit must make ``dewl net`` fail.

The nets bench also prints the terms of its error budget, which are not gated. dewl times each net edge with three
line solves, and the bench plays each of them back in ngspice on the reference wire with its own source, resistance
and far-end load:

.. list-table::
   :header-rows: 1

   * - line solve
     - source and far-end load
     - what it sets
   * - first receiver window
     - the driver's source at Ceff behind R_T, into the first window's receiver capacitance
     - the delay and the far end's 20-50 % part
   * - second receiver window
     - the switched source behind the second window's R_T, into the second window's receiver capacitance
     - the far end's 50-80 % part
   * - settling
     - the source rebuilt behind the cell's settling resistance, into the second window's receiver capacitance
     - the far end's 80-90 % part

The played-back delay, 20-80 % slew and tail ratio are assembled from these parts as dewl assembles its own. The
driver model terms (``budget_driver_model_pct``, ``budget_driver_model_slew_pct`` and
``budget_driver_model_tail_pct``) compare the playback with transistor level, and the line terms
(``budget_line_pct``, ``budget_line_slew_pct`` and ``budget_line_tail_pct``) compare dewl with the playback. Each is
the worst share over every net edge and is printed with the net and edge that set it, and the bench lists the tail
ratio of every net edge at transistor level, in the playback and in dewl. A playback whose far end crosses its levels
out of order, or whose log lacks a crossing, stops the bench. In the run of ``signoff sim signoff/dewl.toml nets`` on
3055571 (session of 2026-12-20), the line terms read 0.001 % in delay, 0.011 % in slew and 0.003 % in tail ratio,
inside the plan's 0.1 %. The driver model terms read 1.87 % in delay (``clkinv2_a_m1_220``, input rising) and
2.75 % in slew (``drawn_iso4_a_m1_290``, input falling), inside the plan's 3 %, and 33.4 % in tail ratio
(``iso1_sleep_m3_175``, input rising), which no row bounds and which stands in ``signoff/pending`` as
``review:settling_tail`` (design review B6).

Where the line's own pole search finds no pole at a grid point, the poles bench counts that point as a 100 % miss and
names it.

The ladders bench runs 263 cases (142 ladders named by ``dewl table`` at the two tolerances, 118 of the paper's and
the three fixed ones), eight distinct ladders at 88 points, and the line at all 144 grid points. In its run on the
branch that added it (session of 2026-12-20) ``remp_error_pts`` was 0.022 (pi3 at R_T = C_T = 0, where it is the
30-stage ladder's own distance from the line), ``delay_error_pct`` 7.2e-5 %, ``line_delay_error_pct`` 0.0138 %
(R_T = C_T = 0, 90 %) and ``t09_coefficient_error`` 0.00013: ngspice's t0.9 gives a = 1.020725 and b = 2.212749
where dewl's gives 1.020591 and 2.212799. Each transient's step is at most 1/4000 of its run, and the bench first
checks that four times as many steps move a 30-stage crossing by less than 0.001 % and that one L section meets ln 2
and ln 10 as closely (2.5e-5 % and 1.3e-5 % in that run). A case whose choice, pole search
or crossing fails in dewl is a named 100 % miss; a failed or unreadable ngspice run stops the bench.

The paths bench also times each stage alone, from the 50 % crossing at its cell's input to the one at its load pin,
and prints every stage's far-end 20-80 % slew beside the transistor-level one. Both get a histogram as shares of
max(5 %, 2 ps), and every stage past that bound is named by path, stage, cell, arc and edge. A whole path can meet
its 10 % while its stages err in opposite directions, so ``stage_delay_error_ratio`` is bounded by the spec row
``path_stage_delay_error`` and ``slew_error_ratio`` by ``path_slew_error``.

The ring bench simulates every ring of ``tests/cases/rings.csv`` whole: each cell from the sign-off netlist and
each wire a 30-stage pi ladder with the reference decks' own R and C, and a tap cell with its output on 2 fF, as
dewl is told. Every driver output starts at its logic level through ``.ic``, with stage 1's against its own input,
and ngspice releases them after the operating point, so that the ring starts from that conflict. The first two
rising 50 % crossings at stage 1's input are left out as start-up, the period is taken over the next two whole
cycles, and those two cycles must agree within 0.1 %, or the ring is an error that names it. The run lasts five
times a bound of the bench's own on the period (a fixed delay and drive resistance per cell with the reference
wire), never dewl's prediction, at a maximum step of 1 ps. Each stage's delay runs from the 50 % crossing at its
cell's input to the next one at the next cell's input, and its slew is the far end's 20-80 % time around that
crossing, both for a rising and for a falling far end within the measured cycles. The bench also measures how far
each far end stays from each rail over the measured cycles, and prints it beside the start dewl took for that stage.
It prints each ring's stages and period beside dewl's, histograms of the stage delay errors and of the stage slew
errors (as shares of max(5 %, 2 ps)), and every miss by name: a period past 10 %, a stage delay or a stage slew past
max(5 %, 2 ps), each of which fails its row (``ring_period_error``, ``ring_stage_delay_error`` and
``ring_stage_slew_error``).

The ten rings cover 3 to 11 stages, all three layers and wires from 100 um to the edge of a driver's limits: your
ring of 11 clkinvkapwr_2 on 800 um of met1, three clkinvkapwr_2 on short wires of each layer, three on 3000 um of
met1 (whose far-end slew lies near the 1.5 ns edge of the slew axis), five with 4500 um of met3 in one stage (93 %
of the load limit), six isobufsrc_4 buffers closed by one clkinvkapwr_2, four inputiso1p_1 closed by one
clkinvkapwr_2, and nine clkinvkapwr_2 with an inputiso1p_1 tap on stage 5. Four rings have far ends that do not
settle before their next edge: the one with 4500 um of met3, three clkinvkapwr_2 on 3700, 2400 and 1200 um of met1,
the same on 4000, 2400 and 1200 um of met2 (whose heavy stages reach 76 % and 75 % of the load limit, because a
longer wire takes the next stage's input slew past the 1.5 ns axis), and two inputiso1p_1 at 91 % and 92 % of their
load limit on met1 and met2 closed by one clkinvkapwr_2.

Sign-off
--------

``signoff run signoff/dewl.toml`` is the project's sign-off, and only a run whose last line is ``SIGNOFF PASS`` is
signed off. It reads the Liberty with OpenSTA and Yosys, checks logic, simulates every arc again on and between
grid points within 5 % or 2 ps, compares the median against the kit's own tt tables within 10 %, runs the benches
above against the locked specification rows, and plants each fault of ``tests/faults/`` in a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - ``eq1_cos_sin``
     - cos and sin swapped in D(x)
     - ``spec:line_delay_error``
   * - ``ladder_pi_to_l``
     - all of a ladder's capacitance moved to its far node, so that a pi ladder becomes an L
     - ``spec:ladder_delay_error``
   * - ``rt_kohm_as_ohm``
     - R_T read from the driver model file in kilohms as ohms
     - ``spec:path_stage_delay_error``
   * - ``rt_kohm_as_ohm_ring``
     - the same patch
     - ``spec:ring_stage_delay_error``
   * - ``driver_nmos_length``
     - the isobufsrc driver's NMOS length doubled where dewl reads the netlist, then isobufsrc_4 alone characterised
       again into the copy's library
     - ``spec:net_delay_error``

The misread R_T moves the far-end slews past their bound but keeps each net's 50 % delay within it, because the Ceff
match holds the 50 % point (design review F10). The stage after it is driven by a far end that is too fast, so the
``rt_kohm_as_ohm`` entry names the path stage delay row, which it fails (1.48 of the bound on
``clkinv2_m2_iso4sleep_m1_clkinv2_m3_iso1``, in a ``signoff run --only faults`` of that entry alone on 3055571). The
``rt_kohm_as_ohm_ring`` entry names the ring stage delay row for the same reason: the ring's period stays within 2.9 %
under the patch, but twelve stage delays miss, the worst stage 6 of ``iso4_x6_clkinv2`` falling in 341.7 ps against
382.7 ps (-10.71 %, 2.14 of the bound, in a ``signoff run --only faults`` of that entry alone on the commit that added
the row).

The ``driver_nmos_length`` fault's build rebuilds dewl and adds isobufsrc_4 again to the copy's ``build/lib/tt``,
which keeps the other cells as the clean build wrote them, and it prints the time of each step. It characterises
every arc of isobufsrc_4 again, because the cell's held-out nets in ``tests/cases/nets.csv`` use both its pins, each
timed for a rising and a falling input.

Besides the sign-off, ``scripts/test.sh`` maps a small design (``synth/small.v``) onto every Liberty written with
Yosys, through ABC's ``map`` script because the library has no buffer cell, and fails when a generic cell is left.
It also prints ``bench/net_time.sh``, the time of ``dewl net`` on your example net beside one transistor-level
ngspice run of the same net, and ``bench/ring_time.sh``, the time of ``dewl ring`` on your ring beside one
transistor-level run of the whole ring; those figures are printed, never gated.

``signoff/pending`` lists every part of the requirements that is not built or not met yet, with its reason. The
kit median, the direct runs, the held-out nets and the paths never stand there; ``scripts/pending-gate.sh`` fails
CI if one does.

Results
-------

The figures below come from one ``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit b7e5dbb, with an empty
HOME, pinned to two cores of an 8-core machine while the library run used four of its other cores for its first 37
minutes and a second CI run the last two for its first 47; the spec figures are those that ``signoff run
signoff/dewl.toml`` took from the benches. It ended with ``SIGNOFF PASS`` after 57 min 47 s, against CI's 60 min.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median of signoff's ``reference`` comparison with the kit's own tt tables
     - 5.80 %
     - 10 %
   * - ``poles.worst_error_pct``
     - 0.0228 %
     - 0.1 %
   * - ``ladders.remp_error_pts``
     - 0.0223
     - 0.2
   * - ``ladders.delay_error_pct``
     - 7.2e-5 %
     - 0.1 %
   * - ``ladders.line_delay_error_pct``
     - 0.0138 %
     - 0.1 %
   * - ``ladders.t09_coefficient_error``
     - 0.00013
     - 0.01
   * - ``nets.delay_error_ratio``
     - 0.372
     - 1
   * - ``nets.slew_error_ratio``
     - 0.557
     - 1
   * - ``paths.delay_error_pct``
     - 0.751 %
     - 10 %
   * - ``paths.stage_delay_error_ratio``
     - 0.435
     - 1
   * - ``paths.slew_error_ratio``
     - 0.594
     - 1
   * - ``ring.period_error_pct``
     - 1.98 %
     - 10 %
   * - ``ring.stage_delay_error_ratio``
     - 0.746
     - 1
   * - ``ring.stage_slew_error_ratio``
     - 0.897
     - 1
   * - ``sta.spef_delay_error_pct``
     - 4.63 %
     - 10 %
   * - ``sta.sdf_delay_error_pct``
     - 0.028 %
     - 0.5 %
   * - ``sta.spef_rc_error_pct``
     - 1.3e-5 %
     - 0.1 %
   * - ``netlist.agreement_delay_error_pct`` and ``_slew_error_pct``
     - 0 %
     - 0.1 %
   * - ``dewl net`` on your example against one ngspice run (``bench/net_time.sh``, medians of five pairs)
     - 0.102 s against 12.03 s, a ratio of 117
     - none
   * - ``dewl ring`` on your ring against one transistor-level run of the whole ring (``bench/ring_time.sh``, one
       pair)
     - 0.567 s against 120.1 s, a ratio of 212; 7853.03 ps against 7918.72 ps
     - none

.. list-table:: Step times of the same run on two cores
   :header-rows: 1

   * - step
     - time
   * - packages and build
     - 333 s
   * - extraction and characterisation of the three cells, shaped inputs, held starts, receivers and driver fit
     - 895 s
   * - unit tests (281 ctest cases)
     - 73 s
   * - Yosys mapping, both benchmarks and pending list
     - 180 s
   * - ``signoff run`` whole (its checks partly at once: the spec benches 687 s, the ``arcs`` check 631 s and the
       five planted faults 1293 s, the ``driver_nmos_length`` build rebuilding dewl in 54 s and characterising
       isobufsrc_4 alone in 739 s)
     - 1982 s

Every planted fault was caught: ``eq1_cos_sin`` (``spec:line_delay_error``, 100 %), ``ladder_pi_to_l``
(``spec:ladder_delay_error``, 82.7 %), ``rt_kohm_as_ohm`` (``spec:path_stage_delay_error``, 1.43 of the bound),
``rt_kohm_as_ohm_ring`` (``spec:ring_stage_delay_error``, 2.14 of the bound) and ``driver_nmos_length``
(``spec:net_delay_error``, 6.85 of the bound). The run of commit 19b5ec8, one process per arc and input edge at
every step, took 53 min 10 s on the same two cores with less beside it: 1101 s characterising, 534 s in ``arcs``,
567 s in the spec benches, 917 s in the faults (486 s of them characterising isobufsrc_4 again), and 0.0373 s
against 12.27 s in ``bench/net_time.sh``. The checks of signoff and the benchmarks ran slower here, with the
library run and the second CI run beside them. ``dewl net`` itself is slower too: it now indexes the kit's Liberty
for its cell catalogue, about 50 ms a process, and the same command takes 0.09 s on a quiet core.

A two-core run of commit f3bf670, the same model before each receiver point stopped past its windows and before the
ramp's and the shaped input's receiver points shared one ngspice process, took 64 min 16 s while other runs used the
machine's other six cores: its receiver step took 322 s of the characterisation's 1200 s (design review B7).

The library run
~~~~~~~~~~~~~~~

CI characterises and signs off the three cells of its sample. ``scripts/library.sh`` does the same for the whole
library, today drives 1, 2, 4, 8 and 16 of isobufsrc, inputiso1p_1 and clkinvkapwr_2 at tt. It builds dewl,
extracts the cells, characterises them into ``build/library/tt`` with ``DEWL_JOBS`` ngspice runs at once, runs
``signoff run signoff/dewl-library.toml`` whole, and writes ``doc/library.rst`` through ``scripts/library_report.py``
from that run: for each cell the arcs signoff judged, the median of its tables against the kit's, and the worst
held-out net, path stage and ring stage it drives, then the time of each step and the commit, command and core
count. The script returns the sign-off's exit status.

``signoff/dewl-library.toml`` includes the same locked limits as ``signoff/dewl.toml`` and holds every spec row of it
that is not locked yet, which a unit test compares (design review V1). Its benches read the held-out cases of
``tests/cases/library/``: the CI sample's nets, paths and rings, four nets of each other drive of isobufsrc (all three
layers, both pins, both edges and one short wire into four or more loads), two paths through drives 8 and 16, and a
ring of drives 1, 2, 8 and 16 closed by clkinvkapwr_2. It holds no planted fault, since the faults run in CI.

The new drives are fitted on fit nets of their own, isobufsrc_4's lengths scaled by each drive's load limit at tt,
so that drives 8 and 16 reach 6.3 and 12.7 kohm of wire while their R_T are a few hundred ohms. R_T is searched
between a tenth and ten times the resistance the arc's lumped waveform shows at the load limit, and a fit that ends
on either bound fails by name. A cell whose model misses is left out of the written library: you list it in
``signoff/pending`` as ``dewl-library:liberty:CELL/tt/present`` with its measured error, and ``scripts/library.sh``
then characterises every other cell and says which it left out. The nets bench leaves out every net that names the
cell, and every driver that the remaining nets no longer cover with four nets on all three layers from each of its
pins, and the paths and ring benches leave out each path or ring through it. Each bench prints what it left out,
and the report lists the cells and cases left out with their reasons.

Cost of characterisation and of one net
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The times below compare commit 74b9b87 with commit 9b00bfe, which keeps each cell's driver model in a file of its
own, reads only the cells a command names, and changes each grid point's load and input by ``alter`` instead of
reading the circuit again with ``reset``. Each was run once on the same 8-core machine in the session of 2026-12-20,
with ``dewl char`` of the three sample cells at tt from the same extracted netlists.

.. list-table::
   :header-rows: 1

   * - run
     - 74b9b87
     - 9b00bfe
   * - ``dewl char``, ``-j 8`` on 8 cores
     - 337.7 s
     - 294.6 s
   * - ``dewl char``, ``-j 2`` under ``taskset -c 0,1``
     - 917.6 s
     - 852.4 s
   * - ``dewl net`` on your example, median of five runs pinned to one core
     - 0.58 s
     - 0.029 s
   * - one transistor-level ngspice run of the same net, paired with it
     - 10.1 s
     - 10.4 s
   * - ratio
     - 17
     - 357

In the 8-core run the grids, refinement, shaped inputs and receiver points took 176.9 s (190.8 s before), the 1024
fit-net transients 110.0 s (111.1 s) and the fit of R_T and match levels 7.2 s (33.0 s, when each crossing search
summed the line's response afresh at every time it tried). On two cores the same steps took 484.0 s (521.2 s), 355.6
s (339.1 s) and 12.4 s (56.9 s). A ``reset`` costs about 0.1 s on this machine, so doing without it
saved about 40 ms a point (the isobufsrc_4 A-rising grid deck went from 31.6 to 19.3 s); the fit nets' transients,
about 1 s each, are most of what is left.

The ratio falls short of the aim of 1000. Of the 54.6 million instructions one ``dewl net`` now runs (callgrind),
timing takes 61 %: the line's first 200 poles are solved for each R_T and C_T that the Ceff and receiver iterations
visit (21 %), and the crossing searches take 19 %. Reading the models takes 32 % (the Liberty groups of the two
cells 13 %, the Liberty header 8 %, the technology LEF 8 %, the driver model file 7 %), and start-up the rest.
``bench/net_time.sh`` prints the same pairing in every CI run.
