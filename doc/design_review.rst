Design review
=============

This table keeps every case found against the plan, with its fix and the test or run that covers
it. P1 to P3 are facts measured while planning. R1 to R11 come from the first review of the plan.
S1 to S5 come from the second review, C1 to C11 from the review of the change that S3 asked for,
and K1 to K14 from the review of the cost repair (the step fitted to the output edge, refinement on
both axes, the fixed between-points cases and the two-part CI sample). R12 to R16 come from the
review of the plan's current-source models, M1 to M11 were found while building them, and the V
cases come from the review of that build. N1 to N5 were found while adding a21oi_2, the glitch cases
and the chains, and the G cases come from the review of that change. T1 to T6 were found while
adding the two-stage cells, and the U cases come from the review of that change. R22 and Z1 to Z5
belong to the zero-crossing class's continuous bound, and the Y cases come from the review of that
change. R3, R11, R20, R21 and H1 to H5 belong to the device tables, and the L cases come from the
review of that part. R17 to R19 and D1 to D9 belong to the device-state models of the stacked arcs,
and the W cases come from the review of that change. The B cases come from the review of signoff's
benches taking the kit cell's runs from the cache, and the Q cases from the review of the zero-crossing
search on the cell's deck. Z6 is the class's own fault, and the E cases come from the review of its
repair, which judges every delay by the specification's bound. Where the part is not built yet, the
covering entry is its row in ``signoff/pending``.

Cases measured while planning
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - inv_1 at 0.25 V, -40 C, 2 fF falls in 466 µs with ngspice's default gmin of 1e-12 against
       1167 µs with 1e-15.
     - high
     - gmin=1e-15 in ``signoff/common.toml``, whose [spice] options both signoff and
       ``etacurve lib`` read. The configuration reader refuses options without gmin.
     - ``tests/test_config.py``, and every CI run of signoff.
   * - P2
     - At -40 C the hvt pull-up conducts about as much as the nfet leaks, so inv_1's high level is
       82.3 % of 0.30 V and 61.0 % of 0.25 V.
     - high
     - Every unit screens its cell at DC in every input state first. A failing cell is left out of
       that corner's Liberty with its measured levels.
     - ``tests/test_library.py`` (reason text). The functional-floor report is
       ``todo:report:floor``.
   * - P3
     - alterparam needs reset, which parses the 2 MB model library again (seven runs took 48 s
       against 9 s).
     - medium
     - One deck per cell and corner, loaded once. Points are alter lines on the sources and the
       load capacitor.
     - ``reports/cost.md`` shows one load per unit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CSM charges from an AC run at every bias point need millions of runs per arc.
     - high
     - Charges from BSIM4 terminal charges of the same .dc sweep, checked by AC at a few points.
     - Not built: ``todo:csm:*``.
   * - R2
     - The characterisation budget priced every cell as inv_1.
     - high
     - Each cell's run time is measured at every CI corner, and the five cells not built yet are
       priced by their transients and transistors. The step follows the output edge, so a
       transient costs a fifth of what it did, and the CI sample is two configurations: seven
       cells at tt_025C_1v80 and tt_025C_0v30, inv_1 and nor3_1 at the hot and cold corners.
     - ``reports/cost.md``, from a named run of ``make test`` on 2 cores.
   * - R3
     - The device-table transform is 0/0 on the Vds = 0 row.
     - high
     - The first row holds vT times gds, and non-finite values are errors.
     - See the section on device tables below.
   * - R4
     - The counter's example start state switches nothing, and STA's worst path may be false.
     - high
     - Runs start from 0110 and 1110 and OpenSTA is asked for that path and those edges.
     - Not built: ``todo:counter``.
   * - R5
     - A static screen cannot judge the flip-flop.
     - high
     - A transient write and hold sequence for sequential cells.
     - Not built: the dfxtp_1 row of ``signoff/pending``.
   * - R6
     - A cell left out by the screen would fail its CSM spec rows at that corner.
     - high
     - CSM rows name only the cell's functional corners.
     - Not built: ``todo:csm:*``.
   * - R7
     - The copied header keeps default_operating_conditions tt_025C_1v80, and OpenSTA warns at
       every other corner.
     - medium
     - The writer sets default_operating_conditions, operating_conditions, nom_process,
       nom_voltage, nom_temperature and voltage_map to the corner.
     - ``tests/test_liberty.py``, and signoff's liberty check (no warning) at the three
       subthreshold CI corners.
   * - R8
     - Delays cross zero inside the scaled transition range.
     - medium
     - The stop time counts from the end of the input edge and the expected delay enters it only
       when positive. ``etacurve grid`` runs between grid points on both axes and splits the
       interval that misses, but never one in which the delay changes sign, and judges a delay
       under a tenth of its input transition as a share of that transition. The points are
       committed per cell and corner in ``etacurve/grid.toml``.
     - ``tests/test_grid.py``, signoff's arcs check at the CI corners, and ``reports/grid.md``,
       which lists every lookup of our own runs that still misses.
   * - R9
     - Log-magnitude interpolation between fitted supplies cannot pass through zero current.
     - medium
     - asinh(I / I0) in tables and between supplies, with the pull-up and pull-down currents
       tabulated apart (R16).
     - ``tests/test_csm_tables.py`` (round trip through zero) and R16.
   * - R10
     - Crossings of a partial glitch are ill-conditioned.
     - medium
     - Peak height and width at half the peak where the output does not pass the threshold by 10 %.
     - Not built: ``todo:csm:*``.
   * - R11
     - The flip-flop widens the device-table set to nine devices.
     - medium
     - Tables for the two devices of the six CSM cells and nfet_g5v0d10v5.
     - See the section on device tables below.

Second review
-------------

Each case was tried with the shortest run that shows it, on throw-away decks at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The study would divide the delay of one mapped netlist by the delay of another, mapped with
       a different library, and blame the mapping change on scaling.
     - high
     - The study maps the counter once with the cells that every compared corner holds, and times
       that netlist and path at each corner. The per-library mapping stays a separate check.
     - Not built: ``todo:study:one-netlist``.
   * - S2
     - Interpolating asinh(I / I0) between the 0.40 V and 1.80 V fits crosses threshold. For
       nfet_01v8 at 25 C the on-current at 0.90 V is 20.8 µA, and the interpolation gives 86.6 nA,
       240 times too little.
     - high
     - More fitted supplies between 0.40 and 1.80 V, one supply kept back in each interval, and no
       interpolated model in an interval whose kept-back supply has not passed.
     - Not built: ``todo:csm:supply-intervals``.
   * - S3
     - A cell written with one arc left out lets Yosys map it while OpenSTA drops every path
       through the missing edge.
     - high
     - When any arc of a cell fails at a corner, the whole cell is left out of that corner's
       Liberty and named with the failed arc and its reason.
     - ``tests/test_library.py`` and the review below (C1 to C11).
   * - S4
     - a21oi_2 B1 to Y has three side states whose rise delays differ by 36 % at 1.80 V and 53 %
       at 0.30 V (10 fF), so one CSM per arc plays the wrong edge for two of them.
     - high
     - One CSM per side state, named with its side-input levels. NLDM keeps the slowest state.
     - Not built: ``todo:csm:side-states``.
   * - S5
     - The full configuration names every cell at every corner, so a cell below its functional
       floor (inv_1 at tt_n40C_0v30, 82.3 % of the rail) holds a pending row that no work can
       remove.
     - medium
     - ``etacurve floor`` screens every combinational cell at all 51 corners and writes one full
       configuration per set of cells that pass, with the failing levels in ``reports/floor.md``.
       The flip-flop's transient screen is not built, so it stays at every corner.
     - ``tests/test_floor.py`` and the run named in ``reports/floor.md``. The flip-flop's screen is
       ``todo:floor:sky130_fd_sc_hd__dfxtp_1``.

Review of the whole-cell rule
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Arcs of both senses on one pin (mux2i_1 S, xnor2_1) match two measured arcs, and the writer
       raised for the whole corner.
     - high
     - The writer matches arcs on timing_sense too and still demands exactly one.
     - ``tests/test_liberty.py``.
   * - C2
     - An error inside the writer ended the run and left older Liberty files in place.
     - medium
     - A cell whose group cannot be built is left out with the reason and the run exits 1. Each
       corner's old files are deleted before it is written.
     - ``tests/test_liberty.py``.
   * - C3
     - A cell left out at one corner but mapped from another library becomes a black box in
       OpenSTA, which then drops its paths without an error.
     - medium
     - The counter flow is to map with cells present at every compared corner and to treat
       OpenSTA's black-box warning as an error.
     - Not built: ``todo:study:one-netlist`` and ``todo:counter``.
   * - C4
     - A wildcard pending row for a cell would hide a later failure of that cell.
     - medium
     - No ``*/present`` row may name a cell that the method has taken through.
     - ``tests/test_pending.py``.
   * - C5
     - Cells not characterised in a run were missing from the corner's JSON summary.
     - low
     - They are listed there with their reason.
     - ``etacurve lib`` output at every CI corner.
   * - C6
     - Both S arcs of mux2i_1 carried the same name in failure messages.
     - low
     - An arc's name holds its timing_sense and its when condition.
     - ``tests/test_arcs.py``.
   * - C7
     - A failed cell kept a partial pin capacitance in its summary.
     - low
     - A cell with a failed arc reports no pin capacitance.
     - No test yet. The rule sits in characterise_on in ``etacurve/nldm.py``.
   * - C8
     - A run whose output settled but whose crossing could not be measured was repeated ten times
       and reported as unsettled.
     - low
     - Such a run raises at once with the measurement's own message.
     - ``tests/test_nldm.py``.
   * - C9
     - The log did not name the cells left out for a failure.
     - low
     - Each left-out cell is printed with its reason.
     - ``etacurve lib`` output.
   * - C10
     - A measured arc that no kit timing group names would be dropped silently.
     - low
     - The writer refuses a cell whose measured arcs and timing groups differ in number.
     - ``tests/test_liberty.py``.
   * - C11
     - A hung ngspice run would stop the whole build.
     - low
     - None. Limits are counts, never seconds. ngspice ends a stuck transient itself with
       "timestep too small", which fails the arc.
     - ``tests/test_ngspice.py`` (a run that never settles raises).

Review of the cost repair
-------------------------

