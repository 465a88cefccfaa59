.. ==========================================================================
.. failure_ci_time.rst   CI cost of the channel's sign-off
.. ==========================================================================

CI cost of the channel's sign-off
=================================

1 Failure
---------

A clean-clone ``.ci/run`` of commit 535972c on an eight-core machine took
77 minutes of wall time and 515 CPU minutes, about 480 of them in the
channel's rows (design review finding DR-18). CI may run on a machine with
two cores, which cannot finish that within CI's 120 minutes, so the aim is
at most 200 CPU minutes for the whole ``.ci/run``, with every row, corner
and mismatch sample kept and no gate eased.

2 Cause
-------

Each bench of the channel was run alone at tt on one core with ``make
profile`` (``python3 -m primereceiver.profile``, one ``signoff sim`` a
bench, CPU time of the command and its children, extraction and post
included), four benches side by side on one eight-core machine. Points are
the accepted time points of the bench's transients, as written by wrdata,
and the simulated time is their sum. The CI column multiplies each bench's
CPU time by its runs in a sign-off (corners, mismatch samples and planted
faults).

=================  ========  ========  ===========  ====  =========
Bench, 535972c     CPU (s)   Points    Simulated    Runs  CI (min)
=================  ========  ========  ===========  ====  =========
testmode           436.9     50473     1.80 ms      13    94.7
admittance         329.9     50478     1.80 ms      13    71.5
quadrature         313.4     37382     0.14 ms      13    67.9
band               844.6     102589    180.2 ms     3     42.2
model              381.9     54098     1.89 ms      6     38.2
startup            392.7     32615     2.00 ms      3     19.6
supply_step        309.0     40671     1.40 ms      3     15.4
compression        265.8     33919     0.24 ms      3     13.3
booster_loop       47.0      (.ac)                  16    12.5
offset             36.9      4396      0.30 ms      20    12.3
lo_drift           205.9     100371    213.2 ms     3     10.3
retune             475.0     62984     2.34 ms      1     7.9
power              102.2     (60 us)                3     5.1
others             35.6                                   1.7
total                                                     412.8
=================  ========  ========  ===========  ====  =========

Every calibrating transient ran nine periods of f: the divider released at
2.125 periods, the excitation-off window over [3, 5), the excitation from 6
and the measurement over [7, 9). Each transient point costs about 8 ms of
CPU, and at 10 kHz about 270 of the 380 points of each CK4 period fall on
its two edges, where the step is resolved to a few picoseconds. The cost
therefore follows the number of CK4 edges simulated more than the length of
the window or the largest step.

3 Fix
-----

3.1 Kept
~~~~~~~~

The changes below were kept. Each was checked against the figures of the
earlier benches at tt (doc/tolerance.rst, section 3).

* Calibrating transients of 3.25 periods: divider released at 0.125, the
  excitation-off window over [0.75, 1.75), the excitation from 2 and the
  measurement over [2.25, 3.25) at 10 kHz and 100 Hz. One period of the
  output was enough for each window, and the demodulated output settles
  within a quarter period after switch-on at 10 kHz (0.007 degree between
  windows that start 0.25 and 1 period after it, read from the waveforms of
  one testmode run at ss on the four-period plan). The 100 kHz band points
  and the model's large-signal run keep a whole period after switch-on,
  where the electrode's double layer settles with a time constant of about
  2 us. With a quarter period there, the model's worst band magnitude error
  at ff read 1.93 % in place of 2.17 % (``signoff sim
  signoff/primereceiver.toml model --corner tt,ss,ff`` on the working tree
  before commit 35d6856), and with a whole period it read 2.17 % again.
* Quadrature at 100 kHz over 3.5 periods, offset over 1.75 periods, power
  averaged over two periods, and the start-up record cut from 2 ms to
  1.2 ms, which still leaves 0.5 ms after the latest ready time.
* Compression as one transient whose amplitude rises in six steps, each
  measured one period after it starts, in place of six transients; the
  compression point moved from 7.036 to 7.048 uA at tt.
* The pad DC hold moved from the booster loop bench, whose ten copies of the
  front end ran in every mismatch sample, to its own .op bench of two
  copies, dc_hold. The booster loop bench no longer runs an .op before its
  .ac.

3.2 Tried and not kept
~~~~~~~~~~~~~~~~~~~~~~

Looser solver settings were tried on the calibrating benches and dropped
because the divider lost its states at ss and ff (failure_divider_trtol.rst,
section 4). reltol = 1e-3 with trtol = 0.1 costs about half of reltol =
1e-4 with trtol = 0.1, and with steps of at most 100 ns it kept the divider
right in all but one of about forty runs, which lost it after a small
change of the bias cell's netlist. Gear integration at reltol = 1e-3 took
14070 time points where trapezoidal took 10221, with the same figure.
The calibrating benches therefore keep reltol = 1e-4 and trtol = 0.1.

4 Result
--------

The same profile of the fixed benches, run on the same machine as the
profile of section 2, is given below, with the two benches that were added
beside it (startup_ramp for DR-15 and tester_sequence for DR-17).

