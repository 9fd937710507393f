Budget
======

The figures below were measured on this project's build machine (8 cores, 24 GB) with ``taskset`` limiting each command to the cores named, while other characterisations ran on the remaining cores. Every ngspice run uses one thread. Times are wall-clock times.

Runs of sg13g2_dfrbp_1 at typ
-----------------------------

============== ===== ==================================================
family         runs  time on one core (s)
============== ===== ==================================================
constraint     641   800
delay          258   555
metastability  161   151
capacitance    3     5
all            1063  1,515
============== ===== ==================================================

The delay family ran 98 points on the 7 by 7 grids of Q and Q_N, the cell centres and the edge midpoints of the misses, and the rows and columns that the refinement added (the 6.6 fF and 12.2 fF loads, and a 1.885 ns transition for Q_N). The constraint family ran 64 searches (setup and hold, both data edges, 4 by 4), about 10 runs each, with one disturbance run at each hold entry.

``bumtbf char --cells sg13g2_dfrbp_1 --jobs 2`` on two cores (``taskset -c 5,6``) took 791 s, and ``--jobs 4`` on four cores took 789 s, because the constraint family is one unit of work and sets the pace. ``--jobs 1`` on one core (``taskset -c 7``) took 1,515 s, the sum of the families.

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

The whole ``.ci/run`` on two cores must stay under 45 minutes, and where it does not, the sample is cut before any bound is. It was run on a fresh clone of commit 2df8dbf with an empty HOME and ``taskset -c 2,3``, while another CI run used two other cores.

====================================================  ==========
step                                                  time (s)
====================================================  ==========
pytest (254 passed, 1 listed miss)                    79
characterisation of the sample, two workers           773
unseen-point check, re-measurement, pending list      about 150
signoff run, of which the setup-swap fault took 305   about 310
whole ``.ci/run``                                     1,314
====================================================  ==========

An earlier run of the same script counted its workers with ``nproc`` while OMP_NUM_THREADS=1 was set, so it characterised on one worker and took 1,925 s. The script now counts cores without that variable.
