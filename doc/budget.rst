Budget
======

The figures below were measured on this project's build machine (8 cores, 24 GB) with ``taskset`` limiting each command to the cores named, while other characterisations ran on the remaining cores. Every ngspice run uses one thread. Times are wall-clock times.

Runs of sg13g2_dfrbp_1 at typ
-----------------------------

The table gives the units of work of ``bumtbf char --cells sg13g2_dfrbp_1 --corner typ --jobs 1`` at commit 1cb23aa, run on one core (``taskset -c 0``).

======================  =====  ====================
family                  runs   time on one core (s)
======================  =====  ====================
delay                   258    288
constraint_hold_rise    157    99
constraint_hold_fall    174    121
constraint_setup_rise   160    107
constraint_setup_fall   150    117
metastability           167    92
capacitance             3      3
all                     1069   830
======================  =====  ====================

The delay family ran 98 points on the 7 by 7 grids of Q and Q_N, the cell centres and the edge midpoints of the misses, and the rows and columns that the refinement added. Each constraint part ran 16 searches of about 10 runs, and each hold part one disturbance run at each entry.

These times move by a factor of about 2 with the load on the other cores. A run of the same families at commit 2b3b8d6, on one core while other characterisations loaded the machine, gives the second row.

=======  ==============  ================
commit   delay (s)       all (s)
=======  ==============  ================
1cb23aa  288             830
2b3b8d6  555             1,515
=======  ==============  ================

The same command at the same commit was run with 1, 2 and 4 workers at the same time, each on cores of its own.

=======  ==============  ========  ================
workers  cores           time (s)  share of 1 core
=======  ==============  ========  ================
1        0               830       1.00
2        1, 2            415       0.50
4        3 to 6          291       0.35
=======  ==============  ========  ================

The constraint family runs as four units, so two workers halve the time. With four, the delay family (288 s) sets the pace, because it is one unit that measures both outputs.

The CI sample
-------------

The CI sample is sg13g2_dfrbp_1 and sg13g2_dlhq_1, so that it covers the reset arcs, pulse widths, the balance-point run and the latch. The table gives the units of ``bumtbf char --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corner typ --jobs 8`` at the tree of commit 414145a, run on eight cores in 270 s. Each time is that unit's own, with eight units running at once.

======================  =========================  ======================
family                  sg13g2_dfrbp_1 runs, s     sg13g2_dlhq_1 runs, s
======================  =========================  ======================
delay                   258, 267                   190, 67
clear                   428, 262                   not a family of a latch
constraint_setup_rise   160, 92                    148, 44
constraint_setup_fall   150, 83                    168, 47
constraint_hold_rise    157, 99                    169, 53
constraint_hold_fall    174, 107                   215, 63
constraint_recovery     154, 70                    not a family of a latch
constraint_removal      212, 90                    not a family of a latch
pulse                   140, 65                    46, 12
metastability           186, 91                    210, 53
balance                 10, 7                      10, 4
capacitance             3, 3                       2, 1
all                     2032, 1234                 1158, 343
======================  =========================  ======================

The library cells at typ
------------------------

``bumtbf char --cells sg13g2_dfrbp_2,sg13g2_dfrbpq_1 --corner typ --jobs 8`` at the tree of commit 4f5392a ran on all eight cores, with nothing else running, in 508 s (8.5 minutes) of wall-clock time. Each time is that unit's own, with eight units running at once. A later change to the constraint code moved no search, and the constraint families, run again with it, took the same runs.

======================  =========================  ======================
family                  sg13g2_dfrbp_2 runs, s     sg13g2_dfrbpq_1 runs, s
======================  =========================  ======================
delay                   195, 290                   105, 154
clear                   390, 414                   170, 137
constraint_setup_rise   165, 206                   150, 175
constraint_setup_fall   151, 176                   147, 180
constraint_hold_rise    154, 168                   162, 177
constraint_hold_fall    172, 204                   159, 184
constraint_recovery     161, 136                   148, 127
constraint_removal      212, 190                   212, 176
pulse                   142, 116                   140, 106
metastability           186, 186                   194, 173
balance                 14, 14                     11, 13
capacitance             3, 6                       3, 5
all                     1945, 2106                 1601, 1606
======================  =========================  ======================