A reviewer with no part in the change tried to break it with short ngspice runs in a copy of the
project, comparing runs by the step rule with runs at a tenth of the step on 208 edges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The grid file in the tree at the time left inv_1 and nor3_1 out at three CI corners, so
       neither planted fault could be caught and the fixed-case gate ran no case and passed.
     - high
     - The grid file is written by one run of the final code. A cell that the grid file leaves
       out must stand on the pending list, no planted fault's cell may be left out at its corner,
       and the gate fails on a left-out cell that the pending list does not name.
     - ``tests/test_pending.py``, ``tests/test_between.py`` and the run named in
       ``reports/grid.md``.
   * - K2
     - Cells were left out at the refinement target of 3.5 %, not at the specification's 5 % or
       2 ps (nor3_1 at tt_025C_0v30 for +4.8 %).
     - high
     - Refinement still splits at 3.5 % or 1.4 ps, but only a miss of 5 % or 2 ps keeps a cell out.
     - ``tests/test_grid.py``.
   * - K3
     - An interval in which the delay changes sign is never split and never keeps a cell out, yet
       its lookup can miss by far more than 5 % of the delay (nor3_1 C fall at tt_025C_0v30,
       3.698e6 ns and 2.04 fF, run 5768 ns against lookup 2476 ns).
     - high
     - None to the rule, which the cost repair set because a share of a delay near zero cannot
       converge. Such a miss is 0.09 % of its input transition. signoff passed near-zero lookups
       6.9 % and 11.9 % away from its own runs at the first landing (inv_1 and nor3_1 at
       tt_n40C_0v40), so it does not judge them by a share of the delay alone. Every such lookup
       stays listed in ``reports/grid.md`` with its error as a share of the input transition.
       Since Z2 such intervals are split like any other.
     - signoff's arcs check at the CI corners, and ``reports/grid.md``.
   * - K4
     - A slow input against a fast output (buf_8 at 1.80 V, 1.775 ns into 0.5 fF) needed over
       5000 steps at a fortieth of the expected transition and raised at once.
     - medium
     - The step grows to a 5000th of the stop where the span would need more, and the run counts
       only if its measured span still holds 20 steps. A refusal under the step cap of the input
       edge counts as an attempt and doubles the expected transition.
     - ``tests/test_nldm.py``.
   * - K5
     - The slew-scale run keeps the kit's 0.01 ns input at every corner, and the step cap of a
       million input edges then holds a run to 83 ms. At tt_n40C_0v32 to 0v38 inv_1's transition
       is longer (54.5 ms at 0v36), so those corners of the full grid get no scale.
     - high for the full grid, none for CI
     - Not fixed. The near-step input is to follow the corner's expected transition.
     - ``todo:full:slew-scale-near-step``.
   * - K6
     - ``etacurve grid`` wrote the grid file after every round with no cell left out, so a run that
       stopped early left a half-refined file.
     - medium
     - The grid file is written once, after the last round.
     - ``etacurve/library.py`` (refine).
   * - K7
     - The fixed-case gate judged only the delay table, and passed a library whose fall transition
       tables were doubled.
     - medium
     - The gate judges the transition table of each case too.
     - ``tests/test_between.py``.
   * - K8
     - The gate judges a delay under a tenth of the input transition as a share of that
       transition, which can be looser or tighter than a share of the delay.
     - medium
     - None. It is the plan's zero-crossing class, and signoff stays the judge of the same points.
     - ``tests/test_between.py``.
   * - K9
     - The gate accepted a missing cell with any recorded reason, even "not characterised in this
       run".
     - medium
     - A left-out cell must stand on the pending list as not present at that corner.
     - ``tests/test_between.py``.
   * - K10
     - A miss between loads and between transitions always split the load interval, even where the
       transition axis was to blame.
     - low
     - Where a run at the same transition middle on one of the two grid loads missed too, only
       the transition interval is split.
     - ``tests/test_grid.py``.
   * - K11
     - A delay much shorter than the output transition came out up to 1.1 % off (xnor2_1 at
       1.80 V, delay -7 ps), 0.56 % for nor3_1 C rising at tt_125C_0v25.
     - low
     - The step resolves the delay where it is shorter than the transition, down to a tenth of
       it, and a run counts only if the measured delay or transition holds 20 steps.
     - ``tests/test_nldm.py`` and the tenfold test in ``tests/test_ngspice.py``, which holds
       that nor3_1 point to 0.3 %.
   * - K12
     - The pin charge was integrated only to the stop, where the output lies within 10 % of its
       level, and missed the Miller charge of the rest (5.5 % for nor3_1 C at 1.80 V).
     - low
     - The run that gives the charge goes on until the output lies within 1 % of its level.
     - ``tests/test_ngspice.py`` (pin charge against an independent run).
   * - K13
     - ``etacurve lib --cells`` with a cell that only the first configuration holds stopped with an
       error at the second.
     - low
     - Cells are chosen per configuration, as corners are.
     - ``tests/test_library.py``.
   * - K14
     - ``reports/grid.md`` came from an older run than ``etacurve/grid.toml``.
     - low
     - Both are written by one run, which the report names.
     - ``reports/grid.md``.

Review of the current-source models
-----------------------------------

R12 to R16 are the plan review's cases, with what the build did about each. M1 to M11 were met
while building ``etacurve csm`` for inv_1 and nor3_1, each shown by a short ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Summed BSIM4 terminal charges give 0.005 fF where AC gives 0.50 fF on inv_1's output at
       1.80 V.
     - high
     - Capacitances come from AC at every grid point between the rails, four terms per point
       (each node's own and each node's current per volt on the other), held beyond the rails.
     - ``tests/test_csm_ngspice.py``: the stored terms against an AC run of our own deck at three
       bias points within 2 %, and the summed charges at 0.0048 fF against 0.50 fF.
   * - R13
     - The supply grid was too coarse above threshold and no run played the never-fitted supplies.
     - high
     - Fits at 250 to 390 mV every 20 mV, 400 mV, then every 50 mV to 1.80 V from the floor up.
       Every interval's middle is never fitted, and a model covers only intervals whose middle
       passed playback.
     - ``tests/test_csm_playback.py`` (middles, neighbours), ``signoff/csm.toml`` rows at 0.30 and
       0.875 V with ``at``, and ``reports/csm.md``.
   * - R14
     - A stack state needs four table axes, and table3D has three.
     - high
     - nor3_1's A and B models keep one table3D per fitted supply over the input, the output and
       the stack node, blended by hat weights in V(VPWR).
     - ``tests/test_csm_emit.py`` (weights), ``reports/csm.md``.
   * - R15
     - Seeded draws at subthreshold land near a delay that crosses zero.
     - high
     - Each arc's crossing is found by bisection at the smallest load before the draws and kept as
       a case of every run. A point whose delay is under a tenth of its input transition is judged
       by its crossing time as a share of that transition.
     - ``tests/test_csm_playback.py`` (the class just inside and outside its limit).
   * - R16
     - asinh of the net current collapses at inv_1's switching point at 1.80 V.
     - high
     - Pull-up and pull-down currents are tabulated apart, each of one sign inside the rails, and
       a B-source subtracts them.
     - ``tests/test_csm_ngspice.py``: at Vin 0.7875 V and Vout 0.90 V the model's pull-up current is
       0.77 % and its pull-down current 1.2 % from a direct operating point.
   * - M1
     - ngspice's ddt() in a B-source keeps its history from one transient to the next in a loaded
       circuit: the third of three runs gave 0 A where the first gave 2 nA.
     - high
     - The capacitive currents use the rate of change that a 1 fF capacitor senses through a
       0 V source.
     - ``tests/test_csm_emit.py`` (a repeated transient).
   * - M2
     - table3D's AC gain for its y input is overwritten by the z one, so an AC run of a model is
       wrong.
     - low
     - None in the model. We judge models by transients only and note it in the README.
     - Nothing runs AC on a model.
   * - M3
     - At 1 MHz nor3_1's output capacitance at 0.30 V came out 1.21 fF where 1 Hz gives 1.44 fF,
       because internal nodes behind subthreshold channels do not follow.
     - high
     - AC at 1 Hz.
     - ``etacurve/csm/sweep.py``; the inv_1 terms at 1 Hz agree with 1 MHz in
       ``tests/test_csm_ngspice.py``.
   * - M4
     - Capacitances on a grid of VDD / 20 missed those on VDD / 40 by up to 29 % in Cm at 0.31 V
       and 83 % at 0.90 V between the rails.
     - medium
     - AC at every VDD / 40 point between the rails.
     - ``etacurve/csm/sweep.py`` (CAPACITANCE_AXIS).
   * - M5
     - An operating point of a model from all nodes at 0 V meets a singular matrix at the output,
       and ngspice's relative pivot threshold of 1e-3 rejects the output row's small derivatives.
     - high
     - ``.option pivrel=1e-15`` in every deck that holds a model. Playback lets through only a
       singular-matrix warning on a model's output or stack node when dynamic gmin stepping then
       completes; any other message fails the run.
     - ``tests/test_csm_emit.py`` (a model switching in ngspice) and every playback.
   * - M6
     - Outside its axes table3D holds the edge value with no slope, so a Newton step beyond the
       range strands a node, and sinh of a large step overflowed.
     - medium
     - 1 uS pulls the output and stack node back beyond the range, and sinh turns into its tangent
       a little past the table's values.
     - Every playback.
   * - M7
     - Linear interpolation of asinh between a rail, where a current is zero, and the next grid
       point underestimates it: inv_1's model rests at 0.2954 V where the cell rests at 0.2998 V at
       0.30 V, and nor3_1's stack model at 0.286 V.
     - medium
     - Each static current is stored as asinh(g / I0) with g = I / (1 - exp(-Vds / vT)), the drop
       across its network, and the B-source multiplies the factor back. g is smooth at the rail, and
       inv_1's model at 1.80 V rests within 1 uV of the cell. inv_1's worst playback error at
       0.30 V, 25 C fell from 2.00 % in delay and 2.82 % in slew to 0.03 % and 0.02 %.
     - ``tests/test_csm_emit.py`` (the stored quotient and the rail row) and
       ``tests/test_csm_ngspice.py`` (the model's rest levels against the cell's at 1.80 V).
   * - M8
     - nor3_1's two-voltage models missed in delay by 7.9 % (A) and 5.8 % (B) at 0.30 V and by
       21.6 % and 7.0 % at 1.80 V, and kept C within 1.7 % in delay and 3.1 % in slew.
     - high
     - A and B hold the stack node next to the output as a state.
     - ``reports/csm.md`` gives both forms' errors.
   * - M9
     - nor3_1's stack-state models meet no operating point at 0.875, 0.90 and 1.80 V, where gmin
       and source stepping fail.
     - high
     - With the rail factor of M7 and the held drop of N2 the operating point is found. The
       stack-state models then miss in delay above threshold (nor3_1 A by 31.6 % at 0.90 V, with
       its slew within 1.9 %) and are cut there.
     - The stack-state models gave way to the device-state models (R17 to R19, D1), which pass at
       0.875 V in ``reports/csm.md``.
   * - M10
     - With the output current formed as the pull-down current less the supply and stack-source
       currents, two large interpolated currents nearly cancel and the slope had the wrong sign.
     - medium
     - The link current from the stack node towards the output was tabulated instead. The
       device-state models sum one-signed channel currents at each node and hold no net current.
     - R17.
   * - M11
     - With every model of a cell in one deck, one model's failed operating point stopped the
       playback of the others.
     - medium
     - Each model plays in a deck and process of its own, in the build and in signoff's bench.
     - ``reports/csm.md`` (C delivered where A and B are cut).

