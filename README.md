# dewl

dewl computes the delay of a long metal run between two sky130_fd_sc_hd lpflow cells, and characterises those
cells so that the delay can be trusted before silicon returns. A run is treated as a distributed RC line after
*Methods for Analyzing a Word Line Delay and Their Applications* (1982): its poles come from equation (1) of
section 2, its step response from the Heaviside expansion of section 3, and the driving cell is the paper's
resistance R_T behind a source waveform fitted to dewl's own ngspice runs of the cell's extracted layout. dewl is
C++17 with Eigen, and it drives ngspice 45 in batch mode on decks generated from the templates in `decks/`.

## Quick start

On a fresh machine, this installs what is missing, builds dewl, characterises the sample cells at tt and times your
example net (isobufsrc_4 on 1500 um of met2 into one inputiso1p_1) and your ring (11 clkinvkapwr_2 on 800 um of
met1 each):

    bash scripts/example.sh

This runs every test and the sign-off, exactly as CI does:

    bash scripts/test.sh

## Commands

| command | prints or writes |
|---|---|
| `dewl pole --rt 0.1 --ct 0.5` | sigma1 and C1 of equation (1); `--poles N` gives the first N poles and residues |
| `dewl ladder --rt 0.1 --ct 0 --tol 3%` | the simplest L, pi or T ladder within the REMP tolerance, its REMP and node count, and its 50 % and 90 % step-response times beside the line's; `--spice FILE` with `--layer` and `--length` (or `--r` and `--c`) writes it as a `.subckt` |
| `dewl table --tol 10%` | the choice over the paper's R_T by C_T grid beside the paper's table 1 (at 10 % and 3 %), the agreements and every disagreement with both REMPs, the REMP histogram, and equation (4)'s coefficients refitted |
| `dewl char --cells C1,C2 --corner tt --out build/lib/tt` | adds the cells to the library in `--out`, or replaces them there: the Liberty file, each cell's driver model in `drivers/CELL.bin`, its receiver tables under a shaped input in `receivers/CELL.json` and its whole model in `cells/CELL.json`, the remaining predicted misses in `misses.txt` and the run's detail in `char.log` |
| `dewl net --driver CELL --layer met2 --length 1500um --load CELL` | 50 % delay (cell and wire parts), 20-80 % slew, t0.9 exact and by equation (4), Elmore delay, for both edges; writes `dewl_net.v`, `.spef` and `.sdf` into `--out` (build/views/net) |
| `dewl path --cells C1,C2,C3 --wires met1:800um,met2:1500um` | each stage and the whole path delay; writes `dewl_path.v`, `.spef` and `.sdf` into `--out` (build/views/path) |
| `dewl ring --cell CELL --stages 11 --wire met1:800um` | the period and frequency of a ring oscillator, with each stage's rising and falling delay and far-end slew; `--cells` and `--wires` for mixed rings, `--tap CELL` for the cell that brings the ring out |
| `dewl verify poles\|ladders\|nets\|paths\|sta\|ring` | the project's own comparisons, as signoff benches |

Lengths need a unit (`1500um`, `1.5mm`). An unknown cell, layer or corner, a length with no unit or not positive, a
load past the driver's `max_capacitance`, a garbled technology LEF or Liberty, a missing `ngspice` or a failed run
stops the command with a message that names the input, and no output file is left half written.

## Ladders

`dewl ladder` names the simplest ladder for a line behind R_T and loaded by C_T, and can write it for your own deck:

    $ build/dewl ladder --rt 0.1 --ct 0 --tol 3% --spice pi2.sp --layer met2 --length 1500um
    rt = 0.1, ct = 0, tolerance 3 %
    ladder = pi2
    remp = -2.7875 %
    nodes = 3

    step response     ladder (CR)     line (CR)   difference
    50 %                0.451522      0.453374     -0.408 %
    90 %                1.263046      1.241755     +1.715 %

    wrote pi2.sp (.subckt dewl_pi2 near far)