sg13g2_dfrbp_2 takes 195 delay runs and sg13g2_dfrbp_1 takes 258, because the refinement added one load column to the tables of sg13g2_dfrbp_2 where sg13g2_dfrbp_1 needed two on each output. sg13g2_dfrbpq_1 has one output, so its delay and clear families run about half the points. The two units ran 3,551 s in 508 s on eight workers, 87 percent of the cores.

Before the scan cells were characterised, the six cells at one corner were projected from these figures. The four cells above were taken as measured, sg13g2_dfrbp_1 and sg13g2_dlhq_1 from the run of commit 414145a. Each scan cell was taken as a measured cell with the parts it adds.

================  ============================================================  ============  =============
cells             basis                                                         runs          unit-seconds
================  ============================================================  ============  =============
four cells above  measured                                                      6,736         5,289
sg13g2_sdfrbpq_1  sg13g2_dfrbpq_1 plus eight constraint parts for SCD and SCE   about 2,900   about 3,400
                  and a second metastability run on the scan path
sg13g2_sdfbbp_1   sg13g2_dfrbp_2 plus the same eight parts, the SET_B arcs,     about 4,000   about 4,700
                  recovery, removal and pulse width and the non_seq checks
six cells         sum                                                           about 13,600  about 13,400
================  ============================================================  ============  =============

At 87 percent of eight cores the projection gave about 32 minutes for one corner.

The six cells at typ
--------------------

The table gives the runs and time of each unit of the library build at typ, as its family file records them, in the tree of commit cc9e0ac. The units ran in several calls of ``bumtbf char`` on four to eight workers while other characterisations, checks and CI runs loaded the machine, so a time is that unit's own under load and the times add up to more than the wall-clock time of any one call. The last call, which ran the constraint, recovery, removal and non_seq units of all six cells on eight workers, took 52 minutes, the non_seq unit of sg13g2_sdfbbp_1 ending last.

======================  ==============  ==============  ===============  ================  ================  ==============
family                  sg13g2_dfrbp_1  sg13g2_dfrbp_2  sg13g2_dfrbpq_1  sg13g2_sdfrbpq_1  sg13g2_sdfbbp_1   sg13g2_dlhq_1
======================  ==============  ==============  ===============  ================  ================  ==============
delay                   258, 465        195, 299        105, 174         170, 269          478, 1483         190, 140
clear                   428, 579        390, 472        170, 160         296, 662          982, 1935
constraint_setup_rise   160, 175        165, 178        150, 153         557, 797          628, 1074         148, 83
constraint_setup_fall   150, 190        151, 197        147, 179         590, 1020         594, 1158         168, 102
constraint_hold_rise    157, 203        154, 202        162, 194         723, 1130         783, 1405         169, 110
constraint_hold_fall    174, 210        172, 200        159, 173         704, 1070         744, 1300         215, 124
constraint_recovery     154, 212        161, 204        148, 186         150, 233          286, 469
constraint_removal      212, 248        212, 258        212, 230         212, 287          428, 651
non_seq                                                                                    848, 1362
pulse                   140, 133        142, 136        140, 114         138, 168          188, 244          46, 21
metastability           186, 150        186, 146        194, 158         187, 189          185, 228          210, 106
scan_metastability                                                       195, 237          195, 289
balance                 10, 14          14, 16          11, 14           12, 19            10, 23            10, 8
capacitance             3, 6            3, 6            3, 4             5, 12             6, 11             2, 2
all                     2032, 2584      1945, 2313      1601, 1738       3939, 6093        6355, 11630       1158, 696
======================  ==============  ==============  ===============  ================  ================  ==============