=================  ========  ========  ===========  ====  =========  =====
Bench, fixed       CPU (s)   Points    Simulated    Runs  CI (min)   Ratio
=================  ========  ========  ===========  ====  =========  =====
testmode           192.9     18379     0.65 ms      13    41.8       0.44
quadrature         168.8     18339     0.07 ms      13    36.6       0.54
admittance         157.1     18383     0.65 ms      13    34.0       0.48
startup_ramp       512.1     47883     3.41 ms      3     25.6       new
band               383.7     41804     65.1 ms      3     19.2       0.45
model              155.0     19983     0.69 ms      6     15.5       0.41
supply_step        293.7     36274     1.25 ms      3     14.7       0.95
lo_drift           255.0     100371    213.2 ms     3     12.8       1.24
startup            224.5     16375     1.20 ms      3     11.2       0.57
compression        219.6     20296     0.14 ms      3     11.0       0.83
tester_sequence    203.5     21052     0.73 ms      3     10.2       new
offset             29.6      2526      0.18 ms      20    9.9        0.80
power              78.0      (40 us)                3     3.9        0.76
dc_hold            14.4      (.op)                  13    3.1        new
retune             363.4     35998     1.36 ms      1     6.1        0.77
booster_loop       42.8      (.ac)                  6     4.3        0.91
others             47.2                                   2.4
total                                                     262.1
=================  ========  ========  ===========  ====  =========  =====

The channel's benches of commit 535972c now cost 0.55 of their
earlier CPU time by this profile, and 0.63 with the two new benches.
lo_drift kept its settings and plan, so its ratio shows the spread of the
machine's load between the two profiles, about a fifth. The whole
clean-clone ``.ci/run`` of commit a71e7f5 (``time bash .ci/run`` with
CI=true and an empty HOME, eight cores) took 36.4 minutes of wall time and
239 CPU minutes (user 236.8, sys 2.1), against 515 for commit 535972c, and
every configuration ended in SIGNOFF PASS. A second run of commit 74be41c,
with documents changed only, took 34.9 minutes and 228 CPU minutes and gave
the same values, so the machine's load moves the figure by about 5 %.

5 Attempts
----------

Three attempts were made on the cost of the channel's transients after the
first profile, each run as stated.

=======================================  ============================================  ================================
Attempt                                  Run                                           Result
=======================================  ============================================  ================================
reltol = 1e-3, trtol = 0.1, four-period  signoff run of the channel at the working     divider states lost at ss and ff
plan with 1 us steps                     tree                                          in admittance and testmode
the same with steps of 100 ns and the    signoff sim of the calibrating benches at     right in about forty runs, lost
3.25-period plan                         tt, ss and ff, then a signoff run             at ff in testmode after the bias
                                                                                       cell changed
reltol = 1e-4, trtol = 1, steps of 100   the testmode deck at ss and ff, rerun with    right with 100 ns, lost at ff
ns or 250 ns                             ngspice                                       with 250 ns; too few runs to
                                                                                       trust
=======================================  ============================================  ================================

Before them, three attempts on the earlier CI time were recorded: a clock
tree of clkbuf_1 with the model's transients side by side and the long rows
first (46 to 41 minutes on eight cores), no clock tree (the stock flow
always builds one), and KLU (4 %). Of the three solver attempts above, the
second and third kept the divider's states in the runs that were made (the
second in about forty runs, the third with 100 ns steps), and none was
carried into a CI run. They were dropped for the losses listed, which are
numerical losses of the routed divider's flip-flops, not shown to be out of
reach, and section 6 removes their cause.

6 Logic view and the new records
--------------------------------

The calibrating benches were moved to the divider's logic view
(doc/divider.rst, section 6). Icarus runs once an ngspice process, so each
of them became one transient, started from an operating point with the
power-on hold released (failure_power_on_windows.rst). At tt on one shared
eight-core machine (``/usr/bin/time signoff sim``, one bench a command,
several side by side) testmode took 107 CPU s, tester_sequence with its
three reference slots 153 CPU s, admittance 168 CPU s and retune 272 CPU s.
Admittance and retune keep trtol = 0.1 and a 400th of a period, because
their magnitude error moved by 0.021 % at trtol = 1 (doc/tolerance.rst), so
the logic view saved little there. The band bench stays routed and now
runs two periods longer at 100 kHz for the wait after switch-on, and the
startup_ramp bench grew from three records to five (1 us and 1 ms ramps,
the stall and two dips), about 1500 CPU s a corner under the same load.

The clean-clone ``.ci/run`` of commit 47d7472 (``time bash .ci/run`` with
CI=true and an empty HOME, eight cores) took 87.2 minutes of wall time
and 500.1 (user 495.9 plus sys 4.2) CPU minutes, with the startup_ramp runs stopped at signoff's
30-minute limit, three tolerance runs beside its first ten minutes and a
run of 8acf09b beside its last twenty, far over the 200 CPU minutes that
let a two-core machine finish within CI's 120 minutes. A
run of commit 8acf09b beside the work on the same machine took 93.9 minutes
and 337.7 CPU minutes under a load of eight to sixteen simulations, which
inflates CPU time roughly twofold against the 159 CPU minutes reported for
it on a quieter machine. The quiet rerun of 8acf09b side by side was
stopped for lack of time, and ``make profile`` was not run for either
commit, so the ratio against 8acf09b is not measured, and ci_time stays in
signoff/pending.