`dewl table --tol 3%` sets dewl's choice at every point of the paper's grid beside table 1 of the paper, run from
the repository's root because it reads `tests/fixtures/paper_table1.txt` (or give `--paper FILE`). Its output
begins with the paper's three-stage claims as dewl computes them and ends with the agreement count, every
disagreement with both REMPs, a histogram of REMPs and equation (4) refitted:

    The paper's claims at R_T = C_T = 0 (section 2), as dewl computes them
      L3   REMP -27.7555 % (the paper: about 30 %)
      pi3  REMP -2.2639 % (the paper: about 2.3 %)
      T3   REMP -2.2639 % (the paper: about 2.3 %)
    ...
    Agreement: 114 of 144 readable entries of the paper

The user guide explains each disagreement.

## Rings

`dewl ring` times a ring oscillator whose stages are each a cell driving its own wire into the next stage's cell.
For your ring of 11 clkinvkapwr_2 on 800 um of met1 each, you run:

    $ build/dewl ring --cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --stages 11 --wire met1:800um
    ring of 11 stages (11 inverting), corner tt

    stage  cell                                         wire                 rise  rise slew rise start       fall  fall slew fall start
    1      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    2      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    3      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    4      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    5      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    6      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    7      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    8      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    9      sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    10     sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    11     sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A      met1:800um         366.02     302.75       0.00     348.04     297.55       0.00
    (delay and slew in ps, by the far end's edge: a stage's delay runs from its cell's input 50 % to the next cell's input 50 %, and its start is how far its far end stands from the rail it leaves, in % of the swing, when its cell's input begins the edge)

    wire met1:800um: R = 714.29 ohm, C = 67.794 fF

    iterations = 5
    period (ps) = 7854.61
    frequency (MHz) = 127.314

Each stage is timed as a net whose load pin is the next cell, read at that cell's own output load, and its input
slew is the far-end slew of the stage before. These slews are iterated round the ring until none moves by more than
a relative 1e-4, within 50 passes, and `iterations` gives the passes taken. The period is the sum of every stage's
rising and falling delay. When a wire is long for the ring's period, a stage's far end has not reached the rail when
its next edge begins; `start` gives how far it stands from the rail then, in % of the swing, and dewl carries that
remainder round the ring with the slews. In your ring every line settles, so each start reads 0.00. A stage that
would start more than 20 % short of the rail, the most that was characterised, stops the command with its name.

A ring of mixed cells takes one cell per stage in `--cells`, where `NAME*COUNT` repeats a cell, and one wire for
every stage in `--wire` or one per stage in `--wires`. `--pins` gives each cell's input in the ring (A by default).
`--tap CELL` puts one more load pin on the far end of the last stage, or of the stage that `--tap-stage` names, with
`--load-output` on the tap cell's own output (an open output by default). A ring of four buffers closed by
one inverter, tapped, is:

    build/dewl ring --cells 'sky130_fd_sc_hd__lpflow_isobufsrc_4*4,sky130_fd_sc_hd__lpflow_clkinvkapwr_2' \
        --wires met2:1500um --tap sky130_fd_sc_hd__lpflow_inputiso1p_1 --load-output 2fF

Quote the list, because the shell expands `*` where a file matches. An even count of inverting stages, fewer than
three stages, a cell with no inverting or non-inverting arc from its ring input to its output, a cell not in the
library and a wire past a driver's limits each stop the command with a message that names it.

## The whole library

CI characterises and signs off a sample of three cells. The library run characterises every cell the library holds
(today isobufsrc_1, _2, _4, _8 and _16, inputiso1p_1 and clkinvkapwr_2, at tt) into `build/library/tt`, signs it off
with `signoff/dewl-library.toml` over the held-out cases of `tests/cases/library/`, and writes `doc/library.rst`
from that run:

    DEWL_JOBS=8 bash scripts/library.sh tt

It takes about an hour on eight cores, and its last line gives the sign-off's exit status. Any timing command then
reads the library with `--lib build/library/tt`, for example isobufsrc_16 driving 3 mm of met1 into one
inputiso1p_1:

    build/dewl net --driver sky130_fd_sc_hd__lpflow_isobufsrc_16 --layer met1 --length 3mm \
        --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --lib build/library/tt

A cell of the kit that the library folder does not hold is refused with the command that adds it:

    dewl: driver: sky130_fd_sc_hd__lpflow_isobufsrc_16 is not characterised in build/lib/tt; add it with `build/dewl char --cells sky130_fd_sc_hd__lpflow_isobufsrc_16 --corner tt --out build/lib/tt`

dewl reads each cell's pins, power pins, function and the side-input states of its arcs from the kit's own Liberty,
so any isobufsrc, isobufsrckapwr, inputiso, clkbufkapwr or clkinvkapwr cell can be added this way; other lpflow
cells (the bleeder, decaps, the isolation latch and the level shifters) are refused with the reason.

## Views for OpenSTA

`dewl net` and `dewl path` write the timed net as structural Verilog, SPEF and SDF, so that you can read it into
OpenSTA beside dewl's Liberty. The Verilog has the input port `in`, the wires `wire_1`, `wire_2` ... and one output
port per last cell (`out_1` ... for dewl net, `out` for dewl path), with every side input such as SLEEP tied to the
level that sensitises the timed arc. The SPEF is in ns, fF and ohm and gives each wire its own resistance and
capacitance as the smallest pi ladder whose REMP lies within `--tol` (3 % by default) at the R_T and C_T of both
edges. Pin capacitances are left to the Liberty. The SDF is in ps with four decimals and carries dewl's cell delay of
each driver as an IOPATH and its wire delay to each load pin as an INTERCONNECT, rise and fall by output edge.

`sta/spef.tcl` reads the Liberty, the Verilog and the SPEF, so OpenSTA computes the delays itself, and `sta/sdf.tcl`
reads the SDF instead, so the path carries dewl's own delays. Both take their inputs from the environment, and both
report in ns and pF. For the example net, you run:

    build/dewl net --driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --layer met2 --length 1500um \
        --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --out build/views/net
    export DEWL_LIBERTY=build/lib/tt/dewl_lpflow_tt.lib DEWL_DIR=build/views/net DEWL_TOP=dewl_net
    export DEWL_SLEW=0.1 DEWL_LOAD=0.0005
    sta -no_init -exit sta/spef.tcl
    sta -no_init -exit sta/sdf.tcl

DEWL_SLEW is the `--slew` you gave dewl (in ns), and DEWL_LOAD is the load cell output that dewl net prints (in pF).
Each script prints `report_checks` from `in` rising and falling to every output, and the SPEF script also prints
`report_net` of each wire. Compare the arrival time at the load pin (`u_load_1/A`) with dewl's delay. The cell after
it is timed by OpenSTA from the Liberty in both scripts, and in the SDF script it sees the driver's slew, because
SDF carries no slew.

## Tools

dewl needs these tools on the machine, besides the Debian packages that `scripts/setup.sh` installs (cmake, g++,
Eigen, CLI11, nlohmann-json and Catch2):

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| the sky130A kit under `$PDK_ROOT` | device models, technology LEF, cell layouts and the Liberty headers |
| `signoff` | the project's sign-off, and the extraction of the cells' layouts (`signoff extract`) |
| Yosys | mapping a small design onto every Liberty dewl writes |
| OpenSTA (`sta`) | reading the Liberty files, inside `signoff run`, and the scripts in `sta/` |

The sign-off is `signoff run signoff/dewl.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is
not built or not met yet is listed in `signoff/pending`, which the test command prints.

## Layout

| folder | contents |
|---|---|
| `src/` | the library and the command, in include order from the bottom up (`util`, `line`, `ladder`, `spice`, `kit`, `model`, `views`, `timing`, `char`, `verify`, `cli`) |
| `decks/` | SPICE deck templates |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the project's own cases, planted faults |
| `synth/` | the Yosys mapping check |
| `sta/` | OpenSTA scripts for the views of dewl net and dewl path |
| `doc/` | the user guide and the design review |
| `lib/` | a small Liberty sample, generated by `dewl char` |