Each entry is runs, then seconds. The scan cells cost most, because their constraint parts hold D, SCD and SCE, SCE at two sensitising states, and their clock arcs are measured through both D and SCD. sg13g2_sdfbbp_1 adds the SET_B arcs, whose clear family needed six refinement rounds, and the non_seq family.

The six cells take 17,030 runs and 25,056 unit-seconds at one corner. On eight workers that is at least 52 minutes. The longest units (the clear family of sg13g2_sdfbbp_1 at 1,935 s and its delay family at 1,483 s) set a floor of about 32 minutes. One corner of the first release therefore takes about 52 minutes on eight cores at the load of these runs, and less on an idle machine.

The projection of the previous section was low, because it did not count the second data input of the clock arcs and the second state of SCE.

============  =============  ===========
figure        projection     measured
============  =============  ===========
runs          13,600         17,030
unit-seconds  13,400         25,056
============  =============  ===========

The six cells were later characterised from scratch in one call each, with the same runs per unit. Both calls shared the machine with other work, so their times are upper bounds for an idle machine.

===============  =======  =================================================  ==========
tree             workers  other load                                         wall clock
===============  =======  =================================================  ==========
commit 009fac6   8        test suites of other branches for the first half   67 min
commit f05bcc9   7        a constraint re-measurement, then a whole CI run    70 min
===============  =======  =================================================  ==========

In both calls the non_seq unit of sg13g2_sdfbbp_1 (848 runs) ended last.

The metastability family on the master pair
-------------------------------------------

Taking the resolution time on the master pair adds the hold-and-release runs (a DC sweep, about 40 operating points and three transients of about 5 ns at a 0.5 ps step) and, where Q crosses only deep on the failing side, the sweep to 1e-22 s. The table gives the metastability and scan_metastability units of the library build at typ named in the reference manual, run with ``--only metastability,scan_metastability,balance --jobs 4`` while another characterisation loaded four cores. The 14 units took 11.3 minutes of wall-clock time.

================  =======================  ============================
cell              metastability (runs, s)  scan_metastability (runs, s)
================  =======================  ============================
sg13g2_dfrbp_1    224, 280
sg13g2_dfrbp_2    201, 245
sg13g2_dfrbpq_1   215, 253
sg13g2_sdfrbpq_1  199, 310                 207, 350
sg13g2_sdfbbp_1   216, 386                 223, 393
sg13g2_dlhq_1     196, 121
================  =======================  ============================

The earlier family, timed on Q's crossing, took 186 to 210 runs a cell (the library table above), so the change costs at most 38 runs a cell, mostly in the deep sweep of a falling edge.

Refined constraint tables
-------------------------

Refining the setup, hold, recovery and removal tables between the kit's index points, and searching the latch hold with both stored values, raised the runs of the constraint units about three to five times. The table gives the runs and seconds of every unit of the library build at typ named in the reference manual. The timing units ran from the tree of commit 8c5d4ab in one call of ``bumtbf char`` on seven workers, which started at 10:10 and, with other characterisations and test runs loading the eighth core and at times more, ended after 177.9 minutes with the hold_rise unit of sg13g2_sdfbbp_1 (3,499 runs, 9,430 s). The metastability units ran in two other calls (two and three workers), from trees whose files that the inputs hashes cover are those of commit a0bccf2. A time is that unit's own under this load.

