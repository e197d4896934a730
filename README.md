# etacurve

etacurve characterises sky130_fd_sc_hd cells from 1.8 V down to 250 mV. It simulates the kit's own
transistor netlists with the kit's own device models in ngspice and writes Liberty NLDM that OpenSTA
and Yosys read, current-source models that ngspice plays back, and look-up tables of the devices the
cells instantiate. These netlists carry no layout parasitics, so the tables and pin capacitances
describe the cells without diffusion and wiring capacitance, and laid-out cells are slower than the
tables say. Every table value comes from our own runs. The kit's Liberty gives only the header and
the cells' structure (units, thresholds, index grids, pins, functions, arcs and areas).

## Commands

On a fresh machine these two commands do all the set-up. Both create the virtual environment in
`.venv` and install the Python packages the project imports.

| command | what it does |
|---|---|
| `make study` | characterises the whole grid of 51 corners into `build/lib`, and builds and checks the device tables of every flavour and size the seven cells instantiate |
| `make test` | runs the unit tests, characterises the CI sample from an empty cache, runs our own between-points check, builds and checks the device tables of the CI set, fits and plays back the current-source models of the CI sample, and then `signoff run` on both Liberty configurations of the sample and on `signoff/csm.toml` |

On 2 cores `make test` took 29.5 minutes at commit 4bb0916 (`taskset -c 0,1 env HOME=$(mktemp -d)
bash .ci/run` in a clean clone, 2026-12-22), within the specification's 60, with its csm step over
its budget line. `reports/cost.md` gives each step of the run at 48c0f66 against its budget, and
`signoff/pending` holds the row `todo:ci:time`.

The CI sample is two signoff configurations that share `signoff/common.toml`. `signoff/etacurve.toml`
holds all seven cells at tt_025C_1v80 and tt_025C_0v30 with the planted faults, and
`signoff/etacurve-hot-cold.toml` holds inv_1 and nor3_1 at tt_125C_0v25 and tt_n40C_0v40. At
tt_025C_0v30 and tt_n40C_0v40 no cell holds the bound between grid points yet, so `etacurve lib`
writes their libraries with no cell, and the configurations name no library there.
`make lib` characterises the sample alone, `make check` runs the fixed cases of
`tests/cases/between_points.toml` against what it wrote (each case lies on a cell that is left out
at its corner for now, so the check lists them as left out), and `make grid` reruns the check between
grid points that sets `etacurve/grid.toml`. `make floor` screens every combinational cell at all 51
corners, writes `reports/floor.md` and splits the full grid into `signoff/etacurve-full*.toml`, one
configuration per set of cells that pass the screen. `make csm` fits, writes and plays back the
current-source models of the six CSM cells at the supplies CI plays, into `build/csm`, and
`make csm-full` does so at every never-fitted supply for `signoff/csm-full.toml`. `make lut` builds
the device tables of the six CSM cells' flavours and sizes and of the 5 V nfet into `build/lut` and
checks them. The command line behind them is `python -m etacurve` (installed as `etacurve`), with
the subcommands `lib`, `grid`, `check`, `floor`, `csm`, `lut` and `report`. For example,

    .venv/bin/python -m etacurve lib --corners tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 -j 2

writes `build/lib/etacurve__tt_025C_1v80.lib` with inv_1 alone and names the other cells of the
configuration in its opening comment as left out.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, through ctypes |
| the sky130A kit under `$PDK_ROOT` | cell netlists, device models and the Liberty structure |
| `signoff` | the project's sign-off of the Liberty and the current-source models it builds |
| Python 3.11 with venv, make, patch | the package, its tests and signoff's planted faults; `make` installs numpy, scipy, liberty-parser, matplotlib, pytest and pytest-xdist into `.venv` |
| ngspice's XSPICE code model `table.cm` | the table3D models that the current-source models read |

signoff simulates the cells again and judges the Liberty (logic, liberty, arcs, reference, rebuilt
and faults). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which also lists every part of the plan that
is not built yet.

## Layout

