bumtbf reference manual
=======================

bumtbf characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes Liberty for OpenSTA and Yosys. Every figure in a written model comes from the project's own runs on the kit's transistor netlists. These netlists carry no layout parasitics, so every table, tau and window describes the unextracted cell, and the laid-out cells are not characterised. The kit's shipped Liberty of the same corner gives the header (units, thresholds, derates, operating conditions, table templates) and the cell interfaces (pins, functions, the ff group), and the kit's LEF gives the area. No table value is read from the kit's Liberty except in the comparisons that judge the models.

Two more pages belong to this manual. The Design review lists the failing cases found in the plan with the test or run that covers each, and the Budget gives the runs and times of characterisation and CI.

Corners
-------

A corner is a section of the kit's cornerMOSlv with the supply and temperature of the kit's Liberty of the same name.

======  ===========  =======  ===============  =================================
corner  MOS section  VDD (V)  temperature (C)  kit Liberty used as the reference
======  ===========  =======  ===============  =================================
typ     mos_tt       1.20     25               sg13g2_stdcell_typ_1p20V_25C
fast    mos_ff       1.32     -40              sg13g2_stdcell_fast_1p32V_m40C
slow    mos_ss       1.08     125              sg13g2_stdcell_slow_1p08V_125C
======  ===========  =======  ===============  =================================

Only typ is characterised. The fast and slow corners stand on signoff/pending.

Simulation
----------

ngspice is loaded as a shared library through ctypes (bumtbf/spice.py). Each worker is one process with one libngspice instance, one thread and its own run folder, which holds a copy of the kit's .spiceinit and the characteriser's copy of the cell's subcircuit (cell.sp). A deck is loaded once, and every point of a sweep is run with ``alterparam``, ``reset`` and a ``tran`` command. An ngspice error, an unknown parameter, a missing vector, or a transient that ends before its stop time raises an error, and no failed run is given a value.

The decks are SPICE templates in bumtbf/decks with ``{name}`` fields. Inputs are straight ramps from 0 to VDD whose 20 to 80 percent time is the table's transition, so the full ramp is the transition divided by 0.6. Delays are taken at 50 percent and transitions between 20 and 80 percent, as the kit's header gives them. The state is set by a precondition clock edge with a 100 ps transition, so that only the measured edges carry the table's transition.

The largest time step is 5 percent of the output's expected transition (20 ps plus 4 ps per fF of load), and never below 2 ps for delays, 10 ps for constraints and 5 ps for metastability runs. The solver's own error control is not enough, because with a 10 ps step a 15 ps output transition came out 9 percent long. The step is also scaled by 0.9535 to keep it off the round grid of the decks' event times. A step that divides a gap exactly leaves the time sum 1e-22 s short of the breakpoint, where ngspice stops with 'timestep too small'.

Timing tables
-------------

================================  ==========================================  =====================================
table                             index                                       measured
================================  ==========================================  =====================================
cell_rise, cell_fall              clock transition by output load, 7 x 7      clock 50 percent to output 50 percent
rise_transition, fall_transition  as above                                    output 20 to 80 percent
setup_rising, hold_rising         data transition by clock transition, 4 x 4  see below
                                  refined
capacitance                       one 100 ps ramp                             charge over swing, rise and fall
================================  ==========================================  =====================================

Each output of a flip-flop is measured with the table's load on it and 1 fF on the other output. After the 7 by 7 grid is run, the centre of every grid cell is run too. Where bilinear interpolation misses the centre by more than 3 percent or 1.5 ps, the midpoint of the axis along which the table changes more is added to the index, for at most five rounds. The written table then carries its own index. The limit is five rounds, because three leave a miss in the RESET_B to Q fall transition of sg13g2_sdfrbpq_1. There the grid cell between 1,263 and 2,507 ps and between 1 and 6.6 fF has its centre at 1,885 ps and 3.8 fF. A direct run of the clear deck with CLK low read 91.73 ps at that centre, and the four corners give 88.64 ps, a miss of 3.09 ps where 2.75 ps is allowed.

The offset is the time of the clock edge minus the time of the data edge, both at 50 percent, so a positive offset is data ahead of the clock. The setup time of a data edge is the offset at which clock-to-Q, with Q starting at the opposite level, has grown 10 percent over its value with the data 1.5 ns ahead. The hold time is found in two states. With Q starting opposite to the old data, the boundary is the offset at which clock-to-Q of capturing the old value has grown 10 percent. With Q already at the old value, the output must also move by less than 10 percent of VDD at that offset, and where it does not, that boundary is searched as well and the stricter one is kept. Liberty's hold is the time that data must stay after the clock edge, so hold = -(boundary offset). Measured only with Q at the old value, the hold would sit at the balance point, where the kept output first moves.

Each entry is found by Brent's method on the log of the clock-to-Q ratio (or on the disturbance), to 0.1 ps, within 16 evaluations counted with those of the bracket. The bracket starts 64 ps either side of a guess taken from the entries already found (the neighbour in the row, or the neighbour plus the step between the two entries beside it in the previous row) and is widened by doubling at most six times. A search with no bracket, or one that reaches its cap, raises an error.

The constraint tables are then refined between the kit's index points. The cell is run at the midpoint of every edge of every grid cell, with the offset at each end of the specification's bound (5 percent or 2 ps) around the mean of the edge's two entries, two runs that tell whether the entry there lies within the bound. The ends are the stricter of the bound taken on the interpolated value and on the entry itself. An edge that misses adds its midpoint to the index. The centre of every grid cell that no added point splits is then run the same way around its bilinear interpolation. Where a centre misses, the midpoints of the grid cell's lower edges are searched, and the midpoint of the axis along which the table misses more is added, as in the delay tables. At most five rounds are run. A point that has been decided or searched is not run again, because a grid cell that no added point splits keeps its interpolation from one round to the next. Added entries are searched from their interpolated values with a bracket of 8 ps either side. A table taken over more than one state (SCE of a scan cell) is refined on its larger entry, and a latch hold counts both stored values. Each table carries its own index, so the rise and fall tables of one timing group may differ.

The edges are run as well as the centres, because at the fastest data transition these tables bend sharply along the clock transition and the rows after it bend less. The centre of a grid cell averages the two, so it can pass while its edge misses by up to twice the bound. Refined on the centres alone, the tables of the two sample cells missed direct searches at 14 of the midpoints of their first row and column, the worst being the removal of RESET_B of sg13g2_dfrbp_1 at 18.6 ps and 143.0 ps (-80.84 ps written, -73.16 ps needed, 2.1 times the bound), in the library build of the tree of commit 8c5d4ab (tests/test_constraint_edges.py). On the kit's index alone, interpolated at 267.5 ps and 889.7 ps (the centre of a grid cell), the same ten tables missed by 5.2 to 13.8 ps, up to 5.7 times the bound, in the tree of commit a560472 (tests/test_constraint_between_points.py).

Asynchronous pins and pulse widths
----------------------------------

The clear family measures RESET_B to Q as clear (positive_unate, cell_fall and fall_transition) and RESET_B to Q_N as preset (negative_unate, cell_rise and rise_transition) of sg13g2_dfrbp_1, on the 7 by 7 index of RESET_B transition by output load and refined like the delay tables. Each point is run with CLK low and with CLK high and the table takes the larger delay, because with CLK low alone the slow ramps came out up to 20 percent short.

Recovery and removal of RESET_B against the rising CLK are their own families (constraint_recovery and constraint_removal), with rise_constraint tables only, because only the release of RESET_B is constrained. Recovery follows the setup rule. Removal follows the hold rule with Q already cleared, because Q cannot start opposite while RESET_B holds it, and removal = -(boundary offset). Near its boundary the kept output either stays within a few mV or flips to the far rail within 0.1 ps, so the removal criterion gives only its side (plus or minus 1) and Brent's method works as a bisection there. The search, bracket, cap and refinement are those of the constraint family.

The pulse family measures min_pulse_width of CLK high and low and of RESET_B low (and GATE high on a latch) on the kit's 4-point index of the pulsed pin's transition. A run passes when the output ends within 10 percent of VDD of the state that the pulse must set or keep, and each table takes the widest of the states that it was run in. The width is found by bisection to 0.1 ps within 20 runs. The search starts at the full ramp, because a narrower pulse would not reach the far rail and so would not have the table's transition on both edges, and ends at the full ramp plus the cell's delay. At the slow transitions the width is therefore the full ramp (1.667 times the transition).

The preset pin
^^^^^^^^^^^^^^

sg13g2_sdfbbp_1 has SET_B beside RESET_B. Its ff group gives clear "!RESET_B", preset "!SET_B", clear_preset_var1 H and clear_preset_var2 L. The clear family measures SET_B to Q as preset (negative_unate, cell_rise and rise_transition) and SET_B to Q_N as clear (positive_unate, cell_fall and fall_transition) beside the two RESET_B arcs. Every deck that drives one of the two pins holds the other at its inactive level, whatever the side states give it. The clear family refines its tables for at most six rounds, one more than the delay family, because the worse of the two clock levels has a kink where the levels swap. On SET_B to Q_N (fall_transition at 3.8 fF, between the 1.263 and 2.507 ns rows) three rounds of refinement still missed by 2.45 ps. Recovery, removal and the minimum pulse width of SET_B follow those of RESET_B. The release of SET_B is timed against a clock edge that stores 0 (D low with SCE low), so Q is kept high for removal and falls for recovery.

With both pins active
^^^^^^^^^^^^^^^^^^^^^

The non_seq family belongs to cells with both a clear and a preset pin. It first runs the cell with both pins active, asserted in either order at either clock level, and keeps the levels of Q and Q_N in its file. On sg13g2_sdfbbp_1 they are 1 and 0 in all four runs. emit refuses a cell whose measured levels differ from those that clear_preset_var1 and clear_preset_var2 give, and the written ff group carries both attributes as the kit's Liberty has them.