======================  ================  ================  ================  ================  ================  ================
family                  sg13g2_dfrbp_1    sg13g2_dfrbp_2    sg13g2_dfrbpq_1   sg13g2_sdfrbpq_1  sg13g2_sdfbbp_1   sg13g2_dlhq_1
======================  ================  ================  ================  ================  ================  ================
delay                   258, 640          195, 336          105, 172          170, 332          478, 1,502        190, 133
clear                   428, 609          390, 527          170, 175          296, 723          982, 1,996
constraint_setup_rise   414, 429          413, 541          399, 447          1,201, 1,875      1,531, 2,630      501, 253
constraint_setup_fall   459, 582          464, 464          453, 427          1,443, 2,392      1,766, 3,459      1,000, 533
constraint_hold_rise    637, 750          622, 705          561, 589          2,623, 5,523      3,499, 9,430      794, 477
constraint_hold_fall    860, 958          761, 806          710, 735          1,610, 2,560      3,019, 6,191      2,084, 1,142
constraint_recovery     411, 344          412, 400          403, 395          558, 636          1,667, 2,080
constraint_removal      423, 343          423, 345          423, 298          423, 341          1,562, 1,748
non_seq                                                                                         848, 1,372
pulse                   140, 146          142, 165          140, 151          138, 197          188, 288          46, 26
metastability           203, 212          207, 236          204, 210          214, 284          203, 256          219, 138
scan_metastability                                                            222, 262          213, 310
balance                 10, 16            14, 18            11, 15            12, 24            10, 25            10, 9
capacitance             3, 10             3, 8              3, 9              5, 19             6, 24             2, 4
all                     4,246, 5,039      4,046, 4,551      3,582, 3,622      8,915, 15,169     15,972, 31,311    4,846, 2,715
======================  ================  ================  ================  ================  ================  ================

Each entry is runs, then seconds.

The six cells took 41,607 runs and 62,405 unit-seconds, against 17,030 runs and 25,056 unit-seconds before the refinement. The refined tables hold 25 to 110 entries where the kit's index has 16, the most on the recovery of SET_B (10 by 11). The hold of sg13g2_dlhq_1 costs most per entry, because each entry is searched with both stored values.

Constraint tables held at their edges
-------------------------------------

Running every grid cell's edge midpoints as well as its centre raised the runs of the setup, hold, recovery, removal and non_seq units of the six cells from 35,377 to 59,885. The refined tables now hold 30 to 120 entries, the most on the recovery of SET_B (10 by 12). Points that were decided or searched are not run again, and the latch hold searches its second stored value only where one run at the first boundary fails. The hold_fall unit of sg13g2_dlhq_1 went from 2,084 to 3,043 runs. Neither saving was measured apart. The table gives the runs and seconds of every unit of the library build at typ named in the reference manual. The timing units ran in four calls of ``bumtbf char`` from the tree of commit 0ec2a1f: the hold_rise units on two workers, the other timing units on four, and the units that end that list (recovery, removal, pulse, balance and capacitance) and the rest of the sample on two workers each, in build folders of their own. The metastability units ran on two workers from the tree of commit 88e7c52. Up to eight workers shared the eight cores. The calls started at 16:37 and the last unit, the setup_rise of sg13g2_sdfbbp_1, ended at 18:58, 141 minutes later. The call of four workers was stopped once every unit that no other call ran was written, and each unit written by two calls gave the same result in both. A time is that unit's own under this load.

======================  ================  ================  ================  ================  ================  ================
family                  sg13g2_dfrbp_1    sg13g2_dfrbp_2    sg13g2_dfrbpq_1   sg13g2_sdfrbpq_1  sg13g2_sdfbbp_1   sg13g2_dlhq_1
======================  ================  ================  ================  ================  ================  ================
delay                   258, 252          195, 146          105, 78           170, 146          478, 614          190, 63
clear                   428, 254          390, 210          170, 73           296, 307          982, 872
constraint_setup_rise   767, 349          768, 350          745, 312          1,758, 1,405      2,406, 2,595      592, 133
constraint_setup_fall   1,095, 533        1,102, 560        1,085, 507        2,955, 2,621      2,851, 2,928      1,240, 331
constraint_hold_rise    972, 483          962, 468          975, 444          2,979, 3,422      3,913, 5,280      1,406, 344
constraint_hold_fall    1,428, 693        1,427, 694        1,400, 622        5,014, 4,234      5,977, 6,629      3,043, 747
constraint_recovery     765, 256          774, 279          754, 251          874, 377          2,610, 1,347
constraint_removal      831, 294          831, 281          727, 228          727, 292          3,284, 1,684
non_seq                                                                                         848, 592
pulse                   140, 55           142, 56           140, 53           138, 69           188, 98           46, 10
metastability           220, 158          211, 140          224, 143          214, 164          228, 213          200, 59
scan_metastability                                                            222, 179          234, 223
balance                 10, 6             14, 7             11, 6             12, 8             10, 9             10, 4
capacitance             3, 2              3, 2              3, 2              5, 5              6, 6              2, 1
all                     6,917, 3,337      6,819, 3,194      6,339, 2,720      15,364, 13,229    24,015, 23,091    6,729, 1,693
======================  ================  ================  ================  ================  ================  ================