| path | contents |
|---|---|
| `etacurve/kit.py` | kit paths from `$PDK_ROOT`, cell netlists read verbatim, device flavours and sizes, the Liberty header and cell structure |
| `etacurve/corners.py` | the corner grid, kit-style names and the slew scale |
| `etacurve/spice/` | libngspice through ctypes, the deck cache and the worker pool |
| `etacurve/decks/` | SPICE deck templates |
| `etacurve/measure.py` | threshold crossings, delay, transition and charge |
| `etacurve/arcs.py`, `etacurve/nldm.py` | arcs and side states, the functional screen and the sweeps |
| `etacurve/grid.py`, `etacurve/grid.toml` | transition points and loads added where lookup between points misses |
| `etacurve/lut.py` | device tables: sweeps, the writer and the one reader |
| `etacurve/checks/` | our own accuracy checks on what `lib` and `lut` wrote |
| `etacurve/report/` | generators of the cost and speed figures in `reports/` |
| `etacurve/liberty.py` | the Liberty writer |
| `etacurve/csm/` | current-source models: supplies, DC and AC sweeps, tables, the emitter, playback, the glitch cases and chains, and signoff's benches |
| `signoff/` | `etacurve.toml` and `etacurve-hot-cold.toml` (CI sample), `etacurve-full*.toml` (whole grid), `csm.toml` and `csm-full.toml` (current-source models), `pending` |
| `tests/` | unit tests, own inputs in `cases/`, planted faults in `faults/` |
| `doc/`, `reports/`, `samples/` | method notes and the review table, short reports, two Liberty samples |

## Method in brief

A unit of work is one cell at one corner. Its worker loads the deck once, screens the cell at DC
in every input state, and then applies each table point with `alter`. The input is a straight
ramp lasting the table's transition divided by 0.6, as the header's driver waveform gives, drawn as
up to ten collinear PWL segments so that ngspice steps finely across a fast edge. The load is an
ideal capacitor.

Each run is sized to the output edge it expects, which comes from the table points already run.
The largest step is a fortieth of the expected output transition, or of the expected delay where
that is shorter (down to a tenth of the transition), and never so small that a run needs more than
5000 steps. The run stops three expected transitions after the end of the input edge and the
expected delay. A run whose output has not settled within 10 % of its rail is repeated with twice
the expected transition, and one whose measured transition or short delay holds fewer than twenty
steps is repeated with what it measured, up to eleven runs in all. The run that gives an input's
charge goes on until the output lies within 1 % of its rail. A run that still fails leaves its arc
out, and then the whole cell is left out of that corner's Liberty so that STA never skips paths
through it. A unit test holds one point of inv_1 and nor3_1 at 0.30 V and 1.80 V, both edges, and
a short delay of nor3_1 at tt_125C_0v25, to within 0.3 % of a run with a tenth of the step.

Below 1.8 V the kit's transition index would lie far below the slews the cells make, so each
corner multiplies it by its slew scale. The scale is inv_1's mean output transition at the kit's
fourth load point, with a near-step input, divided by the same at tt_025C_1v80, to three digits.

`etacurve grid` runs every arc between grid points, at the middle of every transition interval
at every load and at the middle of every load interval, and compares each run with the bilinear
lookup of the table. Where a lookup misses 3.5 % or 1.4 ps, whichever is larger, the middle of that
interval joins the cell's index at that corner, up to 20 transitions and 24 loads per cell and corner.
Points once added stay, so a table that holds keeps its rows. Every delay and transition is judged
by the specification's 5 % or 2 ps, in `etacurve grid`, in `etacurve check between` and in signoff
alike. Near a zero crossing, where a slow input makes a delay change sign inside the table, that
leaves a lookup the 2 ps floor alone. No table meets that at a point close enough to the crossing,
so whether such a cell holds at a corner depends on where the runs between grid points fall. A
lookup that still misses the specification's bound leaves the cell out of that corner,
`etacurve/grid.toml` names the miss, and `signoff/pending` lists the cell with its measured error.
`reports/grid.md` gives, for each table, how many lookups still miss and the worst of them.

An arc that signoff cannot judge fairly is withheld. `etacurve/withheld.toml` names the cell, the
corner, the arc and the reason, the written Liberty leaves that timing group out and says so in its
opening comment, and `etacurve check between` fails unless `signoff/pending` lists it as
`withheld:CELL/CORNER/PIN-OUTPUT`. Today nor3_1's A to Y arc at tt_n40C_0v40 is withheld, because
signoff's arcs decks replace the project's reltol of 1e-4 with 1e-3 and then miss a near-zero fall
delay that the same deck at a finer step agrees with.

## Current-source models