It then measures non_seq_setup_rising and non_seq_hold_rising of SET_B against RESET_B, with rise_constraint tables on the kit's 4 by 4 index of SET_B transition by RESET_B transition. The constrained event is the release of SET_B, the pin that holds the cell while both are low, and the related event is the release of RESET_B. The offset is RESET_B's 50 percent time minus SET_B's, so a positive offset releases SET_B first. The two checks follow the setup and hold rules of the data pin, as recovery and removal do. Setup is the offset above which Q ends low and its fall after SET_B's release has grown by no more than 10 percent over its value with SET_B released 1.5 ns ahead, so it is positive where SET_B must lead. Hold is -(the offset below which Q ends high and never moves by more than 10 percent of VDD), so it is negative where SET_B may lead. A run that ends between the rails counts against both. Near a boundary the outcome flips within a fraction of a picosecond, so the criterion gives its side alone, as in removal. Each entry takes the larger value of CLK low and CLK high.

Q's level at the end of the run is not enough to judge either check, because on sg13g2_sdfbbp_1 it accepts two outcomes that the data pin's rules reject:

* Just inside the hold boundary, Q falls to the low rail and comes back. At the first entry with CLK low, 10 ps before the boundary, Q dipped to -0.01 VDD before it settled high.
* At a slow RESET_B, the setup by Q's level lets Q fall 309.6 ps after SET_B's release, against 164.8 ps with SET_B 1 ns ahead.

Latches
-------

