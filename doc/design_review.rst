Design review
=============

This table keeps every case found against the plan, with its fix and the test or run that covers
it. P1 to P3 are facts measured while planning. R1 to R11 come from the first review of the plan.
S1 to S5 come from the second review, and C1 to C11 from the review of the change that S3 asked
for. Where the part is not built yet, the covering entry is its row in ``signoff/pending``.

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
     - Each cell's run time is measured at a subthreshold corner and at 1.80 V, and the CI sample
       is four corners.
     - ``reports/cost.md``.
   * - R3
     - The device-table transform is 0/0 on the Vds = 0 row.
     - high
     - The first row holds vT times gds, and non-finite values are errors.
     - Not built: ``todo:lut:*``.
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
     - The stop time counts from the end of the input edge. ``etacurve grid`` runs the middle of
       every transition interval and adds points there until lookup holds, for a fixed number of
       rounds, and the points are committed per cell and corner in ``etacurve/grid.toml``. An arc
       that signoff still misses is left out with its cell.
     - ``tests/test_grid.py``, signoff's arcs check at the CI corners, and ``reports/grid.md``,
       which lists the intervals where our own midpoint runs still miss.
   * - R9
     - Log-magnitude interpolation between fitted supplies cannot pass through zero current.
     - medium
     - asinh(I / I0) in tables and between supplies.
     - Not built: ``todo:csm:*``.
   * - R10
     - Crossings of a partial glitch are ill-conditioned.
     - medium
     - Peak height and width at half the peak where the output does not pass the threshold by 10 %.
     - Not built: ``todo:csm:*``.
   * - R11
     - The flip-flop widens the device-table set to nine devices.
     - medium
     - Tables for the two devices of the six CSM cells and nfet_g5v0d10v5.
     - Not built: ``todo:lut:*``.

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
       floor (inv_1 at tt_n40C_0v30) holds a pending row that no work can remove.
     - medium
     - The full configuration is to be split by the cells that pass the screen at each corner, as
       its opening comment says.
     - Not built: ``todo:full:screen-corners``.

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