`etacurve csm` builds a model per timing arc and side state at one temperature, valid over a range
of supplies, for inv_1, nor3_1, a21oi_2, xnor2_1, buf_8 and mux2i_1. A unit of work first
screens the cell at the grid's supplies for its functional floor and measures inv_1's slew scale at each supply it will
play. A second unit loads the cell once with every node of the arc held by a source and, at each
fitted supply, sweeps the input and the output from -0.2 VDD to 1.2 VDD in steps of VDD / 40 with
one nested `.dc`, reading the pull-up current from VPWR and the pull-down current into VGND. AC runs
at 1 Hz at every grid point between the rails give the capacitance matrix. Fitted supplies are
250, 270, ..., 390 and 400 mV and then every 50 mV to 1.80 V, from the floor up, and the supply
in the middle of each interval is never fitted.

The emitter writes `build/csm/TEMP/CELL__PIN_OUT_SENSE__SIDE.sp`, an ngspice subcircuit with the
cell's own ports whose opening lines give the arc, the side-input levels, the valid supplies and the
temperature. For example, a21oi_2's B1 arc has three models, `..._B1_Y_negative_unate__A1_0_A2_0`,
`..._A1_0_A2_1` and `..._A1_1_A2_0`. Each static current I is stored as asinh(g / I0) with g = I /
(1 - exp(-Vds / vT)), where Vds is the drop across its network (VDD - Vout for the pull-up, Vout for
the pull-down). I vanishes at its rail as that factor does, so g stays smooth there, and the models
rest where the cell does (inv_1's model within 1 uV of the cell at 1.80 V). XSPICE table3D models
read these tables over (Vin / VDD, Vout / VDD, VDD) from files beside the subcircuit, and B-sources
multiply them back by the factor of the drop into currents on VPWR, VGND and the output. Past a
table's range the drop is held at the range's edge, as table3D holds its inputs. The capacitive
currents are the tabulated capacitances times the rates of change that unit capacitors sense.
A circuit holding a model needs `.option pivrel=1e-15`.

Stacked arcs need more than the input and the output. nor3_1's three arcs, a21oi_2's A1 and A2 and its
B1 arc with A1 = 1 and A2 = 0 hold every internal node of the output's stage as a state of the model
(`* states:` in its opening lines, for example `a_109_297# a_193_297#` for nor3_1). We read the nodes
from the kit's netlist for each arc and side state (`etacurve/csm/states.py`), and two nodes that
exchanging them maps the stage onto itself are one state, as a21oi_2's twin pull-down nodes
`a_114_47#=a_285_47#` are. Devices in parallel on the same nets form a group, and each group sits in a
deck of its own, written from the kit's lines, with its gate, its two channel terminals and its body
each held by a source (`etacurve/csm/devices.py`). The deck sweeps the group's moving terminals, never
more than three, with nested `.dc` runs, and AC runs give its capacitances among them, a zero drop
taken 1 uV inside the rails as in the device look-up tables. One model load serves every temperature,
as there too. From the two channel terminals' currents we keep the channel current, half their
difference, as asinh(g / I0) with g = I / tanh(drop / 2vT) of the drop between them, which stays smooth
whichever way the channel is oriented, and the body current, their sum. B-sources sum the groups' currents at each
node of the model, so no table holds a node's net current. A group with two moving terminals has one
table3D over them and the supply, and one with three has a table3D per fitted supply, blended in the
supply. At every point such a model plays, each state is compared with the same net of the kit's cell
over the whole transient, within 2 % of the supply, and signoff's bench prints the worst as
`state_error_pct`.

xnor2_1's A and B arcs, buf_8's A arc and mux2i_1's S arc pass through two stages. We read the
stages from the kit's netlist: devices whose channels share a net other than a rail form one stage,
and the stage drives the one net that is a port or the gate of another stage
(`etacurve/csm/stages.py`). An arc is two-stage where its related pin is a gate of the stage that
drives an internal gate net of the output stage, for example xnor2_1's a_47_47#, buf_8's a_27_47#
and mux2i_1's a_283_205#. Each stage's devices, copied from the kit's lines, sit in a deck of their
own, and each stage is its own model over the voltages that control it, joined at the internal net
inside one subcircuit with the cell's ports (`* internal-net:` in its opening lines). The first
stage has the one-stage form over the related input and the net. An output stage driven by the net
alone has it too (buf_8). Where the related pin also reaches the output stage's gates (xnor2_1, and
mux2i_1's S), that stage depends on the related input, the net and the output, so it keeps one
table3D per fitted supply for each current and capacitance, blended in V(VPWR). Its gates and its
output run in steps of VDD / 20, and its nine capacitances sit on a cube of VDD / 10 steps between
the rails. mux2i_1's A0 and A1 arcs keep the one-stage form, since S holds
the internal net still. Of these three CI plays buf_8 alone, at 0.30 V and 25 C, to keep within
its time, and `etacurve csm --whole-sample` plays all three at every supply of the CI sample, as the
other cells play.

The models have known limits. In ngspice 45 the table3D model's AC gain for its y input is
overwritten by the z one, so an AC analysis of a model is wrong, and we judge the models by
transients only. The static currents follow the subcircuit's own VPWR as it moves, but every
capacitive current returns to VGND, so the cell's capacitive coupling to VPWR is not modelled. The
two-stage cells' models hold no internal node of a stage as a state yet.

Playback drives the model and the kit's cell with the same ramp or exponential edge into the same
load, at four input transitions and loads drawn with a fixed seed per arc and edge inside the
supply's NLDM index ranges and off their grid points, plus the case at the delay's zero crossing
where one lies in the range. Each model plays in a deck of its own. A model is delivered only for
the supply intervals whose never-fitted middle passes within the specification's 5 % or 2 ps at
every point, the case at the zero crossing included (`etacurve/bound.py`). That case's delay is
a thousandth of its input transition or less, so 5 % of it asks more of a model than any drawn point,
and it cuts inv_1's model at every subthreshold supply of the CI sample. A miss or a playback that
fails cuts the model there, and `signoff/pending` must name every cut as
`todo:csm:cut:MODEL:TEMP:SUPPLY`, which `etacurve csm` checks. signoff's bench
(`python -m etacurve.csm.bench`) plays the delivered models again against the netlist and model
header signoff hands it, and prints the worst delay and slew errors that the rows of
`signoff/csm.toml` bound, with the number of the cell's arcs that have no delivered model at that
supply. A models row holds that number to 0 at every supply, and where models are cut it stands in
`signoff/pending`, so signoff reads OPEN until they pass. The delay, slew, states, glitch and chain
rows name only the supplies where the cell has a model delivered, as rows name only the corners where
a cell works. `reports/csm.md` gives the figures of a
named run.

The kit's cell and the models play in decks of their own, one transient each, with the step fitted
to that side's edge. The cell's deck holds the kit's models, the options with ngspice's seed fixed at
1, the temperature and `.param vdd`, the lines signoff gives a bench, so that the cell's deck is the
same circuit in `etacurve csm` and in signoff's bench. Its runs are cached under the deck as ngspice
reads it: every `.include` and `.lib` section read in, comment and blank lines left out, and the name
after `.ends` dropped (`etacurve/spice/deck_text.py`). signoff's bench therefore finds the kit cell's
runs in `build/cache/csm.sqlite` exactly when the netlist and header it is handed read in as ours,
and simulates them otherwise. It never takes a model's run from a cache, and prints how many cell runs
it found and how many runs it simulated. A model with states plays on one deck with the cell, because
its states are compared with the cell's nets over the same transient, so signoff's bench simulates
both sides of those runs. The search for each zero crossing runs on the cell's deck alone, first in
one unit per cell and supply of `etacurve csm`, so that the playback units and signoff's bench find
its runs in the cache and search again only where the netlist differs.

Two more stimuli play at 0.30 and 0.875 V at 25 C. In the glitch cases the kit's xnor2_1 drives each
model's related pin on one side and the cell's on the other, its inputs switching a fraction of its
own delay apart, so that the model's input capacitance loads the upstream gate as the cell's does.
For each pulse we find three separations on the cell's side: a full pulse, a partial pulse whose
peak passes the driven output's threshold by 20 % of the supply, and one that peaks at the
threshold. Where the cell's pulse passes the threshold by 10 % of the supply we judge the crossing
delays, counted from A's edge for the leading edge and from B's for the trailing one. Elsewhere we
judge the peak in percent of the supply and the width at half the peak. In the chains inv_1's model
drives each of nor3_1's models into a load, against the same chain of kit cells, at every supply of
the CI sample. A glitch miss cuts the driven model, and a chain miss cuts nor3_1's model at that
supply. `etacurve csm` writes the separations it found into `build/csm/glitch.json`, and signoff's
glitch bench plays those same separations on signoff's netlist without searching again. signoff
hands a command bench the netlist of its own cell only, so the benches `--glitch` and `--chain` take
the xnor2_1 and the chain's inv_1 from the kit's files. `etacurve csm --sides` also plays every
model against the cell held in its arc's other side states, for the table in `reports/csm.md`.

Each measured point is cached in `build/cache/ngspice.sqlite` under the SHA-256 of everything that
reaches ngspice (deck with the cell's netlist, alter lines, analysis, options, ngspice version and
the digest of the model files), so a changed netlist or option always simulates again.

`etacurve csm` keeps its screens and slew scales in `build/cache/csm.sqlite` and its tables in
`build/cache/csm_tables`, keyed the same way with the axes and the AC frequency added.

## Device tables

`etacurve lut` reads the flavours and sizes from the cells' netlists. CI takes the six CSM cells,
which give nfet_01v8 at W 0.65 um and pfet_01v8_hvt at W 1 um, and adds nfet_g5v0d10v5 at W 1 um,
L 0.5 um. `--full` takes all seven cells, which add three more sizes and special_nfet_01v8 from
dfxtp_1. Each device gets one table per temperature (-40, 25 and 125 C) in
`build/lut/DEVICE__TEMPERATURE.npz`, for example `sky130_fd_pr__nfet_01v8__w650_l150__025C.npz`.

| array | axes | unit |
|---|---|---|
| `vgs_mv`, `vds_mv` | 5 mV steps to 0.45 V, then 25 mV to the header's 1.80 V (50 mV to 5.0 V for the 5 V nfet) | mV |
| `g` | [Vgs, Vds] | A |
| `capacitance_vgs_mv` | the same points as `vgs_mv` | mV |
| `cgg`, `cgs`, `cgd`, `cdd` | [capacitance Vgs, Vds] | F |

The stored current is g = Id / (1 - exp(-Vds / vT)). Id is exponential in Vgs below threshold and
linear in Vds near zero, so log g is smooth enough for cubic splines. A pfet's table holds magnitudes (Vsg, Vsd and the current out of the
drain). One nested DC sweep gives each current table. The capacitances come from AC runs at 1 Hz
with every terminal held, one run per row of Vgs, on a deck that holds two copies of the device per
drain level. In one copy the gate is driven and the source is driven in quadrature, so the imaginary
part of the gate current gives Cgg and its real part Cgs, because the gate conducts nothing in the
kit's models. In the other copy the drain is driven. The Vds = 0 column of every table is taken at
Vds = 1 uV, the forward limit. BSIM4 exchanges source and drain at Vds = 0, where the capacitances
jump, and its gds, which the plan first named for that column, leaves out the series resistance
outside the channel (1.28 times too high on nfet_01v8 at -40 C and Vgs 1.80 V).