Each entry is runs, then seconds. The six cells took 66,183 runs and 47,263 unit-seconds. The same units took about half as long per run as in the build of the refined tables above (0.49 s against 1.11 s a run of the hold_fall of sg13g2_dfrbp_1), because that build shared the machine with CI runs and re-measurements and the host's speed varies from day to day.

Single runs
-----------

=========================================================  ==============  ===========
run                                                         time points     time (s)
=========================================================  ==============  ===========
delay deck, 18.6 ps clock transition, 1 fF                  3,205           2.5
delay deck, 2.507 ns clock transition, 1 fF                 7,555           7.4
delay deck, 2.507 ns clock transition, 300 fF               442             0.9
capture deck, 18.6 ps transitions                                           0.7
capture deck, 2.507 ns transitions                                          2.2
=========================================================  ==============  ===========

The slow ramp with a light load is the costliest run, because the output still switches in about 20 ps and holds the step at its 2 ps floor over a window of about 15 ns.

Continuous integration
----------------------

The whole ``.ci/run`` must stay under 30 minutes on eight cores, so that it ends within 60 minutes on a day when the machine runs at half speed. With the refined constraint tables the characterisation of the sample takes most of it, so the README's test command runs beside it, and the characterisation takes every core but one. The hold_fall unit of sg13g2_dlhq_1, which starts first, sets its length. The four model and constraint checks then run at once, each in a temporary run folder of its own, and the sign-off runs beside them. The planted setup swap re-measures setup alone (``--kinds setup``), 6 items where the whole cell has 22.

With the tables held at their edges, the script was run on a fresh clone of commit e41ed14 with an empty HOME and CI=true on the eight cores, while two constraint re-measurements of library cells took two other cores for its first seven minutes. It ended SIGNOFF PASS in 883 s (14.7 minutes). The hold_fall unit of sg13g2_dlhq_1 took 3,043 runs in 694 s. Both sample cells are played back now.

=====================================================================  ========
step                                                                   time (s)
=====================================================================  ========
characterisation of sg13g2_dfrbp_1 and sg13g2_dlhq_1, seven workers    745
pytest (1,697 passed, 1 xfailed), beside the characterisation          431
install, emit, the four checks at once, mapping and SDF, signoff run   138
whole ``.ci/run``                                                      883
=====================================================================  ========

The runs of the library build took about half as long on the day of this run as on the day of the runs below (0.49 s against 1.11 s a run of the hold_fall of sg13g2_dfrbp_1), so at that day's speed the same script would take about 34 minutes, over the 30 that this page sets and under the 60 of the limit. The slowest units of this run were the hold_fall units of sg13g2_dlhq_1 (3,043 runs, 694 s) and sg13g2_dfrbp_1 (1,428 runs, 646 s) and the setup_fall unit of sg13g2_dfrbp_1 (1,095 runs, 506 s).

The script was run before on a fresh clone of commit 5ab932d with an empty HOME and CI=true on the eight cores, while the last unit of the library build ran on one core for its first 22 minutes, and other tests and the library's sign-off used two to four cores in its last seven minutes. The sign-off still ran after the checks then. The run ended SIGNOFF PASS in 1,758 s (29.3 minutes).