Review of the current-source models as built
--------------------------------------------

A reviewer with no part in the build tried to break it in a copy of the project at commit 26a4ed5,
with short ngspice runs of inv_1 and nor3_1, and with signoff's bench started from a script that
sets the variables signoff sets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bench judged whatever models it found. With nor3_1's A and B cut at 0.90 V it printed
       C's figures alone and signoff passed the cell there.
     - high
     - The bench prints ``models_missing``, the arcs and side states of the cell that have no
       delivered model at the supply, and a models row per cell and temperature bounds it at 0.
       Missing models stand in ``signoff/pending`` as ``csm:spec:*_models_*`` rows, so signoff reads
       OPEN while they are missing. CI still fails on any delay or slew row there.
     - ``signoff/csm.toml`` and every CI run of it.
   * - V2
     - At -40 C inv_1's slew scale cannot be measured at 0.34 to 0.38 V, which stopped
       ``etacurve csm --full`` before it built anything.
     - high
     - A supply without a slew scale is left out with the reason, the rest go on, and the run exits
       non-zero. The near-step input is the Liberty's open case K5.
     - ``todo:csm:slew-scale-near-step``.
   * - V3
     - A run with ``--cells`` deleted other cells' models and their scales.
     - medium
     - Only the run's own cells and temperatures are removed, and ``ranges.json`` is merged.
     - ``etacurve/csm/build.py``.
   * - V4
     - The models rest 1 to 3 % of the supply off the cell's levels (M7), which playback never
       compares.
     - medium
     - The rail factor of M7.
     - ``tests/test_csm_ngspice.py`` compares the model's rest levels with the cell's.
   * - V5
     - Every capacitive current returns to VGND, so the cell's coupling to VPWR (about 0.5 fF from
       inv_1's input) is missing when the supply moves.
     - medium
     - Stated in each model's opening lines and in the README.
     - The model template.
   * - V6
     - A supply below the floor was dropped in silence, the run exited 0 with nothing built, and an
       earlier run's histograms stayed behind.
     - medium
     - Such supplies are left out with the reason and the run exits non-zero. The run removes its
       own cells' earlier playback files.
     - ``etacurve/csm/build.py``.
   * - V7
     - Draws kept clear of the kit's index points but not of those ``etacurve/grid.toml`` adds.
     - low
     - The index of a supply with a Liberty corner includes the added points.
     - ``tests/test_csm_build.py``.
   * - V8
     - The exponential edge's 20 to 80 % time is 0.990 of the ramp's, since 1.4 stands for
       ln 4 = 1.386, and the ramp's share was a fixed 0.6.
     - low
     - The time constant stays the specification's transition / 1.4. The ramp's share comes from the
       header's thresholds.
     - ``etacurve/csm/playback.py``.
   * - V9
     - ``--supplies 0.255`` ended in a traceback after the fit, and ``around`` at a floor of 1.80 V
       raised IndexError.
     - low
     - A played supply must be fitted or a middle, checked before any fit.
     - ``tests/test_csm_build.py``.
   * - V10
     - A garbled ``ranges.json`` and a pending row ``todo:csm:cut:*`` ended in tracebacks.
     - low
     - Both are read strictly and refused with a message.
     - ``tests/test_csm_build.py``.
   * - V11
     - The pending check kept misspelled cut rows and never compares a row's quoted figure with the
       miss.
     - low
     - A cut row must be spelled as a cut key. The quoted figures are not compared.
     - ``tests/test_csm_build.py``; the comparison is open.
   * - V12
     - The table cache key left out the AC frequency and the axes, and the slew key the thresholds
       and index points.
     - low
     - All of them are in the keys, and the README names the CSM caches.
     - ``etacurve/csm/sweep.py``.
   * - V13
     - The tolerated singular-matrix warning also matched the transistor cell's output, and one
       completed gmin stepping excused warnings after it too.
     - low
     - The pattern leaves ``out_cell`` out, and a warning is excused only where a completed gmin
       stepping follows it.
     - ``etacurve/spice/ngspice.py``, ``etacurve/csm/playback.py``.
   * - V14
     - ``reports/csm.md`` was cited before any run had written it, and three helpers were unused.
     - low
     - ``reports/csm.md`` comes from the CI run at commit 4a8a5ac, and the helpers are gone.
     - ``reports/csm.md``.


Side states, glitch cases and chains
------------------------------------

N1 to N5 were met while adding a21oi_2, the glitch cases and the chains, each shown by a short
ngspice run at 25 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - In a chain at 0.90 V, inv_1's model drove nor3_1's C model 6.4 % late in delay and 9.2 % in
       slew, where each passes alone. The first model's low level sat above the cell's (M7), and
       nor3_1's pull-up current depends steeply on that level.
     - high
     - The rail factor of M7.
     - The chains at 0.30 V and 0.26 V in ``reports/csm.md``. At 0.90 V no chain plays now, since
       nor3_1's C model is cut there by its glitch cases.
   * - N2
     - With the rail factor, nor3_1's A model at 0.90 V found its operating point with the stack
       node at -0.54 V where the cell's rests at 0.266 V. Past the table's range the factor of the
       actual drop grew to 1e9 while the table held a quotient of the wrong sign.
     - high
     - The factor takes its drop from the node voltages held to the table's range, as table3D
       holds its inputs, and the model then rests its stack node at 0.262 V. Its delay still misses
       by 31.6 % at 0.90 V, because a falling input drives the stack node to -0.14 V. The
       device-state models hold both pull-up nodes and pass at 0.875 V (D1).
     - A transient of the model and the cell at 0.90 V, 25 C, printing both stack nodes.
   * - N3
     - a21oi_2's A2 model and its B1 model with A1 = 1 and A2 = 0 miss at 25 C (A2 by 7.0 % in slew
       at 0.30 V), because their nfet stack nodes a_114_47# and a_285_47# float and are no state of
       the model.
     - high
     - Both models hold the pull-down node as a state in the device-state form (R19) and pass at
       every supply CI plays, except B1 with A1 = 1 and A2 = 0 at 0.875 V (D6, D7).
     - ``reports/csm.md`` and the cut rows in ``signoff/pending``.
   * - N4
     - a21oi_2 fails the screen at every grid supply up to 0.40 V at -40 C, so no fitted supply of
       the CI sample lies above its floor there.
     - medium
     - The build lists such supplies as below the floor and fails only on other left-out supplies.
     - ``todo:csm:floor-above-grid`` and ``reports/csm.md``.
   * - N5
     - A glitch run of nor3_1's A model at 0.30 V alternated between two stop times and failed after
       11 runs: a settled run set the next stop at the pulse's half-peak end, where the cell's
       output still stood 11 % of the supply below its rail.
     - medium
     - The next stop reaches half as far again past the stimulus as the output's return to rest,
       and the first run's stop starts two upstream delays past B's edge, which halved inv_1's
       glitch unit at 0.90 V from 54 s to 27 s.
     - ``tests/test_csm_glitch.py`` (the rest time) and every CI run of the glitch cases.

Review of the side states, glitch cases and chains
--------------------------------------------------

A reviewer with no part in the change read the glitch measurement, the chain deck, the benches
and the rail factor, and tried them with synthetic waveforms, made-up searches and one short
ngspice run of xnor2_1 driving nor3_1. No model was built or played in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - signoff's bench drew its points from the kit's index alone, where the build adds the points
       of ``etacurve/grid.toml``, so at nor3_1, 25 C and 0.30 V the glitch case played 14.40 ps and
       0.668 fF in signoff against 12.45 ps and 0.594 fF in the build.
     - high
     - The bench asks for the ranges with the cell, temperature and supply, as the build does.
     - Every CI run of ``signoff/csm.toml`` against ``reports/csm.md``.
   * - G2
     - The chain bench scaled inv_1's transitions by nor3_1's entry in ``ranges.json``.
     - high
     - The first stage's ranges take inv_1's own entry.
     - ``etacurve/csm/bench.py``.
   * - G3
     - A pulse that rises to 0.7, dips to 0.3 and rises to 1.0 of the supply gave a leading
       transition of 1.71 ns where each edge takes 0.6 ns.
     - medium
     - Each level must be crossed once on each edge of a pulse, or the measurement fails.
     - ``tests/test_csm_glitch.py``.
   * - G4
     - The separation search never checked that its runs bracket their targets, so a hazard that
       lifts the peak past the threshold at every separation returned a below-threshold case that
       clears it.
     - medium
     - Each partial case takes the run nearest its target among the runs inside its class, and a
       search with none fails.
     - ``tests/test_csm_glitch.py``.
   * - G5
     - A peak that jumps from 0.05 to 0.95 of the supply within one step left a below-threshold case
       with no pulse to measure, and a model that made no pulse where the cell made one under the
       threshold failed the unit.
     - medium
     - Such a search fails with its reason, and a model without a pulse there is scored with a width
       of zero.
     - ``tests/test_csm_glitch.py``.
   * - G6
     - The chain figure runs from inv_1's input to nor3_1's output, so a last-stage error of 5 % of
       its own delay shows as about 2.5 % where the stages are equal.
     - medium
     - None. The issue asks for the chain's delay and final slew, and the README and the report
       say so.
     - ``reports/csm.md``.
   * - G7
     - A zero drop at a table's edge took one neighbour, and where a quotient lies well below I0
       asinh interpolates it linearly while the factor grows exponentially, 1.41 times the current
       midway between rows at 1.80 V and 25 C for a saturated reverse current.
     - low
     - A zero drop without a neighbour on both sides fails. The interpolation between rows past a
       rail stays as it is.
     - ``tests/test_csm_emit.py`` for the edge; the interpolation is open.


Two-stage cells
---------------