Every user reads the tables through `etacurve.lut.Table`, which interpolates log g and each
capacitance with cubic splines and refuses a point outside the axes. For example,

    Table("build/lut/sky130_fd_pr__nfet_01v8__w650_l150__025C.npz").current(0.3, 0.3)

gives the drain current at Vgs = Vds = 0.30 V in amperes.

`etacurve check lut` compares each table with an operating point and AC runs of the device alone in
a deck of the check's own, at eleven seeded off-grid points per device and at the fixed points of
`tests/cases/lut_points.toml`, found in review. The seeded points lie off both axes, in the first and
last intervals, with Vgs and Vds far apart, and in moderate and strong inversion, where the currents
are large enough for their 2 % to rule. The bound is 2 % or 1 pA for Id and 2 % for each
capacitance. A miss fails the check, and a device that misses is listed in `signoff/pending` as
`todo:lut:left-out:DEVICE` with its error, which keeps its tables out of `build/lut` and in
`build/lut/left_out`. Today the four pfet_01v8_hvt sizes stand there, because their Cgs at 125 C
misses in the first Vds interval. `etacurve lut` keeps the branch currents of each sweep in
`build/cache/lut_sweeps` and the check those of its direct runs in `build/cache/lut.sqlite`, keyed
by the deck text, the axes, the temperature, the ngspice version and the digest of the model files. `reports/lut.md` gives the
check's figures for every device and the plots of each flavour.