=====================================================================  ========
step                                                                   time (s)
=====================================================================  ========
characterisation of sg13g2_dfrbp_1 and sg13g2_dlhq_1, seven workers    1,302
pytest (1,640 passed, 4 xfailed), beside the characterisation          840
install, emit, the four checks at once, mapping and SDF                187
signoff run (its faults 243 s)                                         269
whole ``.ci/run``                                                      1,758
=====================================================================  ========

The script in its present form, with the sign-off beside the checks, was then run on a fresh clone of commit 9b321e2 in the same way, while four constraint re-measurements of library cells took four other cores for its first 25 minutes. It ended SIGNOFF PASS in 1,767 s (29.5 minutes). The characterisation took 1,413 s under that load and pytest (1,643 passed, 1 xfailed) 937 s beside it, and the install, emit, mapping, SDF and the checks with the sign-off beside them took the other 354 s.

The slowest units of the characterisation of commit 5ab932d, each under the load of the others, were these.

======================  =========================  ======================
unit                    sg13g2_dfrbp_1 runs, s     sg13g2_dlhq_1 runs, s
======================  =========================  ======================
constraint_hold_fall    860, 1,139                 2,084, 1,296
constraint_hold_rise    637, 824                   794, 501
constraint_setup_fall   459, 583                   1,000, 650
clear                   428, 625                   not a family of a latch
delay                   258, 615                   190, 164
======================  =========================  ======================

The runs below were made before the constraint tables were refined.

Two cores
^^^^^^^^^

Before the refinement the whole ``.ci/run`` on two cores had to stay under 45 minutes, and where it did not, the sample was cut before any bound was. With the sample of two cells it was run on a fresh clone of commit 0ae7b37 with an empty HOME, CI=true and ``taskset -c 0,1``. The other six cores were idle but for a signoff run of the same tree in its first minutes. The run ended SIGNOFF PASS in 1,473 s (24.6 minutes).

=====================================================================  ========
step                                                                   time (s)
=====================================================================  ========
pytest (536 passed)                                                    163
characterisation of sg13g2_dfrbp_1 and sg13g2_dlhq_1, two workers      842
emit, checks, playback, re-measurement, pending list and signoff run   468
whole ``.ci/run``                                                      1,473
=====================================================================  ========

The four faults took 262 s of the signoff run. With the sample of sg13g2_dfrbp_1 alone the same script took the times below.

=======  ===================  ==================================================  ========
commit   cores                load on the other cores                             time (s)
=======  ===================  ==================================================  ========
2df8dbf  ``taskset -c 2,3``   another CI run on two other cores                   1,314
8335acf  ``taskset -c 6,7``   characterisations of other cells                    926
=======  ===================  ==================================================  ========

The script counts its workers with ``nproc`` run without OMP_NUM_THREADS, because nproc honours that variable and the script sets it to 1. A run of the script that counted with OMP_NUM_THREADS=1 set characterised on one worker and took 1,925 s.

The SDF of the flow's gcd (tests/fixtures/gcd, flat and hierarchical, each written against the committed library Liberty and read back) was added to the script after the whole run of commit 0ae7b37 above. Timed alone three times each on two cores (``taskset -c 0,1``) at commit bdae13b, the flat netlist took 2.6 to 3.5 s and the hierarchical one 3.0 to 4.0 s, and their tests (tests/test_sdf_netlists.py and tests/test_design.py) add 11 s to the pytest step, so the script grows by under 20 s.

The SDF of tests/cases/sdf_non_seq.v, whose two sg13g2_sdfbbp_1 carry the non-sequential checks that emit adds, was added at the same time. Timed alone three times on the eight cores of this machine at commit f6d2fd2 (a whole CI run shared them), it took 3.6 to 3.7 s, and tests/test_sdf_checks.py adds 5 s to the pytest step.