T1 to T6 were met while adding xnor2_1, buf_8 and mux2i_1, each shown by a short ngspice run at
25 C. The runs named E1 to E3 below are ``etacurve csm --cells
sky130_fd_sc_hd__xnor2_1,sky130_fd_sc_hd__mux2i_1 --temperatures 25 --supplies 0.3,0.875`` (E3 with
xnor2_1 alone at 0.875 V) on the working tree before commit 9de3d48, with the output stage's steps
that T4 names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - xnor2_1's first-stage tables came out flat at 0.30 V, a pull-up of 2.1e-14 A at every level
       of A, where a deck of the stage alone gives 2.5e-11 A at A = -0.06 V. Both stages' decks were
       loaded in one ngspice, and alter and dc act on the circuit loaded last, so the output
       stage's deck took the first stage's lines and the models held the internal net at VDD.
     - high
     - Each stage fits in a process of its own, and a deck refuses to load while another one is
       loaded.
     - ``tests/test_csm_stages.py`` (the refusal) and ``tests/test_csm_stage_ngspice.py`` (both
       stages' tables sum to the whole buf_8's currents at one point).
   * - T2
     - xnor2_1 drives its own glitch cases, so the deck named its subcircuit twice and ngspice
       refused it with a redefinition warning.
     - medium
     - The reference side writes each cell once.
     - The xnor2_1 glitch units of every CI run.
   * - T3
     - The three-port template named the internal net's normaliser and its capacitive current
       both ``b_second``, and ngspice refused the deck.
     - low
     - The normaliser is ``b_gate``.
     - ``tests/test_csm_two_stage.py``, which holds an output stage in ngspice at four points.
   * - T4
     - The output stage's grids might set the misses. Against gates on VDD / 20 steps and a
       capacitance cube on VDD / 10 steps (E1), gates on VDD / 40 with a cube on VDD / 20 (E2) moved
       no figure by more than 0.54 % at 0.30 V (xnor2_1's B model with A = 0, glitch width 7.39 %
       against 6.85 %) and 1.21 % at 0.875 V (mux2i_1's S model with A0 = 1, glitch width 18.26 %
       against 19.47 %), and an output on VDD / 40 steps (E3, xnor2_1 only) moved none by more
       than 0.12 %. E2's sweeps took three times E1's (506 s against 166 s for xnor2_1's B output
       stage at four supplies).
     - medium
     - The gates and the output run in VDD / 20 steps and the capacitances in VDD / 10 steps.
     - E1 to E3, and the three-voltage rows of ``reports/cost.md``.
   * - T5
     - At 0.875 V and 25 C every model of xnor2_1 and mux2i_1 misses (xnor2_1's A model with B = 0
       by 9.6 % in slew on ramps, its B model with A = 0 by 45.3 % in glitch width), and mux2i_1's
       one-stage A0 and A1 models miss at every supply played (A1 with A0 = 1 by 11.1 % in delay
       at -40 C and 0.425 V). Their output stages hold series pairs whose middle nodes float
       (xnor2_1's a_377_297# and a_285_47#, mux2i_1's a_27_297#, a_204_297#, a_193_47# and
       a_27_47#), as nor3_1's A arc does, and T4 rules out the grids.
     - high
     - None in this change. The plan makes every internal node of the output's channel-connected
       part a state where the two-voltage model misses.
     - ``todo:csm:two-stage-internal-nodes`` and the cut rows in ``signoff/pending``.
   * - T6
     - buf_8, whose stages hold no series pairs, passes its ramps and exponential edges at every
       supply of the sample (worst 3.48 % in delay and 4.19 % in slew at -40 C and 0.425 V), but
       misses its glitch cases at 0.875 V (10.1 % in slew, 9.5 % in width), as nor3_1's C model and
       a21oi_2's B1 models with A1 = 0 do now that the glitch cases play at 0.875 V.
     - medium
     - None. Each is cut at 0.875 V.
     - ``todo:csm:glitch-near-threshold``.

Review of the two-stage cells
-----------------------------

A reviewer with no part in the change fitted the two-stage models with the project's own sweeps and
emitter at 25 C, played them with the project's playback at fixed ramps of its own at 0.30, 0.875
and 1.80 V, ran each stage model against the kit's devices of the other stage, and read the stage
reader over every one-output cell of the kit. The output and gate steps, the cube's interior, the
capacitance at the internal net (neither counted twice nor missing), the asinh scales, the supply
blend, the deck guard and the playback of the internal net held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At 0.875 V, fitted at 0.85 and 0.90 V, xnor2_1's A model with B = 0 missed a falling 0.4 ns
       ramp into 0.6 fF by 20.3 % in delay and 32.0 % in slew, and mux2i_1's S model with A0 = 0
       by 16.1 % and 23.2 % on a rising one. The kit's first stage driving the output-stage model
       missed as much, the first-stage model driving the kit's output stage within 0.1 %, and a
       one-stage model of the whole xnor2_1 missed by 16.3 % and 21.8 %, so the two-stage split is
       not the cause. xnor2_1's first stage with B = 1 runs its net 8.5 % late through a_129_47#.
       The drawn loads had not reached the index's 0.5 fF floor, where the misses are largest.
     - high
     - None in this change (T5). The pending row takes these figures and a_129_47#, and a fixed
       case at each arc's smallest load is listed.
     - ``todo:csm:two-stage-internal-nodes`` and ``todo:csm:smallest-load-case``.
   * - U2
     - CI plays the two-stage cells at 0.30 V and 25 C only, so it cannot see U1.
     - high
     - None while CI is over its budget. Since the review CI plays buf_8 alone of the two-stage
       cells, because with xnor2_1 as well it took 59.9 minutes on 2 cores, with no margin under the
       specification's 60, and ``etacurve csm --whole-sample`` plays the whole sample for the report.
     - ``todo:csm:two-stage-ci-sample``.
   * - U3
     - No test compares a model's internal net with the cell's. For xnor2_1's A model with B = 1, a
       falling 0.4 ns ramp into 0.6 fF at 0.875 V, the model's net crossed half the supply 109 ps
       (8.0 %) late and stood 7.5 % of the supply from the cell's a_47_47#.
     - medium
     - None yet. The plan's 2 % state test is to cover the internal net as well.
     - ``todo:csm:internal-net-check``.
   * - U4
     - The capacitance tables' rows with the output on a rail sit on BSIM4's exchange of source and
       drain (R20): cyy of xnor2_1's output stage at Y = VDD was 0.839 fF at 0.30 V against 1.039 fF
       1e-5 VDD below, and 1.073 against 1.586 fF at 1.80 V. Measuring those rows inside the rail
       moved delays by 0.1 to 1.0 %.
     - low
     - None yet, the effect being a fifth of the bound at most.
     - ``todo:csm:capacitance-rail-planes``.
   * - U5
     - A three-port output stage emitted with all 37 fitted supplies ran one transient in 3.94 s
       against 0.34 s with two, because ngspice evaluates every table3D at every step, and wrote
       28.7 MB of tables per model and temperature.
     - medium
     - None yet. ``etacurve csm --full`` has not run.
     - ``todo:csm:three-port-full-size``.
   * - U6
     - A three-port sweep takes 8.5 to 11.1 s per supply on the built axes, so 5.2 to 6.8 minutes
       per model and temperature over 37 supplies, over the plan's estimate of about 4 minutes.
     - low
     - The measured cost stands in ``reports/cost.md``.
     - ``reports/cost.md``.
   * - U7
     - Over the kit's other one-output cells, a second internal net off the arc's path (nand4bb's
       A_N and B_N, nor4bb's C_N and D_N) stopped the stage sweep with a KeyError, and cells such as
       and4b_4 are refused by the stage reader. None of the six cells is affected.
     - low
     - Such a net fails with a StageError that names it. The refusal stays, since those cells are
       not built.
     - ``tests/test_csm_stages.py``.


The zero-crossing class made continuous
---------------------------------------

R22 is the plan review's case, with what the change did about it. Z1 to Z5 were met while making
the change, with ``etacurve grid -j 6`` at commit 363bb3c and ``-j 5`` at 4ff28d6, and with
``etacurve csm --whole-sample -j 4`` at 363bb3c.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The class's bound of 5 % of the input transition jumped at the class's edge. A draw at
       review found nor3_1 C to Y cell_fall at tt_n40C_0v40, 0.1686 s and 18.64 fF, looked up at
       7.694 ms against 8.476 ms simulated (-9.2 %), judged at 0.46 % of the transition and never
       split.
     - high
     - ``etacurve/bound.py`` holds the class and its bound, 0.5 % of the input transition, and
       playback, glitch crossings, ``etacurve grid`` (0.35 % for refinement) and
       ``etacurve check between`` call it. The point is a fixed case. Refinement split its table
       cell, and the lookup there moved from -0.465 % to -0.085 % of the transition.
     - ``tests/test_bound.py``, the drawn-case tests in ``tests/test_grid.py``, the case
       ``nor3_1-c-fall-n40-zero-class`` in ``tests/cases/between_points.toml`` and
       ``reports/grid.md``.
   * - Z1
     - buf_8's model at -40 C and 0.425 V missed under the new bound at its zero-crossing case, a
       rising 0.333 s ramp into 0.5 fF where the cell's delay is 0.359 ms and the model's
       -1.322 ms, 0.505 % of the transition. Under the old bound it passed at 3.48 %.
     - medium
     - The model is cut at that supply and listed with its figure.
     - The row ``todo:csm:cut:sky130_fd_sc_hd__buf_8__A_X_positive_unate__none:n40C:0v425`` and
       ``reports/csm.md``.
   * - Z2
     - With the new bound the first refinement left nor3_1 C cell_fall at tt_n40C_0v40 missing it,
       at 71.9 ms and 7.35 fF, -0.528 % of the transition. The delay changes sign in that table
       cell, so by K3's rule the cell was neither split nor kept out.
     - high
     - K3's reason is gone, since every delay is now allowed at least 0.5 % of its transition and
       a lookup's error in that unit shrinks as the interval does. Intervals where the delay changes
       sign are split like any other, and a miss there keeps the cell out. At 4ff28d6 no lookup
       misses the bound (worst -0.425 % of the transition). nor3_1 at tt_n40C_0v40 reached both caps,
       20 transitions and 24 loads.
     - ``tests/test_grid.py`` and ``reports/grid.md``.
   * - Z3
     - The 2 ps floor now holds inside the class as well, so the class allows more than the old
       5 % of the transition wherever a delay under 4 ps meets a transition under 40 ps.
     - low
     - None, since the floor is the specification's and keeps the bound continuous at the edge. No
       point of the four CI libraries at 4c8a6bb is in the class at a transition under 40 ps.
     - ``tests/test_bound.py``.
   * - Z4
     - Under the new bound 14 worst delay figures of the whole-sample run rose, each set by a point
       in the class. a21oi_2 B1 with A1 = 1 and A2 = 0 at 0.30 V went from 4.08 to 17.04 %,
       mux2i_1's S model with A0 = 0 at -40 C from 8.38 to 12.45 % and xnor2_1's A model with B = 0
       there from 8.59 to 12.33 %, all three cut before. inv_1 at -40 C rose from 1.47 to 2.69 %.
       Every figure outside the class came out the same as in the run at 9de3d48.
     - low
     - None needed, since only buf_8 (Z1) changed its verdict.
     - ``reports/csm.md`` and ``signoff/pending``.
   * - Z5
     - With the refined grid, signoff's arcs check at tt_n40C_0v40 chose the grid point of nor3_1
       A to Y fall at 183.8 ms and 2.037 fF, whose table value of -2.110 ms is unchanged from
       4c8a6bb, and ran it to -2.435 ms (-13.3 %). Its deck sets reltol=1e-3 and chgtol=1e-16
       after the project's options. The same deck gave -2.177 ms with the project's reltol and
       -2.110 ms with a hundredth of its step (ngspice 45 on copies of signoff's deck from CI's
       build at 74cd3d3), so the table is right and the check is not.
     - high
     - The arc is withheld from the written Liberty at that corner (``etacurve/withheld.toml``)
       and listed with a reason that starts with "tool:". signoff's liberty check notes the
       missing arc and passes, and its arcs check passes the other 64 items. The B and C arcs,
       which carry every fixed case at that corner, stay in.
     - ``withheld:sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/A-Y`` in ``signoff/pending``,
       ``tests/test_liberty.py``, ``tests/test_library.py`` and ``tests/test_between.py``.

Review of the continuous class bound
------------------------------------

A reviewer with no part in the change probed ``etacurve/bound.py`` and its callers with small
scripts, ran every class probe inside the table cells of CI's libraries at 4c8a6bb, refined nor3_1
at tt_n40C_0v40 alone, and played buf_8's zero-crossing case at -40 C and 0.425 V at the built
step and at steps 10 and 100 times finer, all in a copy at commit 363bb3c. Continuity at the
edge in both signs, zero and negative delays, the units of the grid's figures, the refusal of
garbled inputs and the routing of every delay judgement through ``etacurve/bound.py`` held. The
crossing case came out at 5.046, 5.046 and 5.039 on the bound's scale at the three steps, so Z1 is
the model's and not the measurement's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Inside table cells where the delay changes sign, four class lookups of CI's library missed
       0.5 % of the transition, all nor3_1 C cell_fall at tt_n40C_0v40. The worst, at 165.7 ms
       and 12.71 fF, looked up -12.215 ms against -11.177 ms run (-0.626 %), and neither split nor
       kept the cell out.
     - high
     - Z2's change, made at 4ff28d6 alongside the review. The worst point is now a fixed case.
     - The case ``nor3_1-c-fall-n40-sign-change`` and ``tests/test_grid.py``.
   * - Y2
     - nor3_1 at tt_n40C_0v40 now fills both caps of refinement, so a future class miss there
       that is not answered keeps the cell out of a CI corner.
     - medium
     - None. The caps bound the CI lib step's cost, and no lookup misses the bound today.
     - ``reports/grid.md`` and ``reports/cost.md``.
   * - Y3
     - buf_8's model at -40 C and 0.425 V flipped to a miss while the report and the pending list
       still said it passed.
     - high
     - The whole sample ran again under the new bound (Z1, Z4).
     - ``reports/csm.md`` and ``signoff/pending``.
   * - Y4
     - The drawn fixed case passes under both the old and the new bound (0.464 % of the
       transition before refinement), so it does not test the change by itself.
     - low
     - Y1's point joins it as a fixed case, which missed before refinement under the new bound.
       The unit tests of the bound stay the tests of the rule.
     - ``tests/cases/between_points.toml`` and ``tests/test_between.py``.
   * - Y5
     - The grid report, the CSM report and the labels of ``etacurve grid`` still named the old
       rule or a bound of 5 % beside a class figure, the floor inside the class was not written
       down, and ``etacurve check between`` printed a class error ten times smaller than a delay
       error at the same allowed error without saying so.
     - low
     - The reports were written again from runs under the new rule, the labels say "the bound",
       README names the floor, and the check labels the class figure as a share of the transition.
     - ``reports/grid.md``, ``reports/csm.md`` and ``tests/test_between.py``.

Device tables
-------------

R3, R11, R20 and R21 are the plan reviews' cases, with what the build did about each. H1 to H6 were
met while building, each shown by a short ngspice run on the working tree before commit 2133808 or
by a full build, ``etacurve lut --full`` and ``etacurve check lut --full``, whose latest run
``reports/lut.md`` names. The L cases come from the review of the build.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The transform g = Id / (1 - exp(-Vds / vT)) is 0/0 on the Vds = 0 column, and a spline
       through one NaN node is NaN along its line.
     - high
     - The column holds Id at Vds = 1 uV over the same factor, which is the limit of the terminal
       current. The plan named vT times BSIM4's gds, which L1 showed wrong. The sweep, the writer
       and the reader refuse a non-finite or non-positive g, and the check has points in the
       first Vds interval.
     - ``tests/test_lut.py`` (the Vds = 0 column, NaN tables), the points ``first_vds`` and
       ``first_vds_strong`` of ``etacurve check lut`` and the fixed point
       ``nfet_w650_strong_first_interval``.
   * - R11
     - The flip-flop widens the device set to nine devices.
     - medium
     - The flavours and sizes are read from the netlists. CI takes the six CSM cells' two devices
       and nfet_g5v0d10v5, and ``make study`` all nine.
     - ``tests/test_lut.py`` (a netlist with an added flavour) and ``reports/lut.md``.
   * - R20
     - BSIM4 exchanges source and drain at Vds = 0, so the capacitances jump there.
     - high
     - The capacitances use the current table's Vds axis, and their Vds = 0 column is an AC run at
       Vds = 1 uV. pfet_01v8_hvt (W 1 um) at -40 C and Vsg 0.30 V stores Cdd 0.3366 fF there,
       against 0.2438 fF from an AC run at Vsd = 0.
     - ``tests/test_lut_ngspice.py``, the forward-limit test, against the check's AC at 1 uV.
   * - R21
     - Two AC runs per capacitance point would take about 13 minutes on 2 cores for nine devices.
     - medium
     - One AC run per row of Vgs on a deck holding two copies of the device per drain level (H1).
       The capacitances keep the currents' 5 mV Vgs steps (H6).
     - The lut step's units in ``reports/cost.md``.
   * - H1
     - Three copies per drain level, one for each driven terminal, took 15 s per table and
       temperature for a 1.8 V device on 73 Vgs rows of 435 devices.
     - medium
     - The source of the gate-driven copy swings in quadrature with the gate, so the gate
       current's real part is omega Cgs, because the kit's models give the gate no conductance
       (igcmod and igbmod are 0). Two copies took 7.5 s on the same rows. On pfet_01v8_hvt at
       -40 C the quadrature Cgs matched a separately driven source to 1e-12 relative at Vsg 0,
       0.3, 0.7 and 1.8 V and Vsd from 1 uV to 1.8 V.
     - ``etacurve check lut`` drives each terminal in its own AC run, and
       ``tests/test_lut_ngspice.py`` checks the check's AC against ramp charges per flavour.
   * - H2
     - A second deck loaded in one process took 27 s and a third 42 s, against 12 s for the first.
     - medium
     - Each sweep unit runs in a fresh worker and loads once, setting every temperature with
       ``option temp``, which gave the same currents to every printed digit as ``.temp`` at load
       (pfet_01v8_hvt at 125 and -40 C). The check holds every device in one deck of its own.
     - The lut step's units in ``reports/cost.md``.
   * - H4
     - The Liberty writer's planted fault on the netlist reader no longer applied without an
       offset once ``etacurve/kit.py`` read device sizes.
     - low
     - The patch was cut again at its new line numbers.
     - ``tests/test_faults.py``.
   * - H5
     - A blank line inside a subcircuit counted as a transistor, since an empty prefix is in any
       string, and device parsing failed on it.
     - low
     - ``Kit.devices`` takes only lines that start with X or M.
     - ``tests/test_lut.py``, the blank-line test.
   * - H6
     - With the capacitances on the 25 mV points of the Vgs axis, as the plan allowed where a
       comparison with 5 mV steps matched, pfet_01v8_hvt (W 1 um) at 125 C missed its Cgs by
       -3.7 % at Vsg 0.345 V and Vsd 5 mV against a sweep with 5 mV steps. BSIM4's Cgs steps by
       0.2 to 0.8 aF within one 5 mV interval near Vds = 0 at 125 C, and the step moves about
       40 mV in Vgs per 5 mV of Vds. The check's seeded points did not land on it.
     - high
     - The capacitances keep the currents' Vgs axis, 5 mV steps up to 0.45 V. The report measures
       what a 25 mV axis would lose on every stored table (four pfet tables at 125 C over 2 %,
       up to +4.1 %).
     - ``reports/lut.md``, the axis study.

Review of the device tables
---------------------------

A reviewer with no part in the build compared stored tables with dense grids of direct operating
points and AC runs of decks of its own (129,600 current points per device and temperature for
nfet_01v8 W 0.65 um and pfet_01v8_hvt W 1 um, and the first Vds interval on 0.5 mV steps),
applied both planted faults and a swapped pair of tables to copies, patched the derivation of
stored sweeps, and timed the CI set on one core, all at commit ab47fe4. Currents away from
Vds = 0, the quadrature Cgs, the 1 uV capacitance column, the pfet magnitudes, ``option temp``,
the cache keys' response to options, models and ngspice version, and the refusal of missing or
transposed tables held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The Vds = 0 column held vT times BSIM4's gds, which leaves out the series resistance of
       nrd = nrs = 0.14 / W squares outside the channel. nfet_01v8 (W 0.65 um) at -40 C and Vgs
       1.80 V stored 2.276e-5 A against the limit 1.774e-5 A, so at Vds 1 mV the table gave
       1.040 uA against 0.882 uA (+17.9 %). 1123 of 3240 points of the first Vds interval missed
       at -40 C, and the check's first_vds point at Vgs 0.25 to 0.45 V did not see it.
     - high
     - The column is Id at Vds = 1 uV over its factor (R3). A seeded point in the first Vds
       interval at the top quarter of Vgs and the review's point join the check.
     - ``first_vds_strong`` and ``nfet_w650_strong_first_interval`` in ``etacurve check lut``,
       which give +0.002 % or less.
   * - L2
     - At -40 C most seeded points carry under 50 pA, where the 1 pA floor is the wider bound,
       so Id was judged on its 2 % at few points, and the millivolts-as-volts fault was caught
       there only through Cgg.
     - medium
     - The points ``moderate_inversion`` (Vgs 0.45 to 0.70 V) and ``first_vds_strong`` join the
       seeded ones. pfet_01v8_hvt still carries under 50 pA at moderate_inversion at -40 C.
     - ``etacurve check lut`` and its figures in ``reports/lut.md``.
   * - L3
     - pfet_01v8_hvt's Cgs at 125 C rises from below zero at Vsd = 0 along a ridge finer than the
       tables' steps. On a grid of Vsg 0 to 0.5875 V and Vsd 0.5 to 12.5 mV, W 1 um misses 2 % at
       39 of 528 points (-12.1 % at Vsg 0.3125 V, Vsd 1.5 mV, 7.10 aF against 8.08 aF), and the
       other three sizes miss in the same way (-15.3 %, +11.0 % and +13.7 %). A direct value
       of zero or below made the capacitance verdict raise.
     - medium
     - The four pfet_01v8_hvt sizes are left out of the written tables and stand in
       ``signoff/pending`` with these figures. Each size's worst point is a fixed point of the
       check. The verdict judges a signed transcapacitance on its magnitude. A relative bound
       cannot hold where Cgs crosses zero, whatever the steps, so passing needs finer steps near
       Vds = 0 and a rule for transcapacitances near zero, which is a change to the plan.
     - ``tests/cases/lut_points.toml`` and the rows ``todo:lut:left-out:*``.
   * - L4
     - Stored sweeps held derived values under a key that left out the code deriving them, so a
       changed derivation met stale tables in ``make study`` and in the fault copies.
     - medium
     - The stored sweeps and the check's cache hold branch currents as ngspice gives them, and g
       and the capacitances are derived when the tables are written.
     - ``tests/test_lut.py`` and ``tests/test_lut_ngspice.py`` derive from raw sweeps.
   * - L5
     - Neither the reader nor the check compared a table's stored device and temperature with
       the file asked for, and two swapped files of nearby sizes were caught only by 2.01 %.
     - low
     - ``lut.read`` refuses a table whose device or temperature differs from the request.
     - ``tests/test_lut.py``.
   * - L6
     - A leftover ``etacurve/kit.py.orig`` from a patch run was committed.
     - low
     - Removed, and the patch script keeps no backup.
     - The commit that removed it.
   * - L7
     - The CI set took 2 min 27.5 s on one core, the 5 V nfet's capacitances started fifth, and
       the CI total was already over the specification's 60 minutes.
     - low
     - The longest units start first, in ``etacurve lut`` and, across both configurations of the CI
       sample in one pool, in ``etacurve lib``. CI took 60.8 minutes at 9d4fb89 and 70.3 at 4931082,
       whose csm step ran 2616 s against 2120 s with the same code, with the lut step at 151 and
       174 s. The time stands in the row ``todo:ci:time`` until the CI budget's savings are built.
     - ``reports/cost.md``.


Device-state models
-------------------

R17 to R19 are the plan review's cases, with what the build did about each. D1 to D9 were met while
building the device-state models of nor3_1 and a21oi_2. The runs named W below are ``etacurve csm
--cells sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__a21oi_2 -j 7`` on the working tree before commit
07f1b22 on 2026-12-21, first with nor3_1 A and B and a21oi_2 A1, A2 and B1 with A1 = 1 and A2 = 0
holding states, then with nor3_1 C and every side state of a21oi_2's B1 arc as well. The run named S is
``etacurve csm --whole-sample -j 5`` at commit 07f1b22 on 2026-12-21, and the run named S2 is
``etacurve csm --whole-sample -j 6`` at commit dd29e8c on 2026-12-21, after the review's fixes, from
which ``reports/csm.md`` comes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A node's net current crosses zero inside the rails, where asinh on the grid carries a tenth
       of it.
     - high
     - Each group of devices in parallel on the same nets has its own tables, and B-sources sum the
       groups' currents at each node. The channel current, half the difference of the two channel
       terminals' currents, keeps the sign of the drop between them and is stored as asinh of g =
       I / tanh(drop / 2vT) (W1). A group whose g is not positive strictly inside the rails fails
       the model.
     - ``tests/test_csm_device_model.py`` (a wrong sign at one point fails),
       ``tests/test_csm_devices_ngspice.py`` (nor3_1's X5 table against an operating point of the
       kit's cell at one off-grid bias, within 0.02 %), and the states check of run S.
   * - R18
     - Capacitances of a node with every node held cost hours of AC.
     - high
     - Each group's capacitances are tabulated over its own moving terminals only, 41 by 41 AC points
       per driven terminal for two terminals and an 11-point cube for three.
     - The fit cost per model in ``reports/csm.md`` from run S.
   * - R19
     - "At most three varying voltages per node" is false, and a rule that tied some nodes to a
       rail judged which nodes move.
     - high
     - Every internal node of the output's stage is a state for every arc and side state that
       holds states, with no judgment of which nodes are tied. Nodes that an exchange of nets maps
       onto themselves are one state (a21oi_2's a_114_47# and a_285_47#). A device never has more
       than three moving terminals, and a fourth, or a body off its rail, fails with the device's
       line.
     - ``tests/test_csm_states.py`` over every arc and side state of nor3_1, a21oi_2 and xnor2_1.
   * - D1
     - Whether the internal nodes cause nor3_1's misses at 0.425 V and -40 C was not known.
     - high
     - Measured in runs W. With states nor3_1 A, B and C missed by at most 1.96 % in delay and 1.74 %
       in slew at 0.425 V and -40 C, where the two-voltage C model missed by 9.34 % and 10.41 % in
       the first run and the stack-state A and B models by 11.2 % and 12.0 % before this change. The
       nodes are the cause, and C holds states as well.
     - Run W and ``reports/csm.md`` from run S.
   * - D2
     - Loading the kit's models took 11.4 s for a group's deck, where its sweeps at one supply took
       1.4 s (57 by 57 DC points and 41 by 41 AC points for each of two terminals, nor3_1's X2 at
       0.30 V and 25 C), so a unit per group and temperature spent most of its time loading.
     - medium
     - A group shared by several arcs or temperatures is one unit over all its supplies, each
       temperature set by ``option temp`` after one load, as the device look-up tables do. Run W
       went from 58 group units to 24.
     - ``reports/cost.md``.
   * - D3
     - The blend of a three-terminal group's per-supply tables took the B-source name of its
       channel current, and ngspice refused every model holding such a group ("device already
       exists"): nor3_1 B, a21oi_2 A1 and B1 with A1 = 1 and A2 = 0 failed every playback in run W.
     - high
     - The blends are named ``b_blend_*``.
     - ``tests/test_csm_device_model.py`` checks that every element name of a model is unique, and
       fails with the old name.
   * - D4
     - Where both channel terminals move, the zero drop lies on the diagonal, and its ends at the
       corners of the grid have a neighbour on one side only.
     - medium
     - The quotient at a zero drop takes its limit from the slope of the current between the
       neighbours it has along the axis (W4).
     - ``tests/test_csm_device_model.py``.
   * - D5
     - A channel terminal's current holds the junction current to the body as well, so neither
       terminal's current keeps one sign.
     - medium
     - The body current, the sum of the two terminals' currents, has a table of its own, and each
       terminal takes half of it with the channel current. Both terminal currents come back
       exactly at grid points. The kit's devices carry only w and l, so their junctions are alike
       and the channel current is zero at a zero drop.
     - ``tests/test_csm_device_model.py`` (grid points) and ``tests/test_csm_devices_ngspice.py``.
   * - D6
     - States do not mend the glitch cases near the output's threshold at 0.875 V: nor3_1 C's glitch
       delay went from 7.32 % in the first run W to 8.57 % with states in the second, and
       a21oi_2's B1 models missed by up to 10.2 % in glitch width in either form.
     - medium
     - None yet. The models stay cut at 0.875 V and stand in ``signoff/pending``.
     - ``todo:csm:glitch-near-threshold``.
   * - D7
     - In runs W and S a21oi_2's B1 model with A1 = 1 and A2 = 0 held a_114_47# 3.63 % of the supply away
       from the cell's on a rising B1 ramp of 8.0 ns into 9.8 fF at 0.875 V, while its output
       passed within 0.43 % in delay and 1.86 % in slew. Played again from run S's tables, the
       model's node falls from 0.6 to 0.1 V 12 to 14 ps after the cell's, which falls at up to
       2.46 V/ns once the output pulls it down, so a lag of 13 ps is 32 mV. Judged at every point
       in run S2, the node came up to 5.21 % away.
     - medium
     - The states check cuts the model at that supply as a playback miss does, and its 2 % stands.
       The model is cut there by its glitch cases too.
     - The states check of run S and ``todo:csm:pull-down-state``.
   * - D8
     - A device-state model holds 30 to 65 table3D instances where a two-voltage model holds six, and
       plays more slowly. In run S a21oi_2's two-voltage B1 models with A1 = 0 played their points at
       0.30 V and 25 C in 29 and 31 s, and its three device-state models in 70 to 191 s.
     - medium
     - None yet. The 24 group units of run S took 500 s with their loads, where the stack-state units
       they replace took 1255 s in the CI run at 4931082 (``reports/cost.md``).
     - ``reports/cost.md`` and ``todo:ci:time``.
   * - D9
     - In run S inv_1's model driving nor3_1 C's model missed the chain's slew by 8.27 % (delay
       3.26 %) at 0.425 V and -40 C, where C's model alone passed within 1.11 % and 1.59 % and
       inv_1's within 2.69 % and 1.64 %. The chains into A and B passed within 2.6 %. We played the
       worst point (a falling exponential edge of 94 ms into 5.9 fF) with ``etacurve.csm.chain``
       on run S's tables, one stage at a time played by the kit's cell on the model side. The kit's
       inv_1 driving C's model gave 0.05 % in delay and 2.88 % in slew, and inv_1's model driving
       the kit's nor3_1 3.30 % and 5.69 %, so the miss is inv_1's model's.
     - medium
     - None yet. The chain cuts C's model at 0.425 V and -40 C, as a chain cuts its last model.
     - ``todo:csm:chain-c-cold`` and the cut row in ``signoff/pending``.


Review of the device-state models
---------------------------------

A reviewer with no part in the change tried to break it in a copy of the project at commit 07f1b22,
with three pinned ``etacurve csm`` runs (a21oi_2 at 25 C and 0.875 V, nor3_1 at 25 C and 0.875 V,
and nor3_1 at -40 C and 1.775 V), models emitted again from the same tables with variants of the
channel factor, and decks of the kit's own lines. Every group's g was positive and its body current
one-signed inside the rails at -40 and 125 C and 1.75 and 1.80 V. A unit loaded at 25 C and moved
to 125 C by ``option temp`` gave the tables of a unit loaded at 125 C. On grid points the models'
total capacitance at a_114_47#, a_27_297# and Y equalled a kit AC run, with the twin nodes counted
once, and the three-terminal cube stayed within 0.0033 fF of a sweep in VDD / 40 steps. Crossed
gates kept two states, and the blend across supplies played at 0.875 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The channel factor 1 - exp(-drop / vT), held at an exponent of 40, kinked ln g at a drop of
       -40 vT (0.80 V at -40 C), which every group whose first net lies below its second meets.
       nor3_1's B and C models failed their operating point at -40 C and 1.775 V, the X0 group
       carried up to 29.7 % too much current near V(Y) = 0.80 V there, and nor3_1 B held
       a_109_297# 2.28 % of the supply away at 25 C and 1.775 V.
     - high
     - g = I / tanh(drop / 2vT), odd and bounded, in the tables, the Python lookup and the
       B-sources. With it the reviewer's models passed at -40 C and 1.775 V (delay 1.21 %, slew
       1.45 %, states 1.21 %), and nothing moved for the worse at 0.875 V.
     - ``tests/test_csm_device_model.py`` (a linear channel through 40 vT at -40 C and 1.8 V within
       2 %, which the old factor misses by up to 30 %). No never-fitted supply above 1.0 V is in CI
       yet.
   * - W2
     - a21oi_2 B1's 3.6 % state miss at 0.875 V is the output's lag, not a wrong state: the
       model's output trails by 12 ps, and a_114_47# falls 8.6 times as fast as Y. With the model's
       output forced onto the cell's the state came within 0.52 %.
     - medium
     - None to the check. It stays free-running, so that a state is judged with the output the
       model makes, and the model stays cut at 0.875 V with this reason.
     - ``todo:csm:pull-down-state``.
   * - W3
     - At a zero drop BSIM4's choice of source and drain made a group's capacitances arbitrary: at
       a_27_297# the model held 3.524 fF where the kit gives 4.206 fF 1 uV off the rail.
     - low
     - A moving channel terminal is taken 1 uV inside the rails at a zero drop, as the device
       look-up tables take Vds = 0 (``FORWARD_VDS``). The reviewer's playback moved by at most
       0.3 %. In run S2 a21oi_2 A2's glitch peak at 0.875 V went from 3.00 % to 5.24 %, and
       5.22 % in a run of ours at bacf867 with the earlier channel factor put back, so the
       change of the capacitances moved it, and A2 joins the glitch cases near the threshold.
     - Run S2 and ``todo:csm:glitch-near-threshold``.
   * - W4
     - The mean of the neighbours at a zero drop overstated g there by up to 39 % at -40 C and
       1.8 V, and a linear channel's current half a step away by 2.2 % at 0.875 V.
     - low
     - The zero drop takes 2vT dI / d(drop) from the neighbours' slope.
     - ``tests/test_csm_device_model.py`` (half a step from zero drop at 0.875 V within 2 %, which
       the old fill misses).
   * - W5
     - The states check played two points per model.
     - low
     - Every point a model with states plays compares its states over the same transient, at no
       extra simulation, and signoff's bench prints ``state_error_pct``, which rows of
       ``signoff/csm.toml`` bound at 2 %.
     - ``tests/test_csm_playback.py`` and ``tests/test_csm_states.py`` (the worst state in both
       orders, 2.01 % misses and 1.99 % passes), ``signoff/csm.toml``.
   * - W6
     - A group's stored tables were keyed on its deck, whose ``.temp`` was the unit's lowest
       temperature, so the same point was simulated again when the unit's temperatures changed.
     - low
     - The deck holds no ``.temp``, and ``option temp`` sets every temperature.
     - ``tests/test_csm_device_model.py``.
   * - W7
     - The device-state models of nor3_1 C and a21oi_2 B1 still miss the glitch cases at 0.875 V.
     - low
     - None yet (D6).
     - ``todo:csm:glitch-near-threshold``.


Signoff's benches and the kit cell's cache
------------------------------------------

The plan's "CI and budgets" asks signoff's CSM benches to take the transistor-level side of each run
from the deck-keyed cache when its deck, netlist included, is the same as the build's, and to
simulate the model side every time. Before this change the cell and the model played in one deck
and one transient, so no run of the cell alone existed to find. We now play the kit's cell and the
models in decks of their own, the cell's first, then the cell's deck closes and the models' deck
loads, which holds no kit models. One deck is loaded at a time in a worker, which the session
enforces, because ngspice runs alter and tran on the circuit loaded last. Chains and glitch cases
split the same way, and a glitch case takes its cell run from the search that found it.

The cell's deck is keyed by its text as ngspice reads it (``etacurve/spice/deck_text.py``), so a
header of ``.include`` lines and our ``.lib`` line give the same key when they read in the same
files. Our header gives the lines signoff gives a bench: the kit's models, the options with
ngspice's seed fixed at 1, the temperature and ``.param vdd``. signoff's netlist differs from the
kit's in its comment lines and in the name after ``.ends``, which ngspice ignores (an ``.ends`` with a
wrong name runs in ngspice 45). The bench reads etacurve csm's cache and never writes it, keeps its
own misses in its run folder, and never reads a model's run from any cache.

A model with states still plays on one deck with the cell, because its states are compared with the
cell's nets over the same transient and the cache holds numbers, not waveforms. For those models
the bench simulates both sides, and the saving comes from the zero-crossing search instead. Every
search runs on the cell's deck alone. etacurve csm runs them first in one unit per cell and supply,
after the glitch units and before the edges units, so that the edges units and the bench find them
in the cache and a model with states no longer plays through its search. The bench searches again
wherever its netlist differs from ours, so a changed netlist moves its crossing case as before.

We ran ``etacurve csm --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nor3_1 --temperatures 25
--supplies 0.3 -j 4`` at commit b40ce43 and then the inv_1, nor3_1, nor3_1 glitch and chain benches
with the header and netlist signoff had handed its benches in the CI at dd1806a. The benches found
every cell run in the cache (36 for inv_1, 40 for the glitch cases, 81 for the chains), simulated
every model run, and gave the build's rows exactly. Against the joint deck of the CI at dd1806a the
split moved inv_1's cell delays at 0.30 V by at most 1.2e-4 of their value, and the zero-crossing
case's by 1.4 %, which is 1.3e-5 of that point's input transition. The model side did not move.

The 2-core CI (``taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run`` in a clean clone, the run of
``reports/cost.md``) gives these seconds per step before the change, at commit dd1806a, and after it,
at 48c0f66, on 2026-12-21. The unit step also lost the second and third model loads that the
ngspice tests made in one process. In the run after, every cell run of signoff's benches came from
the cache, and the runs of the models with states were simulated on the joint deck.

.. list-table::
   :header-rows: 1

   * - Step
     - dd1806a (s)
     - 48c0f66 (s)
   * - unit
     - 322
     - 177
   * - csm
     - 3120
     - 2600
   * - signoff, of it the CSM rows
     - 1567, 1401
     - 1053, 906
   * - all of ``make test``
     - 5562
     - 4326

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An include that ngspice reads but the key kept as a plain line (``.include f $ note``, a
       quoted path with a comment, ``.incl f``) left the file out of the key, so a changed file
       was a false hit.
     - high
     - Inline comments are dropped before a line is read, every ``.inc`` spelling and quoted paths
       are read in, and an include or library line that cannot be read fails.
     - ``tests/test_bench_cache.py`` (each spelling, and a bare ``.include``).
   * - B2
     - A relative include inside an included file was read beside that file, where ngspice 45
       looks in the working folder first, so the key stood for files that were not simulated.
     - high
     - A relative path is looked up in the working folder first, then beside the file that names
       it.
     - ``tests/test_bench_cache.py`` (the working folder's file first, the neighbour's without it).
   * - B3
     - A file that ngspice finds in the working folder or under ``~`` failed the key.
     - medium
     - The same lookup, with ``~`` expanded.
     - The working folder as in B2. No test gives a ``~`` path.
   * - B4
     - The key's file cache held an included file's expansion, so a changed nested file kept its
       old text within one process.
     - medium
     - No file is cached; every file is read each time a deck is keyed.
     - ``tests/test_bench_cache.py`` (a nested file changed).
   * - B5
     - A file rewritten at the same size and time stamp kept its old text.
     - low
     - The same as B4.
     - As B4.
   * - B6
     - The same deck spelled otherwise (``.OPTION``, ``vdd=0.30``, a continuation line) misses.
     - medium
     - None. A miss simulates, which gives the right figure at the old cost, and a looser reading
       could make a false hit. The bench prints the cell runs it found and simulated.
     - The bench's count line in signoff's command logs of each CI.
   * - B7
     - The models' deck took our options and the bench's temperature, not the header's.
     - medium
     - The models' deck takes the ``.option`` and ``.temp`` lines of the header and of the files it
       includes directly.
     - ``tests/test_bench_cache.py`` (a header with another reltol).
   * - B8
     - A read-only cache in a folder the bench cannot write gave "is not a cache etacurve wrote".
     - medium
     - The message says the file cannot be opened as a cache. The bench still fails, since a cache
       it cannot read is not skipped.
     - No test; CI runs as one user.
   * - B9
     - A session whose close failed while reading ngspice's usage left the one-deck guard set, and
       a playback stopped closing at its first failure.
     - low
     - The close frees the deck in a finally, and a playback closes every session before raising.
     - ``tests/test_bench_cache.py`` (a close that fails).
   * - B10
     - The runs of the joint deck were counted as the model's.
     - low
     - They are counted and printed on their own.
     - The bench's count line.
   * - B11
     - No figure compared a split run with a joint one, and a glitch case whose cell run was missing
       after the search closed would have failed without a clear message.
     - low
     - The comparison above, and a closed chain raises a playback error that names it.
     - The runs above, ``tests/test_csm_chain.py`` (a closed chain).


Review of the zero-crossing search on the cell's deck
-----------------------------------------------------

A second reviewer with no part in the change read commits b40ce43 and cf9fc05, in which the bench
played the crossing cases at the input transitions that etacurve csm had written into
``build/csm/crossings.json``, and tried fakes against them. The design above is the one after the
fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A netlist that moves the crossing was played at the build's input transition, where the
       cell's delay no longer crosses zero, and a crossing the build did not find was never played,
       so a changed netlist could pass where a search would have missed.
     - high
     - The bench searches again on the cell's deck. With our netlist every run of the search is
       found in the cache, and crossings.json is gone.
     - ``tests/test_csm_playback.py`` (the search asks for the cell's deck), ``tests/test_bench_cache.py``
       (a changed netlist misses).
   * - Q2
     - One model's failed search failed every edges unit of its cell and supply, with that model's
       message.
     - medium
     - A failed search is kept as that model's, printed, and its edges unit searches again and
       is cut by its own failure.
     - ``tests/test_csm_build.py`` (one failing model of two).
   * - Q3
     - The results could go out of step with the units.
     - none
     - None needed. The searches now run in the same pool as the playback units.
     - ``tests/test_csm_build.py`` (one search per cell and supply).
   * - Q4
     - The search checked every model of the cell against the supply, so one that does not cover it
       would fail the rest.
     - low
     - The search takes only the models that cover its supply.
     - Reading of ``find_crossings``.
   * - Q5
     - The search stage ran before every playback unit, so the glitch units waited behind it.
     - medium
     - The searches run in the playback units' pool after the glitch units and before the edges
       units. An edges unit that starts before its search has finished searches again, with the
       same figures.
     - The csm step of the CI run in ``reports/cost.md``.
   * - Q6
     - A garbled crossings.json or glitch.json left by an earlier run failed only after every unit
       had played.
     - medium
     - crossings.json is gone, and etacurve csm reads glitch.json before its first unit.
     - ``tests/test_csm_build.py`` (a garbled glitch.json and no unit run).
   * - Q7
     - crossings.json accepted an infinite input transition.
     - low
     - crossings.json is gone.
     - None needed.
   * - Q8
     - Keys that collide, stale entries and a missing model.
     - none
     - None found.
     - None needed.
   * - Q9
     - The crossings of models with states came from the cell's deck where they had come from the
       joint deck, which was not measured.
     - low
     - In ``etacurve csm --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nor3_1 --temperatures 25
       --supplies 0.3`` at commit cf9fc05 the three nor3_1 crossings came out as at b40ce43, 2.85021,
       2.48527 and 2.00387 ms.
     - That run.
   * - Q10
     - Two field comments ran together, and a missing entry's message named the cell twice.
     - low
     - The comments are split, and the entries are gone.
     - None needed.


The specification's bound for every delay
-----------------------------------------

Z6 is the fault that ended the zero-crossing class. A reviewer with no part in the repair then read
it at commit c2a9210 with the change applied, ran the unit tests and five short ngspice cases of
``etacurve check between``, and judged the playback rows of an ``etacurve csm`` run at c2a9210 again
by the new rule (E1 to E10). In that version the crossing case kept 0.5 % of its input transition.
A second reviewer read the version of de2f107, in which that case was held to the bound but reported
apart and listed without cutting, and checked ``signoff/pending`` against the rows of the
``etacurve csm`` run at 643a305 (F1 to F12). Neither review built or played a model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z6
     - The class passed nor3_1 B fall at tt_025C_0v30, 3.03282 ms and 0.93873 fF, looked up 2344 ns
       off a -808 ns run.
     - high
     - Every delay is judged by 5 % or 2 ps.
     - Case nor3_1-b-fall-0v30-sign-change.
   * - E1
     - Against the committed grid the new case missed, so ``etacurve check between`` failed, and
       ``signoff/pending`` held no row for a cell that the new rule leaves out.
     - high
     - ``etacurve grid -j 4`` at 8e4afd0 refined from the committed grid. The case holds against
       its refined table (run -807.8 ns), and the cells left out stand in ``signoff/pending``.
     - The fixed cases of ``reports/grid.md``, ``tests/test_pending.py`` (every cell the grid file
       leaves out is listed).
   * - E2
     - No table meets 2 ps at a point close enough to a zero crossing, so whether a cell holds at
       such a corner depends on where the runs between grid points fall. For nor3_1 B fall at
       0.93873 fF in the sample library of c2a9210, a run at 3.02733 ms gave +4.06 ns where the
       lookup gave -2344 ns.
     - high
     - None in the design. The specification's bound holds at every point, and its wider figure is
       one for a class of arcs, never a point's. The README says so, and a cell that misses is left
       out and listed with its error.
     - ``reports/grid.md``, ``signoff/pending``.
   * - E3
     - The code named a pending row for the crossing case that ``signoff/pending`` did not hold.
     - high
     - The crossing case's own rule is gone (E4, F1), and no row names it.
     - None needed.
   * - E4
     - The crossing case kept 0.5 % of its input transition, a wider bound for one point, and its
       figure went into the delay that signoff bounds: inv_1 at -40 C read 2.72 % where that case is
       305 % of the specification's bound.
     - high
     - Every point is held to 5 % or 2 ps, the crossing case included, and its delay counts in the
       figure that signoff bounds (F1 has the step between).
     - ``tests/test_csm_playback.py`` (the crossing case counts in the worst delay, rows in both
       orders).
   * - E5
     - Judged again by the new rule, a drawn point of a21oi_2's B1 model with A1 = 0 and A2 = 0 at
       125 C and 0.26 V went from 0.45 % to 16.5 %, which cuts the model with no row listed.
     - high
     - The cut stands in ``signoff/pending`` with the figures of the CSM run at 2c67649.
     - ``etacurve csm`` in CI, which fails on an unlisted cut.
   * - E6
     - Refinement now starts from the grid file, where nor3_1 at tt_n40C_0v40 already stood at both
       caps, so no point could be added.
     - medium
     - None. With caps of 40 transitions and 48 loads nor3_1 still missed there, by 180 times the
       bound, and a cell that misses at its caps is left out and listed.
     - ``signoff/pending``.
   * - E7
     - ``python -m etacurve.report.csm`` crashed with a KeyError on a summary written before the
       change.
     - medium
     - It fails with a ReportError that names the missing figure.
     - ``tests/test_csm_build.py`` (a summary without the crossing count).
   * - E8
     - The crossing case's figure took a NaN or a transition of zero without complaint.
     - low
     - That figure is gone, and the plain figure checks both of its inputs.
     - ``tests/test_bound.py`` (garbled inputs).
   * - E9
     - ``reports/grid.md`` and ``reports/csm.md`` described the class, and the README named pending
       rows that were not written yet.
     - low
     - ``reports/grid.md`` and the README are rewritten from the runs above. ``reports/csm.md`` stays
       the record of its named run at dd29e8c, which judged by the class, until its runs are made
       again.
     - ``todo:report:csm`` in ``signoff/pending``.
   * - E10
     - No test covered where refinement starts, the crossing count, rows in both orders, the
       crossing rows or the pending keys that code and README name, and the sign-change test
       borrowed another case's transition and scale.
     - low
     - Tests added for all but the named keys, whose one instance (E3) is gone. The sign-change test
       takes its own run's transition and its corner's slew scale.
     - ``tests/test_grid.py``, ``tests/test_csm_playback.py``, ``tests/test_csm_build.py``.
   * - F1
     - signoff could not see the crossing case. Its delay stood apart from the figure that signoff
       bounds, so ``inv_1_delay_n40C`` passed at 1.47 % where that case missed by 305 %, a wider
       bound for one point kept off CI by a ``todo:`` row.
     - high
     - The crossing case counts like every point and cuts the model where it misses. Its figure is
       given again in the report. A cell with no model left at a supply has no accuracy row there,
       and its models row stands in ``signoff/pending`` with the cut models' errors.
     - ``tests/test_csm_build.py`` (a crossing case just past the bound cuts), ``etacurve csm`` and
       signoff in CI.
   * - F2
     - The reason given for the exception did not hold. The crossing cases' delays run from 1.02 ns
       to 37.1 us, where 5 % allows 51 ps to 1.86 us, so the 2 ps floor applies at none of them.
     - medium
     - The exception and its reason are gone (F1). The README gives the delay as a thousandth of
       the input transition or less.
     - None needed.
   * - F3
     - A delay under a tenth of its input transition is stepped as one of a tenth, so at such a delay
       the step is far coarser than 5 % of it (84 to 168 ns against 4.5 ns allowed for a21oi_2's B1
       model at 125 C). A step fitted to 0.002 of the transition moved inv_1's crossing case at
       0.30 V from 6.77 % to 5.34 %.
     - medium
     - None yet. A model near the bound at such a delay may pass or fail on the step, and this stands
       in ``signoff/pending`` as ``todo:csm:short-delay-step``.
     - ``todo:csm:short-delay-step``.
   * - F4
     - ``make check`` simulates nothing, since every fixed case lies on a cell left out at its
       corner.
     - medium
     - None. The cases stay and run again when their cells come back, and ``etacurve grid`` runs them
       each time (``reports/grid.md``).
     - ``reports/grid.md`` (fixed cases).
   * - F5
     - ``signoff/etacurve-full.toml`` and ``etacurve-full-without-a21oi_2.toml`` still expect inv_1
       and nor3_1 at the corners where the CI sample leaves them out.
     - medium
     - Rows for those cells and corners under both configurations.
     - ``signoff/pending``.
   * - F6
     - A corner row counted as listing any cell whose name it held as a substring.
     - low
     - The cell's whole name must stand in the reason.
     - ``tests/test_between.py`` (a shorter name inside a longer one).
   * - F7
     - A misspelled ``todo:csm:crossing`` prefix was ignored.
     - low
     - Those rows are gone (F1).
     - None needed.
   * - F8
     - A crossing case whose run failed cut the model, while one that missed by 374 % cut nothing.
     - low
     - Both cut now (F1).
     - ``tests/test_csm_build.py``.
   * - F9
     - A comment said every model with a crossing row was delivered, though one was cut.
     - low
     - The rows and the comment are gone (F1).
     - None needed.
   * - F10
     - The report said "passes" beside a crossing case that missed by 305 %.
     - low
     - That model is now cut, so its row says "misses".
     - ``tests/test_csm_build.py`` (a crossing case just past the bound cuts).
   * - F11
     - The ``withheld:`` row of nor3_1 at tt_n40C_0v40 has nothing under it while the cell is out
       whole, and nothing checks for stale withheld rows.
     - low
     - None. The row keeps signoff's own fault at that corner on record and says that the cell is out
       whole.
     - ``signoff/pending``.
   * - F12
     - Tests were missing for a crossing miss against a drawn one, the crossing rows, a substring in
       a corner row and a NaN crossing figure, and ``tests/test_csm_states.py`` still used the
       class's key.
     - low
     - Tests added for the first and the third. The crossing rows are gone, the plain figure refuses
       a NaN, and the old key is out of the states tests.
     - ``tests/test_csm_build.py``, ``tests/test_between.py``, ``tests/test_bound.py``.