sg13g2_dlhq_1 is transparent while GATE is high and captures on the falling GATE. Its arcs are GATE to Q as rising_edge (the latch opening, measured with the delay deck as a flip-flop's clock-to-Q), D to Q as combinational and positive_unate (measured with GATE held high, decks/transparent.sp), and setup_falling and hold_falling of D against GATE.

The setup time of a latch is the offset before the closing edge at which D to Q has grown 10 percent over its transparent value, taken with the data ramp ending 1.5 ns before the GATE ramp starts. The flip-flop's clock-to-Q rule would give the deck's pulse width instead. Against the kit's tables the falling-data setup and both holds agree within 10 ps. The rising-data setup agrees within a few ps except at the slow GATE transitions, where it is up to 122 ps longer, because with GATE closing slowly D to Q of rising data has grown 10 percent well before the GATE's 50 percent point. At a 2.5 ns GATE and 18.6 ps data transition it is 261 ps where the kit gives 138 ps, in the characterisation of the tree of commit 414145a. For hold, Q already holds the old value at the closing edge, because it follows D while the latch is open, so the flip-flop's state with Q starting opposite cannot be set up. The hold boundary is the offset at which the kept output moves by 10 percent of VDD, searched on the log of its peak because the peak grows by decades within a picosecond, and hold = -(boundary offset). It is searched with the kept value also stored at the previous closing edge (data levels 1, 1, 0 for falling D). The cell is then run once at that boundary with the other value stored there (0, 1, 0), and where the kept output moves by more than the limit in that run, the boundary is searched with the other value too and the stricter one is kept. The second history matters because the internal nodes of the clocked feedback inverter (net8 and net9 between XP5 and XP6 and between XN5 and XN6 on sg13g2_dlhq_1) float while GATE is high and keep the level that the previous closing edge left. In the capture deck at 18.6 ps transitions, 15.5 ps before the closing edge's 50 percent point, net9 sits at -0.21 V after the other value was stored and at 0.41 V after the same value, and as GATE falls and XN5 turns on, that charge pulls the storage node towards the new data. With the kept value stored alone, the hold of the tree of commit b9f0659 was short by 4.3 to 9.4 ps at four entries (tests/test_latch_hold_history.py).

In the capture deck the clock levels of a latch are swapped. GATE starts high, closes to store the first level, opens again and the capturing edge is its fall, so the metastability method runs unchanged at the closing edge with tcq0 the GATE to Q delay. Because the latch's Q stops following its storage pair on the capture side of rising data, the windows of the bisection are drawn from the later of Q's and the pair's last crossing of every run.

Scan flip-flops
---------------

sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 take their next state from D while SCE is low and from SCD while SCE is high. The inputs that can set the next state, and the levels of the other inputs for each, are derived from the ff group's next_state. The side state of an input is the first assignment of the other inputs, in pin order with each pin tried high first, under which clear and preset are inactive and the next state equals that input's level. Its condition is the part of the side state on which it depends whether the input sets the next state.

=====  ===========================  =====================  ===============================================
input  side state                   condition              measured
=====  ===========================  =====================  ===============================================
D      SCD=1, SCE=0, RESET_B=1      !SCE                   clock arcs, setup, hold, metastability (model)
SCD    D=1, SCE=1, RESET_B=1        SCE                    clock arcs, setup, hold, metastability (report)
SCE    D=0, SCD=1, RESET_B=1        D and SCD apart        setup, hold (also at D=1, SCD=0)
=====  ===========================  =====================  ===============================================

SET_B=1 joins every side state of sg13g2_sdfbbp_1. SCE is measured with D and SCD at opposite levels, because with the two equal a move of SCE leaves the next state alone. Both opposite assignments are run. With D=0 and SCD=1 a rising SCE stores a 1, and with D=1 and SCD=0 it stores a 0. In the second assignment each SCE edge is searched as the opposite edge of the stored state. Each entry of SCE's tables takes the stricter of the two, because the first assignment alone gives an SCE hold that is too short with D=1 and SCD=0. On a build that measured the first assignment alone, signoff's arcs check found both scan cells failing with D=1 and SCD=0 at a hold short of the written one.

================  ========================  ========================  =================
cell              entry                     cell fails at hold (ps)   written hold (ps)
================  ========================  ========================  =================
sg13g2_sdfrbpq_1  CLK 1,263 ps, SCE 516 ps  -178.4                    -187.8
sg13g2_sdfbbp_1   CLK 516 ps, SCE 1,263 ps  -300.2                    -316
================  ========================  ========================  =================

The delay family runs the clock arcs through D and through SCD on one index, the union of the indices that the refinement gives each. Each clock arc keeps the ``when`` and ``sdf_cond`` of the kit's arc, and takes the tables of the input that its condition allows (SCD for SCE, D for !SCE). The arc without a condition allows both, and takes at each entry the delay of the slower input with that input's transition, separately for the rising and falling output. The Verilog model writes only the path without a condition.

The metastability model written into Liberty is that of D. The scan_metastability family runs the balance point, the sweeps and the fit once more with data through SCD and SCE high, and emit writes its figures to build/reports/scan_metastability_CORNER.csv in the columns of the metastability report.

Metastability
-------------

The measurement runs at one condition, a clock and data transition of 50 ps and a load of 4 fF on Q, for each data edge. The capturing edge is the rising clock of a flip-flop. The resolution time of a run is t_res = t_master + L. t_master is the time from that edge to the last crossing of half VDD by the difference of the master-latch pair, and L is the lag of the output behind the pair on the failing side, taken from a hold-and-release run. Q's own last 50 percent crossing is recorded beside t_master in every run.

The pair is found in the cell's transistor netlist as the first cross-coupled pair reached from the data input (net6 and net4 on sg13g2_dfrbp_1, qint and qint_b on sg13g2_dlhq_1, DbbTG and DbLatchM on sg13g2_sdfbbp_1), as the balance family finds it. A cell whose pair cannot be found stops the family with an error that names the cell.

1. Bisection finds the balance point delta0, the offset at which the captured value changes. It runs a fixed 40 steps from a bracket of +/-500 ps. A run counts as captured when Q has passed 50 percent towards the new value at the end of its window. A run whose Q is still between 10 and 90 percent of VDD there, or whose master pair is still less than half of VDD apart, is repeated once with the window doubled, and if it is still unresolved, or the transient stopped early, the search stops with an error. The same rule holds for every later run of the edge.
2. The failing side and its lag come from two hold-and-release runs on the balance deck, with the metastability load on Q. The master is held at its equilibrium, with the clock where it regenerates, for 40 balance taus (about 2.6 ns at typ), and released by 10 nV towards each value. The balance tau of this hold is measured by the same deck, so the hold scales with the corner. A final value fails when Q makes a 50 percent crossing after the release, and its lag L is that crossing less t_master of the same run. The capture side ends at the new data level and the other side at the old one, and a side that ends at a failing value fails. Where neither value fails, or a release run ends early or unresolved, the family stops with an error. Where both fail, both sides count, each with its own lag.
3. t_master and Q's last crossing are recorded at delta0 +/- d for d = 10^(-k/2) s, k = 22 to 38, on both sides. The window of each run is the expected resolution time plus 500 ps, extrapolated from the later of Q's and the pair's crossing of the runs already made. A run of a failing side without a master crossing after the clock edge stops the family with an error. A side that does not fail is bounded. It is reported with its bound, Q's latest crossing, because a following stage that samples before the bound still sees the move, and it adds no window. A failing side that is rejected at k = 38 (steps 4 and 5) is swept on to k = 44 (1e-22 s), after the bisection has been continued to 52 steps, and every distance is then taken from the finer delta0. A side that does not fail is then swept as deep, so that its bound covers the whole sweep.
4. The law of each failing side is fitted on its master pair, where the pair regenerates. The log region is chosen on t_res at every point of the side, whatever Q does there, among the runs of consecutive points that meet two rules. Every slope d(t_res)/d(-ln d) must lie within 3 percent of the run's median slope, and tau fitted to the upper and lower halves of the run must agree within 2 percent. A run holds at least 8 points. Of the runs that qualify, the one with the largest tau is taken, because it gives the more pessimistic MTBF, and ties go to the longer, then the deeper run. t_res = a - tau ln(d) is fitted there by least squares. Where no run qualifies the fit is rejected, and the edge gets no figures.
5. The model claims only the range in which Q follows that law. Q follows at a swept point when its own last crossing lies within the larger of 5 percent of that crossing and 2 ps of a - tau ln(d). A point at which Q makes no crossing does not follow. The claimed range is the longest run of consecutive points at which Q follows, the deeper of two equal runs, and it must hold at least 3 points (claim_min_points), one decade, so that two unseen offsets lie inside it. It can lie outside the log region. Where no run is long enough the fit is rejected, and the rejection gives the longest run, the number of points without a Q crossing and Q's worst miss where it crosses. Q's error at the two deepest runs of the claimed range is kept as the check of Q at the deepest runs. It lies within the bound because the range is chosen so, and a run there without a Q crossing rejects the edge.
6. tcq0 is the cell's launching delay at the same transition and load, taken with the delay deck. It must be positive. The cell uses the later of the two edges' delays, so that Tw refers to one tcq0. The window of a side is exp((a - tcq0)/tau), the window of an edge is the sum over its failing sides, and Tw is the mean of the two edges' windows. tau of the cell is the larger of the two edges' values. The tau, lag and claimed range of an edge are those of its steepest side.
7. Points at d = 10^(-k/2 - 1/4) s inside the claimed range, never used in the fit, are run directly, and the error of each t_res against the fit must be at most the larger of 5 percent of its resolution time and 2 ps (unseen_error_pct and unseen_error_ps in settings.toml). Q's own last crossing at the same points is held to the fit by the same bound, and a point at which Q makes no crossing misses.
8. The window check measures the window a second way. At two resolution times t1 and t2, a quarter and three quarters of the way through the resolution times of the log region of the edge's steepest side, Brent's method on the log of the distance finds on each fitted side the offset whose t_res ends exactly then, and the widths are summed per edge. The measured tau of the edge is (t2 - t1) / ln(W(t1)/W(t2)) and its window is W(t1) exp((t1 - tcq0)/tau).

The law is fitted on the pair because Q carries it only where the pair resolves late enough. In the hold-and-release run the pair is held for 40 balance taus, so Q reaches its hover level and its lag is L by construction, and with growing resolution time Q approaches t_master + L. At shallow offsets of falling data on the flip-flops Q moves before the pair resolves, because the hover drags it, so those crossings cannot carry the pair's law.

Step 5 takes Q's last crossing after the clock edge, before or after t_master, because the lag of sg13g2_dlhq_1 is negative (-40.39 ps). Q is driven from qint_b by one inverter, which switches before the pair is half of VDD apart. On both failing sides Q crossed before t_master in every run deeper than 3e-12 s, 46.4 ps before it at 1e-19 s on rising data and 39.8 ps on falling data, so no deep run would have qualified.

The model holds only over the claimed range of each edge, which is kept per edge because the two edges' ranges can be disjoint. sync will use only the cell pair (the larger tau and the mean window), which is conservative against both edges' own laws by at most log10(1 + W_fall/W_rise) decades.

The hold-and-release runs give each cell one failing value, and so one failing side per edge. The table is from the library build at typ named in Library results at typ (50 ps transitions, 4 fF on Q). The hover level is Q at the end of the hold, and the bound is the latest crossing of Q on the side that does not fail, swept as deep as the failing side.

================  ===============  ============  ===========  ============  ============  ============
cell              hover level (V)  failing Q     L (ps)       rising data   falling data  bound (ps)
================  ===============  ============  ===========  ============  ============  ============
sg13g2_dfrbp_1    0.0003           high          47.14        capture       other         1365.2 (fall)
sg13g2_dfrbp_2    0.0001           high          78.00        capture       other         1683.9 (fall)
sg13g2_dfrbpq_1   0.0003           high          28.86        capture       other         1077.5 (fall)
sg13g2_dlhq_1     0.9613           low           -40.39       other         capture       376.0 (rise)
sg13g2_sdfrbpq_1  0.5052           high          -79.78       capture       other         1683.4 (fall)
sg13g2_sdfbbp_1   0.0000           high          207.53       capture       other         1240.9 (fall)
================  ===============  ============  ===========  ============  ============  ============

Where the failing side is the capture side, the other side's Q keeps its old value through the hover and has no crossing, so that edge has no bound.

The lag of sg13g2_dfrbp_1 was read by hand from the samples of its release towards a high, 0.5 ps apart. Q passes 0.6 V between 3644.4885 ps (0.591837 V) and 3644.9885 ps (0.602370 V), which interpolates to 3644.876 ps, and the pair difference passes 0.6 V between 3597.4885 ps (0.598221 V) and 3597.9885 ps (0.601845 V), which interpolates to 3597.734 ps. The hand reading is 47.142 ps, and the family gives 47.14 ps. tests/test_metastability.py holds the release run to these readings within 1 ps.

The fits below are those of the same library build. The log region is where the law was fitted, and the claimed range is what the Liberty writes. Q at the unseen points is Q's own last crossing against the law, as the worst error and its share of the crossing, and every unseen point of a fitted edge has a Q crossing. Every fitted edge agrees with its balance tau within the specification's 10 percent.

================  =====  ======  ==========  ===================  ====================  =============  ============  ===========
cell              edge   tau     window      claimed range (s)    log region (s)        Q at deepest   Q at unseen   balance tau
                         (ps)    (ps)                                                   runs (ps, %)   (ps, %)       (ps, diff.)
================  =====  ======  ==========  ===================  ====================  =============  ============  ===========
sg13g2_dfrbp_1    rise   65.48   5.272       3.16e-14 to 1e-19    3.16e-16 to 1e-19     5.98, 0.46     20.69, 3.47   65.59, -0.17
sg13g2_dfrbp_1    fall   65.37   7.727       1e-21 to 1e-22       3.16e-14 to 3.16e-22  33.36, 1.92    43.69, 2.59   65.59, -0.32
sg13g2_dfrbp_2    rise   66.65   4.716       3.16e-14 to 1e-19    3.16e-16 to 1e-19     7.49, 0.55     23.37, 3.67   66.82, -0.26
sg13g2_dfrbp_2    fall   none    none        none                 none                  none           none          66.82
sg13g2_dfrbpq_1   rise   63.20   6.602       1e-13 to 1e-19       3.16e-16 to 1e-19     3.61, 0.29     18.58, 3.79   63.25, -0.08
sg13g2_dfrbpq_1   fall   63.14   10.93       3.16e-20 to 1e-22    3.16e-13 to 1e-16     17.97, 1.07    35.94, 2.55   63.25, -0.17
sg13g2_dlhq_1     rise   58.46   1.043       1e-16 to 1e-19       1e-12 to 3.16e-16     10.55, 1.01    25.02, 3.46   61.91, -5.57
sg13g2_dlhq_1     fall   57.71   1.415       1e-13 to 1e-19       3.16e-16 to 1e-19     0.78, 0.07     13.29, 3.57   61.91, -6.78
sg13g2_sdfrbpq_1  rise   none    none        none                 none                  none           none          58.86
sg13g2_sdfrbpq_1  fall   none    none        none                 none                  none           none          58.86
sg13g2_sdfbbp_1   rise   59.78   20.06       3.16e-12 to 1e-19    3.16e-16 to 1e-19     1.77, 0.12     14.46, 3.12   59.80, -0.03
sg13g2_sdfbbp_1   fall   60.00   25.71       3.16e-20 to 1e-22    1e-18 to 3.16e-22     22.69, 1.27    58.55, 3.87   59.80, +0.35
================  =====  ======  ==========  ===================  ====================  =============  ============  ===========

Three edges claim no range, so sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 carry no model, and the other four cells carry theirs. Each miss stands on signoff/pending with its figures, which the table below gives for the failing side swept to 1e-22 s (23 points).

================  =====  ===========================  ==================================  =================  ==================
cell              edge   law of t_res (tau, log       longest run in which Q follows      points without a   Q's worst miss
                         region)                      the law                             Q crossing         where it crosses
================  =====  ===========================  ==================================  =================  ==================
sg13g2_dfrbp_2    fall   66.61 ps, 1e-16 to 3.16e-20  none                                23 of 23           none
sg13g2_sdfrbpq_1  rise   59.04 ps, 1e-14 to 3.16e-18  none                                0 of 23            200.26 ps, 84.91 %
sg13g2_sdfrbpq_1  fall   59.06 ps, 1e-13 to 3.16e-17  none                                23 of 23           none
================  =====  ===========================  ==================================  =================  ==================

On falling data of the flip-flops the other side fails in the hold-and-release run, which holds the pair at its balance for 40 taus, so Q first reaches the level that the hover gives it (near 0 V on every flip-flop but sg13g2_sdfrbpq_1) and then returns high. In the sweep the pair resolves sooner. Over the shallow part of the range it resolves before Q has left its high level, so Q on the other side makes no crossing, and Q's late move is made on the capture side, which the hold-and-release run does not count as failing. On sg13g2_dfrbp_1 Q on the other side makes its first crossing at 3.16e-21 s, 83.8 ps before t_master + L, and follows from 1e-21 s. On the capture side, which does not fail, Q crosses later with depth over the shallow range (1097.6 ps at 3.16e-18 s) and stops growing at 1365.2 ps near 1e-22 s, where t_master still grows by about 70 ps per half decade. The deeper the pair's balance, the more of the hover Q sees, so the run in which Q follows lies at the deep end of the sweep, and the claimed range of falling data is 3 to 6 points there. Offsets below 1e-22 s were not tried, because the balance point repeats only to about 6e-24 s between runs.

sg13g2_sdfrbpq_1 hovers with Q at 0.5052 V, 95 mV under the 50 percent point, so its slave stage sits near its own trip and moves Q slowly. On the capture side of rising data Q's lag behind the pair falls from 117.6 ps at 1e-11 s to 54.5 ps at 1e-19 s, about 3 ps per decade at the deep end, far from the -79.78 ps that the hold gives, so Q crosses at every point but never within the bound of t_master + L. On the other side of falling data Q stays at 1.187 V or above down to 1e-22 s, so it never crosses.

On sg13g2_dfrbp_2 the hover reads as a low at Q, as on sg13g2_dfrbp_1, but Q is pulled down more slowly. On the other side of falling data Q's lowest point at 1e-19, 1e-20, 1e-21 and 1e-22 s was 1.151, 1.068, 0.890 and 0.674 V, where sg13g2_dfrbp_1 reached 0.948, 0.672, 0.370 and 0.108 V. Q therefore does not dip through 50 percent and come back within the sweep, and the lag of that side cannot be checked. These figures come from capture-deck runs at delta0 - d with a 3.5 ns window, delta0 taken from the family.

sg13g2_dlhq_1 sits 5.57 and 6.78 percent under its balance tau, inside the specification's 10 percent. The cause is the load on Q. The latch's output inverter hangs on its storage pair, and the balance family runs with the 1 fF side load while the metastability family has 4 fF on Q. The release run of the metastability family, made with the 4 fF, gives 57.90 ps for the latch against 61.97 ps for the same release at 1 fF. On every flip-flop the two releases agree within 0.1 ps, because the slave stands between the master and Q.

When the resolution time moved onto the master pair (the library build of commit 6e84d17), the windows of rising data moved against those fitted on Q's crossing (reports of the build of commit f05bcc9), although Q follows the master there. Q's lag behind the pair falls with depth over the fitted range, from about 119 ps at 1e-11 s to 52 ps at 1e-19 s on sg13g2_dfrbp_1, towards the 47.14 ps of the hold. Q's crossing therefore grew more slowly than t_master, and its tau sat 1.0 to 1.4 percent under the pair's. Extrapolated over about 16 taus from the fitted range back to tcq0, that difference moves the window by more than the tau.

================  =================  =================  ===================
cell              tau of Q (ps)      tau of t_res (ps)  window, Q to t_res
                  at f05bcc9         at 6e84d17         (ps)
================  =================  =================  ===================
sg13g2_dfrbp_1    64.63              65.48 (+1.32%)     7.187 to 5.272
sg13g2_dfrbp_2    65.74              66.65 (+1.38%)     6.618 to 4.716
sg13g2_dfrbpq_1   62.55              63.20 (+1.04%)     8.345 to 6.602
sg13g2_dlhq_1     59.04              58.46 (-0.98%)     0.7436 to 1.043
sg13g2_sdfrbpq_1  57.47              59.04 (+2.73%)     10.66 to 0.6741
sg13g2_sdfbbp_1   59.69              59.78 (+0.15%)     21.2 to 20.06
================  =================  =================  ===================

Every rising tau stays within 3 percent of the old figure. Only the window of sg13g2_sdfbbp_1 stays within 20 percent. sg13g2_dlhq_1's rising data fails on the other side, where Q's old crossing was not the measure, and sg13g2_sdfrbpq_1 misses its check of Q, so neither is a second measurement of the same law.

Balance-point run
^^^^^^^^^^^^^^^^^

The balance family measures tau a second way, on the master pair alone. The clock is held in the state in which the master regenerates (CLK high for a flip-flop, GATE low for sg13g2_dlhq_1) and the data input low. The first node of the pair is forced through an ideal switch of 1 mohm, and a DC sweep of the forcing source from 0.1 to 0.9 of VDD, refined by Brent's method on operating points, finds the voltage at which the forcing current is zero, the unstable equilibrium. The two nodes do not sit at the same voltage there (0.6004 and 0.5891 V on sg13g2_dfrbp_1), so shorting them would not find it. The switch then opens with the node 10 nV above, and again 10 nV below, the equilibrium, and tau of each direction is the inverse slope of ln|v - v_eq| over its first passage from 1e-4 to 1e-2 V. tau of the cell is the mean of the two directions. The release starts 10 nV off the equilibrium, because from 1 uV the second, decaying mode is still visible near 1e-4 V. In a run of the same deck on sg13g2_dfrbp_1 with its start set to 1 uV, tau read 64.7 ps over the first decade and 65.6 ps over the second. The deck has its own tolerances (reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V) to resolve that small start.

The fit and the balance tau must agree within 10 percent for each data edge, measured as abs(tau_fit - tau_balance) / tau_balance.

Written model
^^^^^^^^^^^^^

Each cell that passes every check carries its model as cell attributes declared with ``define``. Liberty user attributes carry no unit, so the unit is in the name.

===============================================  =========================================================
attribute                                        meaning
===============================================  =========================================================
metastability_tau_ps                             the larger tau of the two data edges, which sync uses
metastability_window_ps                          Tw, the mean of the two edges' windows, which sync uses
metastability_tcq0_ps                            tcq0, to which the windows refer
metastability_tau_rise_ps, _fall_ps              tau of each data edge
metastability_window_rise_ps, _fall_ps           window of each data edge
metastability_min_offset_rise_ps, _max_..._ps    claimed offset range of rising data, and the same for fall
metastability_lag_rise_ps, _fall_ps              lag L of each data edge's steepest failing side
===============================================  =========================================================

A cell gets the attributes only when both data edges were fitted, passed their unseen points with t_res and with Q's own crossing, passed the check of Q at the deepest runs, agree with the balance tau within 10 percent, and agree with their own window check within 10 percent (tau) and 20 percent (window). Each of these is judged by its figures, never by a flag stored beside them. A lag may be negative, and every other attribute must be positive. Otherwise emit names each miss, writes the cell's timing without the model, and the miss must stand on signoff/pending by name with its figure. bumtbf.model.read_model is the one reader of the attributes. It refuses a missing, garbled, unknown or unit-less attribute.

The unseen points of an edge, with t_res and with Q, and Q at its deepest runs, are each judged from the two figures that its family file stores, the worst error and the worst error as a share of the measured time. The edge passes when the worst error is within unseen_error_ps or the worst share within unseen_error_pct. The two worst figures can come from different points, so the edge is held at least as strictly as each point. Q at the unseen points also misses when the stored count of points without a Q crossing is not zero. A passed flag stored beside the figures is neither required nor read, because it can disagree with them. emit and bumtbf.check.metastability apply the same rule (fit.unseen_within), and the check prints the bound and its verdict on each edge's lines.

emit also writes build/reports/metastability_CORNER.csv, one row per cell and data edge with delta0, the failing side, its lag and the bound of the other side, tau, the window, tcq0, the claimed range and its point count, the unseen-point error of t_res and of Q with the count of unseen points at which Q makes no crossing, the error of Q at the deepest runs, the balance tau and the difference, the window check and the cell pair. The CI sample's report is committed as reports/metastability_typ.csv.


Slopes of Q and of the master pair
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Q's own crossing does not follow the master on falling data, and the cause is in the cell. This is why the resolution time is taken on the master pair. The master pair (net6, net4) hovers near 0.61 and 0.59 V. The slave is transparent while CLK is high and passes net4 to Q through net5 and two inverters, which read 0.59 V as a low. With rising data Q stays low until the master resolves, so Q follows the master. With falling data Q starts high and is pulled through 50 percent while the master still hovers, so Q's crossing stops following the master. Within the fitted region that drift already advances Q a little more the longer the master hovers, which is why the falling edge's tau sits under the rising edge's while the master's tau is nearly the same on both. The table below was made by a sweep of both edges to 1e-22 s with a 52-step bisection.

.. include:: slope_table_typ.rst

Q of rising data holds 147.5 to 149.8 ps per decade from 1e-16 s to 1e-21 s, within 2 percent of the master pair. The last decade of rising data, to 1e-22 s, reads 153 ps per decade on both Q and the pair, and its cause was not looked into. Q of falling data peaks at 137 ps per decade over the decade to 1e-15 s. It falls to 107 by 1e-19 s and to 4 by 1e-22 s, while its master pair stays at 150. The master pair's slope, about 150 ps per decade (tau near 65 ps), is the same for both data edges, as it must be for one latch. The late transitions that appear on the other side of falling data from 3.16e-21 s are Q dipping and coming back when the master resolves high. Because each slope is taken over a whole decade, the figures differ a little from slopes between neighbouring points.

Falling data without Q_N
^^^^^^^^^^^^^^^^^^^^^^^^

sg13g2_dfrbpq_1 is sg13g2_dfrbp_1 without the Q_N inverter on the slave node net5, and timed on Q's crossing its falling data had no fit at typ. Q's capture-side crossing follows the master's law (128 ps per decade near 1e-14 s) and then falls away from it, to 25 ps per decade at 1e-19 s. It stops at 1077.5 ps, so that side is bounded. The master pair keeps 145 ps per decade down to 1e-22 s. The other side shows late transitions only from 1e-19 s, where Q dips below 50 percent and comes back when the master resolves high. Its 7 points down to 1e-22 s creep from 190 to 150 ps per decade, so no run of 8 points met the 3 percent rule. Rising data fitted at 62.55 ps. (Characterisation of the tree of commit 4f5392a, typ, 50 ps transitions, 4 fF.) With t_res on the master pair the falling edge fits at 63.14 ps on the other side, and the cell has its model.

The cause is the same pull of Q that bends the falling edge of sg13g2_dfrbp_1, come about two decades sooner. In both cells the master hovers at net6 = 0.6004 V and net4 = net5 = 0.5891 V, and the net1 inverter that drives Q trips at 0.6056 V. The hover therefore reads as a low at net5, and Q, still high from the old data, is pulled low before the master resolves. After the clock edge net5 trails net4 on its way down. It trails by less on sg13g2_dfrbpq_1, so it crosses the trip point sooner and Q's crossing stops growing sooner.

=====================================  ===============  ==============
figure                                 sg13g2_dfrbpq_1  sg13g2_dfrbp_1
=====================================  ===============  ==============
net5 behind net4 at 300 ps             24.9 mV          43.6 mV
net5 behind net4 at 500 ps             12.6 mV          22.6 mV
net5 crosses the net1 trip point       412 ps           690 ps
Q's crossing stops growing             1077 ps          1365 ps
=====================================  ===============  ==============

With the master's resolution time growing 145 ps per decade, a limit 288 ps lower is reached 2.0 decades sooner. A copy of the Q_N inverter (XN14 and XP14 with 1 fF) added to net5 of sg13g2_dfrbpq_1 gives the figures of sg13g2_dfrbp_1 (delta0 within 8e-22 s, Q stopping at 1365.2 ps). A plain 2 fF on net5 moves the stop only to 1134.6 ps, so the inverter slows net5 by more than its gate capacitance. How it does so was not isolated. These figures come from direct capture-deck runs of both kit netlists at delta0 + d for d = 1e-12 to 1e-22 s with a 52-step bisection, and from a DC sweep of net4 with CLK and RESET_B high.

Falling data of sg13g2_sdfbbp_1
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Timed on Q's crossing, falling data of sg13g2_sdfbbp_1 fitted at 51.96 ps, 13.1 percent under the balance-point tau of 59.80 ps, and missed the 10 percent tau agreement. With t_res on the master pair it fits at 60.00 ps, and the cell has its model. Q's capture-side slope rises from 107.6 to 120.7 ps per decade between 1e-11 and 3e-14 s and then falls off (52.8 at 1e-19 s). The master pair (DbbTG and DbLatchM) holds 137.4 ps per decade throughout. Rising data follows the master at 137.5 ps per decade (tau 59.69 ps).

The master reaches the slave through a clocked inverter (XP14, XP15, XN15 and XN14), which is on while CLK is high, and not through a transmission gate as in sg13g2_dfrbp_1. Its trip point is 0.6076 V, and the master hovers at DbbTG = 0.6046 V and DbLatchM = 0.5832 V, 24 mV below it. The inverter therefore reads the hover as a low and drives the slave node DbbLatch2 towards 1.064 V, past the 0.595 V trip of the pre_q gate. Q, still high from the old data, is pulled low before the master resolves. The inverter sources only 4 to 8 uA, so DbbLatch2 rises by about 0.1 V per 100 ps from about 200 ps after the edge. The longer the master hovers, the further DbbLatch2 has come, and the less Q lags behind the master.

==========  ===========================================  ==========================
offset (s)  DbbLatch2 when the master leaves its hover   Q's lag behind the master
==========  ===========================================  ==========================
1e-11                                                    198.5 ps
1e-12       0.12 V
1e-15       0.51 V                                       119.8 ps
1e-18       past the pre_q trip 220 ps before
3.16e-19                                                 -2.5 ps
==========  ===========================================  ==========================

The lag shrinks by about 18 ps per decade over the fitted range (1e-12 to 3.16e-16 s), which accounts for the shortfall in tau. With rising data DbbLatch2 starts high, the hover keeps it above the pre_q trip, and Q stays low until the master resolves. These figures come from capture-deck runs of the kit's netlist at delta0 + d for d = 1e-12, 1e-15 and 1e-18 s (delta0 = 119.552 ps), which reproduce the family file within 0.05 ps, and from DC sweeps with CLK high, D low, SCE low and SCD, SET_B and RESET_B high.

Results
-------

Results are kept in build/char/CORNER/CELL/FAMILY.json, one file for each family, written under a temporary name and renamed when complete. The families are delay, capacitance, metastability and the constraint family, which runs as four units of work (constraint_setup_rise, constraint_setup_fall, constraint_hold_rise and constraint_hold_fall) so that workers can share it. ``--only constraint`` stands for the four parts, and emit merges them into the setup_rising and hold_rising arcs. A cell with both a clear and a preset pin also has the non_seq family.

Each file records a hash of what its family reads: the settings sections of the kit, the simulation, the corner and the family, its decks and measuring modules, the engine (spice.py, bench.py, kit.py, logic.py and the waveform measurements), the kit's model, .spiceinit, LEF and Liberty files, the prepared netlist of the cell and the package version. A change to one family's code therefore redoes that family alone. A family whose file has the current hash is not simulated again. The record's cell, corner and family must match its place and its result must have the shape that the writer takes, which store checks once when it reads the file. The first point of every transition and load index must be above zero, and delays, transitions and pulse widths must be positive, while constraint values may be negative. A refusal names the family file, the arc and the index or table. char simulates a damaged or stale family again, and emit refuses the cell in one line for each problem and exits with status 1.

SIGINT, SIGTERM or SIGHUP to char cancels the queued units, ends the workers, removes the partial file of any unit in flight, prints one line and exits with 128 plus the signal number. The workers ignore SIGINT, so a Ctrl-C at a terminal reaches only the main process. The same signals end emit with one line and the same status. emit stages every output, the SDF included, and renames them into place together. A signal before the renames leaves the previous outputs as they were and removes the staging folder, and the renames and that removal hold a signal back until they are done.

The written Liberty (build/lib/CORNER/bumtbf_CORNER.lib) has the kit's header, voltage maps for VDD and VSS, and for each cell its area, pg_pins, the ff group, the pins with their capacitances and the timing groups with related_pin, timing_type and, for delays, timing_sense.

Verilog models
--------------

``bumtbf emit --specify`` writes one model per cell in build/verilog/CELL.v from the same families as the Liberty. Its functional body is built from the ff or latch group and the pins' functions, and its specify block holds the clock-to-Q paths, the clear and preset paths, a latch's D to Q path, ``$setuphold`` for each setup and hold pair, ``$recrem`` for recovery and removal, and ``$width`` for each minimum pulse width, each only where the families hold that arc. The non_seq pair is written as ``$setuphold(posedge RESET_B, posedge SET_B, setup, hold)`` under a comment that names it, because the check's reference event and data event are then the two releases, as in Liberty. Its hold is negative, so a simulator keeps it only with negative timing checks enabled. With both controls active the functional body sets Q and Q_N to clear_preset_var1 and clear_preset_var2, and a second block lets the remaining control take over when one is released. Every value is its Liberty table interpolated at a 100 ps input transition and a 10 fF load, by the same interpolation that the tests hold off the grid, and written in ns with three decimals. Where the rise and fall tables of a setup or hold differ, the larger value is written and a comment says which edge it came from. Inverted outputs are written without a polarity, because Yosys reads ``-:`` as a part select. signoff reads the models with the Liberty (its logic and liberty checks).

Verification
------------

``signoff run signoff/bumtbf.toml`` judges the CI sample, sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ, characterised afresh in every CI run. It reads the Liberty in OpenSTA and Yosys, runs delays and slews again in ngspice on and between grid points, checks that the cell works at each setup and hold and is disturbed 30 percent short of it, and compares the tables with the kit's. Because that constraint check is rough, bumtbf/check/constraints.py measures every constraint of a cell again by bisection on pass or fail against the kit's own netlist file, within 5 percent or 2 ps. It takes the entries below.

==================================================  ===============================================================
constraint                                          entries
==================================================  ===============================================================
setup and hold of the data pin                      the fixed entries [0,0] and [1,2], and the entry where the rise
                                                    and fall values differ most
setup and hold of D, SCD and SCE of a scan cell     as for the data pin, each input at its own side state
recovery and removal of each clear or preset pin    the fixed entries
non_seq_setup_rising and non_seq_hold_rising        the fixed entries, the larger over the two clock levels, by the
                                                    non_seq family's own rules
minimum pulse width                                 entries 0 and 1, the widest of the table's pulses being the
                                                    measured width
==================================================  ===============================================================

The data pin's setup and hold are setup_rising and hold_rising of a flip-flop, and setup_falling and hold_falling of a latch. Every constraint arc that the kit's Liberty has for the cell must be in the written Liberty, and a written arc that the check cannot measure stops it with status 2. From 516 ps on, every pulse width of the sample sits at the full ramp, below which no pulse is tried, so entry 1 only confirms that a pulse of the full ramp passes. The planted fault tests/faults/setup_edges_swapped.patch swaps the written rise and fall setup tables and must fail that check.

``signoff run signoff/bumtbf.toml`` on the CI sample characterised afresh by the CI run of commit 5ab932d ended SIGNOFF PASS. Its constraint median counts every entry of the refined tables against the kit's table interpolated there.

=========================================  ============  ====================================
item                                       result        bound
=========================================  ============  ====================================
kit median error of delays and slews       1.70 percent  25 percent for plain netlists
constraint median error                    6.77 percent  25 percent (goal)
arc items                                  59 of 59
Liberty items                              12 of 12
logic items                                6 of 6
faults                                     4 of 4
=========================================  ============  ====================================

The project's own metastability checks run in CI after emit.

=====================================  =====================================================================  ======================
check                                  method                                                                 bound
=====================================  =====================================================================  ======================
bumtbf.check.metastability             Every miss must be left out of the Liberty and listed. The written     10 percent (tau),
                                       edge attributes and the cell pair, as read_model returns them, are     20 percent (window)
                                       compared with the window check, the cell pair against the larger
                                       measured tau and the mean measured window.
bumtbf.check.playback                  The written edge attributes predict the resolution time at the         5 percent or 2 ps
                                       unseen offsets inside the written range, simulated on the kit's
                                       own netlist file with a 52-step bisection. The failing side comes
                                       from hold-and-release runs of the kit's netlist, and t_res is the
                                       measured t_master plus the written lag. Q's own last crossing is
                                       held to the same prediction, and an offset without one fails.
=====================================  =====================================================================  ======================

Three more faults are planted by signoff, each a patch under tests/faults. tau_in_ns.patch writes the cell tau in ns under its name in ps, and tw_tau_swapped.patch swaps the cell tau and window. Both must fail the window check of bumtbf.check.metastability. latch_length.patch draws XP7 of the storage pair of sg13g2_dlhq_1 at twice its length in the netlist copy of the metastability and balance families, which are characterised again, and must fail playback. The three are planted on sg13g2_dlhq_1.

Inputs and signals of the checks
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

bumtbf.check.constraints, bumtbf.check.playback and bumtbf.check.metastability check every argument and output path before the first run or family read. A refusal ends the check with one line and status 2.

======================  =========================================================================
input                   refused when
======================  =========================================================================
--cell, --cells         empty, holding an empty name or naming a cell that the kit's netlist
                        lacks, and --cell also when it names more than one cell
--run-dir               empty, a file, a folder that cannot be written, or a path where no
                        folder can be made
--report                empty, a folder, a path under a file, or the Liberty under check
--kinds                 (constraint check) empty or naming a kind other than setup, hold,
                        recovery, removal, min_pulse_width, non_seq_setup and non_seq_hold,
                        and, once the Liberty is read, naming a kind that the cell has no
                        table of
the Liberty             missing, unreadable, or without the corner's nom_voltage and
                        nom_temperature
======================  =========================================================================

The Liberty is held to the corner by the same rule as in the mapping check (kit.check_liberty_corner), because each check simulates or reads the families of the corner given, and a Liberty of another corner would be judged against them. The constraint check writes its report whole through a partial file. If the report cannot be written, the summary line is still printed and the status is 2.

SIGINT, SIGTERM or SIGHUP ends each check with one line naming the signal and status 128 plus the signal number. A temporary run folder is removed, and a folder given by --run-dir is kept with its decks and named in the line. The handler ends the process itself instead of raising an exception as char does, because a signal that lands while libngspice is in one of its Python callbacks raises the exception inside that callback, where ctypes drops it and the check runs on.

The pending list
^^^^^^^^^^^^^^^^

signoff/pending holds one row for each part of the specification that is not built or not met yet, a key followed by its reason. Blank lines and lines that start with # are skipped. ``python3 -m bumtbf.check.pending`` prints the rows, and CI runs it before the sign-off.

A key is NAME:CHECK or NAME:CHECK:ITEM in lower case (open:metastability:sg13g2_dfrbpq_1/fall). A part holds letters, digits and the characters ``_ . * / + -``. No part may be empty, start or end with ``/`` or hold ``//``, and CHECK may not hold ``*``. Keys are compared case-folded, so a key that differs from an earlier one only in case is refused as given twice. A row outside this grammar, a row without a reason and a key given twice stop the check with status 2, naming the line and what was expected. An accuracy check (kit median, unseen points, timed paths, tau agreement) may stand on the list only for a named cell, edge or arc without ``*``, with its measured error in the reason. A row that waives one as a whole fails the check with status 1.

Library results at typ
----------------------

The library at typ holds all six cells of the first release. The build named here gives every figure of this manual that is not given another run. With the constraint tables held to the bound at the edges of every grid cell and the metastability law fitted on the master pair, the six cells were characterised afresh. The timing units ran from the tree of commit 0ec2a1f and the metastability and scan_metastability units from the tree of commit 88e7c52, in five calls of ``bumtbf char`` on up to eight cores, and the inputs hashes of all 72 family files are those of the tree of commit e41ed14, which adds the Liberty and reports. The build was emitted with ``bumtbf emit --liberty --specify --corner typ`` and judged with ``signoff run signoff/library.toml`` in that tree. The fast and slow corners carry no Liberty and stand on signoff/pending.

The run ended SIGNOFF FAIL on the goals check alone, and every other check passed, is open or had nothing to judge (spec and faults). The goals check fails, reported as ERROR, because the locked limits hold a constraint-median goal for the fast and slow corners, and no figure exists for a corner that was not characterised. A kit-median goal may not stand on signoff/pending, so the verdict stays FAIL until those corners are built.

==========  =============  ====================================================================================
check       verdict        items
==========  =============  ====================================================================================
lock        PASS           2 of 2
rebuilt     PASS           3 of 3 (liberty/bumtbf_library_typ.lib and the two metastability reports)
liberty     OPEN           28 of 30. The two that fail are the fast and slow corners, both pending.
reference   PASS           kit median error of delays and slews 2.18 percent (bound 25)
logic       PASS           18 of 18
arcs        PASS           243 of 243. signoff does not simulate non_seq_setup and non_seq_hold.
goals       ERROR          kit_median_error_typ_constraints_pct 6.51 percent (goal 25) passed. Fast and slow
                           have no figure.
==========  =============  ====================================================================================

The medians of each cell below were taken from signoff's table of the comparison with the kit (models/reference.typ.csv of the same run), as the median of abs(own - kit) / kit over the entries of each cell, with setup, hold, recovery, removal, non_seq and minimum pulse width as constraints. Taken over all cells, the same definition gives signoff's 2.18 and 6.51 percent. signoff takes every entry of the written tables and interpolates the kit's table there, so the refined points, where the kit's 4 by 4 table is itself interpolated, count too. Over the kit's index alone the constraint median was 3.88 percent (the build of commit 6e84d17).

================  ==========================  ==============================
cell              delays and slews, entries   constraints, entries
================  ==========================  ==============================
sg13g2_dfrbp_1    1.95 percent, 728           5.77 percent, 386
sg13g2_dfrbp_2    2.79 percent, 630           5.64 percent, 386
sg13g2_dfrbpq_1   1.89 percent, 322           5.68 percent, 380
sg13g2_sdfrbpq_1  1.87 percent, 728           5.39 percent, 732
sg13g2_sdfbbp_1   2.48 percent, 1454          7.64 percent, 1120
sg13g2_dlhq_1     1.29 percent, 420           8.07 percent, 266
================  ==========================  ==============================

The metastability figures of every cell are in reports/metastability_library_typ.csv and the scan path's in reports/scan_metastability_library_typ.csv, both held to the build by the library configuration. sg13g2_dfrbp_1, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1 and sg13g2_dlhq_1 carry their models. sg13g2_dfrbp_2 and sg13g2_sdfrbpq_1 are written without one, because an edge of each claims no range in which Q follows the law (see Metastability), and the three misses stand on signoff/pending. On the library Liberty of the same tree, bumtbf.check.metastability passed for all six cells and playback (``python3 -m bumtbf.check.playback LIB --cells CELL --corner typ``) passed for sg13g2_dfrbpq_1 and sg13g2_sdfbbp_1. The two sample cells passed both in CI.

================  ===========  ===========  ========  =========  =========  ===========  ==========
cell              tau rise     tau fall     cell tau  Tw         tcq0       balance tau  model
================  ===========  ===========  ========  =========  =========  ===========  ==========
sg13g2_dfrbp_1    65.48        65.37        65.48     6.500      203.40     65.59        written
sg13g2_dfrbp_2    66.65        no fit                            241.83     66.82        left out
sg13g2_dfrbpq_1   63.20        63.14        63.20     8.765      170.24     63.25        written
sg13g2_sdfrbpq_1  no fit       no fit                            194.73     58.86        left out
sg13g2_sdfbbp_1   59.78        60.00        60.00     22.88      304.03     59.80        written
sg13g2_dlhq_1     58.46        57.71        58.46     1.229      173.19     61.91        written
================  ===========  ===========  ========  =========  =========  ===========  ==========

Times are in ps. The scan path (SCD with SCE high) gives the figures below beside those of D.

================  ==========  ========  ========
cell              data input  tau rise  tau fall
================  ==========  ========  ========
sg13g2_sdfrbpq_1  D           no fit    no fit
sg13g2_sdfrbpq_1  SCD         no fit    no fit
sg13g2_sdfbbp_1   D           59.78     60.00
sg13g2_sdfbbp_1   SCD         59.76     59.96
================  ==========  ========  ========

Both paths end on the same master pair and the same hold-and-release runs, so the scan path gives the figures of D within 0.1 percent and misses where D misses.

The constraint re-measurement was run on the refined tables with ``python3 -m bumtbf.check.constraints LIB --cell CELL --corner typ`` in the tree of commit e41ed14, on liberty/bumtbf_library_typ.lib for the four library cells and on the sample Liberty, whose cell groups are emitted from the same families, for the two sample cells. Every item passed within 0.08 ps. The fixed entries [0,0] and [1,2] are positions in each table's own index, so on a refined table [1,2] lies between the kit's points.

================  =====  ====  ====================================================================
cell              items  runs  worst error
================  =====  ====  ====================================================================
sg13g2_dfrbp_1    22     246   0.08 ps (removal of RESET_B at [0,0])
sg13g2_dfrbp_2    22     243   0.08 ps (removal of RESET_B at [0,0])
sg13g2_dfrbpq_1   22     260   0.05 ps (removal of RESET_B at [1,2])
sg13g2_sdfrbpq_1  46     780   0.05 ps (removal of RESET_B at [0,0])
sg13g2_sdfbbp_1   56     920   0.08 ps (non_seq_setup of SET_B, rise_constraint at [1,2])
sg13g2_dlhq_1     14     190   0.05 ps (hold_falling of D, fall_constraint at [0,0])
================  =====  ====  ====================================================================

Drive strength
^^^^^^^^^^^^^^

sg13g2_dfrbp_2 shares the master latch of sg13g2_dfrbp_1 but has doubled Q and Q_N drivers, and its Q_N inverter sits on the slave node net5, which the transparent slave ties to the master node net4 while CLK is high. The table gives the gate width that net5 drives (the Q_N inverter, the inverter to net1 and the slave's feedback inverter) beside the metastability figures of the build of commit f05bcc9, whose resolution time was Q's own crossing.

===============  ==============  ============  ============  ========  ======  ==========  ===========
cell             net5 gate (um)  tau rise      tau fall      cell tau  Tw      tcq0        balance tau
===============  ==============  ============  ============  ========  ======  ==========  ===========
sg13g2_dfrbpq_1  2.70            62.55 ps      no fit        none      none    170.24 ps   63.25 ps
sg13g2_dfrbp_1   4.56            64.63 ps      59.27 ps      64.63 ps  10.13   203.40 ps   65.59 ps
sg13g2_dfrbp_2   6.20            65.74 ps      61.82 ps      65.74 ps  7.928   241.83 ps   66.82 ps
===============  ==============  ============  ============  ========  ======  ==========  ===========

Tw is in ps. The balance-point tau sees only the master pair and what hangs on it, and it grows with the gate width on net5, so the slave's load on net4 slows the master's regeneration. The larger Q_N driver of sg13g2_dfrbp_2 costs 1.9 percent of tau against sg13g2_dfrbp_1. The fitted tau of each edge follows the same order. tcq0 at 4 fF is longer on sg13g2_dfrbp_2. Its net5 carries more gate and its net1 inverter is smaller (0.64 and 1.0 um, where sg13g2_dfrbp_1 has 0.74 and 1.12 um), which slows the stages ahead of the doubled output drivers, while at 4 fF the stronger output gains little. No run separated these two parts. Tw of sg13g2_dfrbp_2 is the smaller, in part because its windows are referred to that later tcq0.

The asynchronous pins of sg13g2_sdfbbp_1
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below are read from the library built at typ for the results above, against the kit's Liberty. In the kit's order, entry [i,j] of a constraint table is the constrained pin's transition i and the related pin's transition j (18.6 ps, 516 ps, 1.263 ns, 2.507 ns), and of a delay table the transition i and load j, [6,6] being 2.507 ns and 300 fF. Times are in ps.

=================================  =======  ========  ========
table                              entry    bumtbf    kit
=================================  =======  ========  ========
SET_B to Q, preset, cell_rise      [0,0]    117.8     122.9
SET_B to Q, preset, cell_rise      [6,6]    1344.6    1328.0
SET_B to Q_N, clear, cell_fall     [0,0]    78.3      81.6
SET_B to Q_N, clear, cell_fall     [6,6]    1169.4    1184.7
recovery_rising of SET_B           [0,0]    31.5      19.6
recovery_rising of SET_B           [3,3]    339.1     368.9
recovery_rising of SET_B           [3,0]    1079.1    951.7
removal_rising of SET_B            [0,0]    27.9      39.1
removal_rising of SET_B            [3,3]    94.8      124.0
min_pulse_width of SET_B           [0]      93.6      92.6
non_seq_setup_rising               [0,0]    104.3     97.8
non_seq_setup_rising               [3,3]    377.4     318.8
non_seq_setup_rising               [0,3]    563.8     316.5
non_seq_hold_rising                [0,0]    -75.3     -78.2
non_seq_hold_rising                [3,3]    -315.9    -277.4
non_seq_hold_rising                [0,3]    -60.7     -46.7
non_seq_hold_rising                [3,0]    -453.8    -441.7
=================================  =======  ========  ========

The SET_B delays agree with the kit within 4.1 percent at the entries compared. Recovery and removal of SET_B agree less well than RESET_B's. Recovery is 11.9 ps longer than the kit's at [0,0] and 127 ps longer at [3,0], and 29.8 ps shorter at [3,3]. Removal is 11 to 29 ps shorter, which is the optimistic direction. No run has isolated the cause. The non_seq hold follows the kit's within 3 to 39 ps. The non_seq setup agrees at [0,0] but is 58.6 ps longer at [3,3] and 247 ps longer at [0,3], where a fast SET_B meets a slow RESET_B. There the hand-over of Q after SET_B's release slows as RESET_B's release comes near, and the 10 percent pushout rule asks for a longer lead than the kit gives. In a direct run at [0,3] with CLK low, Q fell 309.6 ps after SET_B's release, and 164.8 ps after it with SET_B 1 ns ahead.


The test design
---------------

tests/cases/sync_top.v holds one case of every synchroniser structure in the rules of ``bumtbf sync``, and tests/cases/sync_top.sdc constrains it. Each case is named in the RTL for what it is, from its input port (async_two) through its stages (u_two_s0, u_two_s1) to its output port (two_out). A register that a case needs as a particular cell is instantiated by cell name. The two bits of a counter on clk_b and the two stages of the chain on async_infer are inferred, so dfflibmap picks their cells. Every reset is tied inactive by a constant, which the mapping turns into a kit tie cell, except the reset of u_reset_s1. The last stage of every chain that has loads drives three kit gates (an inverter, a NAND2 and an XOR2) into an output port with an output delay, so that each chain's downstream path is timed.

========  ========================================  =========  =======================================
clock     source                                    period     use
========  ========================================  =========  =======================================
clk_a     port clk_a                                10 ns      every chain except u_div2_s0's
clk_b     port clk_b                                100 ns     the counter ahead of u_cross_gate
vclk      none (virtual)                            40 ns      the input delay of in_vclk
clk_div2  u_div/Q, clk_a divided by 2 (generated)   20 ns      u_gen_dst, u_div2_s0 and u_div2_s1
========  ========================================  =========  =======================================

u_div is a sg13g2_dfrbp_1 whose Q_N drives its own D. clk_b and vclk are declared asynchronous to clk_a and clk_div2 by set_clock_groups. The ports in_clk_a and rst_n have an input delay of 2 ns on clk_a and in_vclk one of 2 ns on vclk, and the other inputs have none. Output delays are 2 ns, on clk_div2 for gen_out and div2_out and on clk_a for the other outputs. Clock and input transitions are 50 ps, and every output carries 5 fF.

The table gives the status that the rules of the synchroniser analysis give each case with the committed library Liberty, worked out from the rules before sync was built. A chain is named by its first stage's Q net (two_s0_q for u_two_s0).

=============  ========================================  ==============  ===============================================
first stage    case                                      status          reason
=============  ========================================  ==============  ===============================================
u_two_s0       two stages of sg13g2_dfrbp_1 from         ok              two stages on clk_a
               the port async_two
u_mixed_s0     three stages, sg13g2_dfrbpq_1 in the      ok              three stages on clk_a of two flip-flop
               middle                                                    cells, every cell with a model
u_cross_s0     the clk_b counter through u_cross_gate    ok              D reaches registers on clk_b through
               (XOR2) into clk_a                                         u_cross_gate, which the reason names
u_vclk_s0      in_vclk, input delay on vclk              ok              an input delay on a virtual clock leaves the
                                                                         port asynchronous
u_in_clk_a     in_clk_a, input delay on clk_a            no row          the input delay is set against the register's
                                                                         own clock, so it starts no chain
u_reset_s0     u_reset_s1 has RESET_B on the port rst_n  unsynchronised  the next stage has an active reset
u_fanout_s0    Q also drives u_fanout_tap                unsynchronised  an output of the first stage has another load
u_open_s0      u_open_s1 drives nothing                  ignored         the last stage drives no load
u_lone         one register from the port async_lone     unsynchronised  it stands alone, and ``--force u_lone`` makes
                                                                         it a one-stage chain with status ok
u_latch_s0     sg13g2_dlhq_1 open while clk_a is high,   ok              the latch captures at the falling edge of
               then sg13g2_dfrbp_1                                       clk_a and the next stage at the rising edge,
                                                                         so it settles for T/2 - tcq - setup
u_nomodel_s0   two stages of sg13g2_dfrbp_2              no_model        sg13g2_dfrbp_2 has no metastability model at
                                                                         typ (its falling data claims no range)
u_gen_dst      clk_div2 register fed by u_gen_src on     no row          clk_div2's master is clk_a, so the path is
               clk_a                                                     inside one domain
u_div2_s0      two stages on clk_div2                    ok              two stages at 50 MHz
infer_s0       two inferred stages                       ok              dfflibmap maps them to sg13g2_dfrbpq_1, the
                                                                         written flip-flop with the fewest pins
=============  ========================================  ==============  ===============================================

The inferred chain has no instance name of its own, so it is listed by its Q net. No other register starts a chain. u_div, u_gen_src and the clk_b counter take D from their own clock, and the later stages take it from the stage before. No case is expected to give no_settling.

tests/cases/sync_sample.v defines SAMPLE_CELLS and includes the design, so that every register is one of the CI sample cells. u_mixed_s1, u_nomodel_s0 and u_nomodel_s1 are then sg13g2_dfrbp_1, and dfflibmap has only sg13g2_dfrbp_1 for the inferred registers, so u_nomodel_s0 becomes an ok chain of two stages. CI characterises only the sample, so it maps this variant with the Liberty that it has just written and the whole design with the committed library Liberty.

Mapping
^^^^^^^

``python3 -m bumtbf.check.mapping RTL --liberty WRITTEN --corner C --netlist OUT`` maps a design with Yosys by the script bumtbf/yosys/map.ys. Yosys reads the cell interfaces of the written Liberty first and then those of the kit's Liberty of the same corner, so an instantiated cell that both hold keeps the written interface. The RTL is read with read_slang and flattened. dfflibmap maps inferred registers to written cells, abc maps logic to the kit's Liberty, and hilomap and insbuf place the kit's sg13g2_tiehi, sg13g2_tielo and sg13g2_buf_1. Yosys's abc hangs on a long TMPDIR, so it is run with TMPDIR=/tmp. The netlist is written only when the check passes, by a temporary file renamed into place, so a failed run leaves the netlist of an earlier run as it was. A netlist path that is the design, the written Liberty, the kit's Liberty or a folder is refused before Yosys runs.

The check fails with a one-line message and status 1 in each of these cases.

============================================  ===================================================
failure                                       message
============================================  ===================================================
Yosys not on PATH                             yosys is not on PATH
Yosys killed                                  the signal
Yosys running past 300 s                      the time limit
Yosys ending with a non-zero status           its first error line, or else the status
a Yosys warning                               the first warning line
a slang warning or error                      slang's own line, not its build summary
a register the written Liberty does not hold  the instance and its cell
a cell left unmapped                          the instance and its cell
a cell of neither Liberty                     the instance and its cell
a design without registers                    that the design holds no register
a missing Liberty, or one without cells       the file
a Liberty of another corner                   its nom_voltage or nom_temperature and the corner's
============================================  ===================================================

ABC's scorr step prints "The network is combinational" for every network without latches, which is every network that Yosys passes it here, and exactly that line is accepted. A register instance without loads is removed by Yosys, so u_open_s0 and u_open_s1 carry the keep attribute.

``python3 -m bumtbf.check.mapping tests/cases/sync_sample.v --liberty liberty/bumtbf_sample_typ.lib --corner typ`` at commit 88169e5, with Yosys 0.69, gave 30 registers of the written Liberty (29 sg13g2_dfrbp_1 and one sg13g2_dlhq_1) and 71 kit cells (28 sg13g2_tiehi, 15 sg13g2_xor2_1, 14 sg13g2_inv_1, 13 sg13g2_nand2_1 and one sg13g2_buf_1 on the feed-through in_clk_a_thru). Linked in OpenSTA 3.1.0 with the sample Liberty and a copy of the kit's typ Liberty without the two sample cells, the netlist read sync_top.sdc without an error or warning.

With the library Liberty of the six cells (liberty/bumtbf_library_typ.lib, emitted from the build named in Library results at typ), the whole design mapped at commit e41ed14 to 30 registers of the written Liberty (22 sg13g2_dfrbp_1, two sg13g2_dfrbp_2, five sg13g2_dfrbpq_1 and one sg13g2_dlhq_1) and 72 kit cells.

SDF
---

``bumtbf emit --sdf NETLIST --sdc SDC --corner C`` writes build/sdf/TOP_C.sdf with OpenSTA's write_sdf, run from the template bumtbf/tcl/sdf.tcl. OpenSTA reads the written Liberty of the corner (build/lib/C/bumtbf_C.lib, or the file that ``--library LIB`` names) first and links every other cell from build/lib/C/kit_C.lib, a copy of the kit's Liberty of the same corner without the characterised cells. The kit's cells have no pg_pins, so the kit's whole Liberty makes OpenSTA warn (1110) for every characterised cell, and the copy avoids that without suppressing any message. Every warning or error that OpenSTA prints stops emit with one line, and no output of that emit is placed. The SDF and the copy are staged with the Liberty, report and models of the same emit and renamed into place with them, and OpenSTA reads the staged Liberty when the same emit writes one. OpenSTA runs in a session of its own, which a signal to emit or the time limit of 600 s ends whole, and the kernel kills OpenSTA if emit itself is killed.

Clear and preset arcs are enabled in delay calculation (sta_preset_clear_arcs_enabled), because write_sdf otherwise writes them as zero. write_sdf has no comment, so the PROGRAM field of the header names the kit's Liberty and the cells that were linked from it. The SDF takes the time unit of the written Liberty (1 ns), and its values carry four decimals, which resolve 0.1 ps. OpenSTA 3.1.0 writes the setup and hold of a register as separate SETUP and HOLD entries rather than SETUPHOLD, and does not write the non_seq checks of sg13g2_sdfbbp_1. emit therefore adds them. The script (bumtbf/tcl/non_seq.tcl) prints each non-sequential setup and hold arc with the value that OpenSTA computes from the written Liberty at the transitions of SET_B and RESET_B, and emit writes it as ``(SETUP (posedge SET_B) (posedge RESET_B) (v::v))`` or HOLD, the constrained pin first, in a CELL entry of its own for the instance. After writing, OpenSTA reads the SDF back onto the same netlist, and every timing arc of each characterised register must appear in report_annotated_delay or report_annotated_check. Those reports leave out non-sequential arcs, so each one that emit added must be read back annotated and with its written value, and every non_seq arc of the written Liberty must be among them. tests/cases/sdf_non_seq.v holds two sg13g2_sdfbbp_1 whose SDC puts SET_B and RESET_B at 0.3 and 0.7 ns and in the tables' last interval at 2.0 and 1.8 ns. The setup of the second is 0.3499 ns in the SDF, and bilinear interpolation of the written table by hand gives 0.349923 ns. CI writes and reads back its SDF.

The values are held to the written tables by tests/test_sdf.py on tests/cases/sdf_small.v with the committed sample Liberty. Each value is the table of liberty/bumtbf_sample_typ.lib interpolated by the project's own interpolation at the slew and load that report_dcalc gives for the instance, and must agree within half a unit of the SDF's last digit (0.05 ps). The table gives the figures of u_ff1 (sg13g2_dfrbp_1) from that test's setup at commit 9740d6f.

==================  =========================================  ===========  ============
entry               table and its variables                    SDF (ns)     by hand (ns)
==================  =========================================  ===========  ============
IOPATH CLK Q, rise  cell_rise at 100 ps and 3.197 fF           0.2207       0.220727
IOPATH CLK Q, fall  cell_fall at 100 ps and 3.317 fF           0.2004       0.200357
SETUP D, falling    fall_constraint at 19.28 ps (D), 100 ps    0.0984       0.098373
HOLD D, falling     fall_constraint at 19.28 ps (D), 100 ps    -0.0058      -0.005800
==================  =========================================  ===========  ============

CI maps tests/cases/sync_sample.v with the freshly written sample Liberty, writes its SDF with tests/cases/sync_top.sdc and reads it back.

The top and the names
^^^^^^^^^^^^^^^^^^^^^

The top is the module named by ``--top``, else by the SDC's current_design, else the one module of the netlist that no other instantiates. bumtbf/design.py reads the netlist only as far as this choice and the check of module definitions need, and OpenSTA links the design itself. It is meant to be shared by every command that reads a mapped netlist. The following stop emit with one line before OpenSTA runs, and nothing is written:

=================================================  ======================================================
input                                              the line names
=================================================  ======================================================
several uninstantiated modules, no other choice    every such module and the option ``--top``
``--top`` naming no module of the netlist          the name and the netlist
current_design naming no module                    the SDC line and the name
current_design naming another module than the top  the SDC line, the module and the top
an instance under the top of an undefined module   the netlist line, the instance, its parent, the module
a ``--library`` file missing or unreadable         the file
a ``--library`` file of another corner             its nominal voltage or temperature and the corner's
=================================================  ======================================================

OpenSTA prints a name in two forms. get_full_name gives ``ctrl.state.out[0]$_DFF_P_``, and the annotation reports give ``ctrl.state.out\[0\]$_DFF_P_/CLK``, with every bracket, backslash and hierarchy divider inside a name escaped by a backslash. get_full_name leaves a divider inside a name unescaped, so the script prints each instance level by level (get_name of the instance and of each parent below the top). The reports are split at the unescaped dividers, and both are compared level by level without their escapes.

write_sdf of OpenSTA 3.1.0 drops a backslash inside an escaped instance name rather than escaping it. The hierarchical gcd of the flow holds the instance ``\out\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON``, which write_sdf writes as ``outALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON``. Written and read back by OpenSTA alone with the kit's Liberty, that netlist gave 574 warnings and left 522 of its 1,460 cell delay arcs unannotated. emit writes every path so dropped again with the backslash escaped (``out\\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON``), which read_sdf takes, and refuses the netlist when a dropped path is that of another instance.

The flow's gcd
^^^^^^^^^^^^^^

tests/fixtures/gcd holds the design gcd of OpenROAD-flow-scripts synthesised on the platform ihp-sg13g2 by the flow installed on the machine (``make synth`` with the design's config.mk), once flat and once with SYNTH_HIERARCHICAL=1. The netlists (1_2_yosys.v) and constraints (1_2_yosys.sdc) are the flow's files unedited, and the fixture's README gives the commands and the tool versions. Every register is sg13g2_dfrbpq_1, which the CI sample does not characterise, so CI writes the SDF against the committed library Liberty::

    python3 -m bumtbf emit --build build/gcd_flat --sdf tests/fixtures/gcd/flat/1_2_yosys.v \
        --sdc tests/fixtures/gcd/flat/1_2_yosys.sdc --library liberty/bumtbf_library_typ.lib --corner typ

and the same for the hierarchical netlist into build/gcd_hierarchical. The flat netlist holds five modules. gcd instantiates one of four ALU architectures that Yosys wrote for its subtractor, and the SDC's current_design gcd chooses it among gcd and the three unused ALUs. The hierarchical netlist holds 18 modules, and its registers sit two levels down (ctrl/state/out[0]$_SDFF_PP0_). The table gives the annotation reports of the read back at commit bdae13b, in which report_annotated_delay counts cell arcs alone.

============  ==================  ======================  =========================
netlist       registers           cell delay arcs         timing checks
                                  annotated               annotated
============  ==================  ======================  =========================
flat          35 sg13g2_dfrbpq_1  1,145 of 1,145          210 of 210
hierarchical  34 sg13g2_dfrbpq_1  1,460 of 1,460          204 of 204
============  ==================  ======================  =========================

Each register carries its CLK and RESET_B arcs to Q, setup and hold of both D edges, recovery and removal of RESET_B, and the pulse widths of CLK and RESET_B. tests/test_sdf_netlists.py holds both netlists to these counts, and tests/cases/sdf_names.v holds escaped names with each of . [ ] $ / and a backslash at two levels of hierarchy.
