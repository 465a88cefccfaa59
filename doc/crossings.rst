.. ==========================================================================
.. crossings.rst   Blocks at the crossings of the specified ranges
.. ==========================================================================

Corner crossings
================

1 Crossings
-----------

The sign-off corners pair slow devices with the low supply, 0 C and high
resistors and capacitors, and fast devices with the high supply, 70 C and low
ones. The ranges of the specification also allow the crossings below, and
each block's shortest bench was run once at them, outside CI. The sf and fs
crossings are run on the booster, tia and squarer benches and on the
admittance bench.

==================  =======  ======  ===========  ========================  =========================
Crossing            Devices  Supply  Temperature  Resistors and capacitors  Benches
==================  =======  ======  ===========  ========================  =========================
ss_hot              ss       1.62 V  70 C         high                      every block
ff_hot_low_supply   ff       1.62 V  70 C         low                       every block
ff_cold             ff       1.98 V  0 C          low                       every block
ss_passives_low     ss       1.62 V  0 C          low                       every block
ff_passives_high    ff       1.98 V  70 C         high                      every block
sf_cold, sf_hot     sf       1.62 V  0 C, 70 C    typical                   booster, tia, squarer
fs_cold, fs_hot     fs       1.62 V  0 C, 70 C    typical                   booster, tia, squarer
==================  =======  ======  ===========  ========================  =========================

The crossings are [[corner]] entries in crossings/corners.toml.
crossings/primereceiver.toml, crossings/mirror.toml and crossings/mixer.toml
include the sign-off configuration of the same name together with these
corners, so the cells, benches and limits are exactly those of the sign-off.
CI runs only the configurations in signoff/, and the crossings gate nothing.

2 Runs
------

``make crossings`` draws the layout and runs the commands below. Each starts
with ``signoff sim --samples 0 -j 2``, so no mismatch sample is drawn and two
ngspice runs go at once. Every channel bench simulates input_select, tia,
bias, ref_squarer and divider as schematics and the mirror and mixer as
extracted by Magic from build/layout. The devices bench holds kit devices
alone.

===  =====================================================================  ==========================================
Run  Command                                                                Netlists
===  =====================================================================  ==========================================
A    ``crossings/primereceiver.toml booster_loop input_impedance            schematic, mirror and mixer extracted
     quadrature startup admittance --corner`` all nine crossings
B    ``crossings/primereceiver.toml devices compression --corner`` the      kit devices (devices), as A (compression)
     first five crossings
C    ``crossings/primereceiver.toml band --corner                           as A
     ss_hot,ff_hot_low_supply``
D    ``crossings/mirror.toml mirror_compression --corner`` the first five   mirror extracted, bias schematic
E    ``crossings/mixer.toml mixer_compression --corner`` the first five     mixer extracted, mirror and bias schematic
F    ``crossings/primereceiver.toml band --corner ff_passives_high``        as A
G    ``crossings/primereceiver.toml quadrature startup lo_drift             tia, mirror and mixer extracted, the rest
     supply_step --corner`` all nine crossings, with ``-j 6``               schematic, revised squarer
===  =====================================================================  ==========================================

Runs A to E took 36 min 49 s of wall-clock time and 70 min of CPU on a
shared machine. Run F was made on its own (with ``-j 1``) to follow the band
miss, took 4.5 min of one core, and is now part of the band command of
``make crossings``. The deck of every run was checked for the process,
resistor and capacitor model files, the ``.temp`` line and the supply of its
crossing, and every log for ngspice's analysis temperature. The runs were made from the tree of commit
e3e4bbf, in which cells/ref_squarer.spice is the version of commit 08f6176.
Run G repeated the clock-path benches with the revised squarer
(doc/clock_path.rst) and the drawn tia, and added the supply-step and LO
drift rows; its figures replace run A's for quadrature and startup. It took
16 minutes on six cores.

The start-up figures of run G come from the power-on circuit of that tree,
whose hold timer started from the supply's slope
(doc/failure_power_on_ramp.rst). They were not rerun with the level-set
power-on that followed it or with the re-arming power-on and readiness
sense of doc/failure_power_on_rearm.rst, so they do not describe the
current bias cell, and signoff/pending lists that rerun under
corner_crossings. The current circuit's start-up is judged at the sign-off
corners by the startup bench and the startup_ramp records.

``make crossings`` ends with an error while any row is missed, which at
present is the band magnitude at ss_hot.

3 Results
---------

The figures below are those that the sign-off rows judge, one run at each
crossing. The limits are the specification's and those of the project's own
rows from the design review. Input impedance also has a stretch goal of
300 Ohm, which is missed at seven of the nine crossings as at ff.

==================  =====================  =================  ============  ================  ======  ===
Bench               Figure                 Crossing           Value         Limit             Result  Run
==================  =====================  =================  ============  ================  ======  ===
booster_loop        phase_margin_deg       ss_hot             89.2 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       ff_hot_low_supply  83.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       ff_cold            74.2 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       ss_passives_low    71.4 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       ff_passives_high   90.4 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       sf_cold            82.4 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       sf_hot             86.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       fs_cold            82.1 deg      at least 45 deg   met     A
booster_loop        phase_margin_deg       fs_hot             86.9 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   ss_hot             80.2 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   ff_hot_low_supply  62.1 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   ff_cold            62.4 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   ss_passives_low    58.7 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   ff_passives_high   83.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   sf_cold            71.9 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   sf_hot             72.1 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   fs_cold            71.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_50k_deg   fs_hot             71.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  ss_hot             85.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  ff_hot_low_supply  67.0 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  ff_cold            69.1 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  ss_passives_low    64.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  ff_passives_high   89.7 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  sf_cold            77.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  sf_hot             77.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  fs_cold            77.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_rref_deg  fs_hot             76.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  ss_hot             77.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  ff_hot_low_supply  62.3 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  ff_cold            66.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  ss_passives_low    64.3 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  ff_passives_high   79.7 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  sf_cold            74.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  sf_hot             70.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  fs_cold            74.3 deg      at least 45 deg   met     A
booster_loop        phase_margin_cref_deg  fs_hot             70.0 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  ss_hot             71.2 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  ff_hot_low_supply  51.4 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  ff_cold            52.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  ss_passives_low    48.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  ff_passives_high   74.6 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  sf_cold            62.1 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  sf_hot             62.5 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  fs_cold            61.8 deg      at least 45 deg   met     A
booster_loop        phase_margin_open_deg  fs_hot             61.9 deg      at least 45 deg   met     A
booster_loop        dc_hold_mv             ss_hot             0.092 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             ff_hot_low_supply  0.083 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             ff_cold            0.158 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             ss_passives_low    0.091 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             ff_passives_high   0.203 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             sf_cold            0.098 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             sf_hot             0.097 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             fs_cold            0.062 mV      at most 5 mV      met     A
booster_loop        dc_hold_mv             fs_hot             0.107 mV      at most 5 mV      met     A
input_impedance     zin_ohm                ss_hot             489 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                ff_hot_low_supply  380 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                ff_cold            274 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                ss_passives_low    281 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                ff_passives_high   479 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                sf_cold            311 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                sf_hot             419 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                fs_cold            324 Ohm       at most 1000 Ohm  met     A
input_impedance     zin_ohm                fs_hot             456 Ohm       at most 1000 Ohm  met     A
devices             source_unit_margin_v   ss_hot             0.143 V       at least 0.05 V   met     B
devices             source_unit_margin_v   ff_hot_low_supply  0.144 V       at least 0.05 V   met     B
devices             source_unit_margin_v   ff_cold            0.531 V       at least 0.05 V   met     B
devices             source_unit_margin_v   ss_passives_low    0.170 V       at least 0.05 V   met     B
devices             source_unit_margin_v   ff_passives_high   0.504 V       at least 0.05 V   met     B
devices             cg_level_v             ss_hot             0.880 V       at least 0.3 V    met     B
devices             cg_level_v             ff_hot_low_supply  1.053 V       at least 0.3 V    met     B
devices             cg_level_v             ff_cold            0.920 V       at least 0.3 V    met     B
devices             cg_level_v             ss_passives_low    0.746 V       at least 0.3 V    met     B
devices             cg_level_v             ff_passives_high   1.053 V       at least 0.3 V    met     B
mirror_compression  input_p1db_ua          ss_hot             6.78 uA       at least 2.5 uA   met     D
mirror_compression  input_p1db_ua          ff_hot_low_supply  6.52 uA       at least 2.5 uA   met     D
mirror_compression  input_p1db_ua          ff_cold            6.72 uA       at least 2.5 uA   met     D
mirror_compression  input_p1db_ua          ss_passives_low    7.03 uA       at least 2.5 uA   met     D
mirror_compression  input_p1db_ua          ff_passives_high   6.57 uA       at least 2.5 uA   met     D
mixer_compression   input_p1db_ua          ss_hot             6.68 uA       at least 2.5 uA   met     E
mixer_compression   input_p1db_ua          ff_hot_low_supply  6.49 uA       at least 2.5 uA   met     E
mixer_compression   input_p1db_ua          ff_cold            6.66 uA       at least 2.5 uA   met     E
mixer_compression   input_p1db_ua          ss_passives_low    6.88 uA       at least 2.5 uA   met     E
mixer_compression   input_p1db_ua          ff_passives_high   6.51 uA       at least 2.5 uA   met     E
compression         input_p1db_ua          ss_hot             6.76 uA       at least 2.5 uA   met     B
compression         input_p1db_ua          ff_hot_low_supply  6.46 uA       at least 2.5 uA   met     B
compression         input_p1db_ua          ff_cold            6.89 uA       at least 2.5 uA   met     B
compression         input_p1db_ua          ss_passives_low    6.92 uA       at least 2.5 uA   met     B
compression         input_p1db_ua          ff_passives_high   6.74 uA       at least 2.5 uA   met     B
quadrature          quadrature_error_deg   ss_hot             0.0055 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   ff_hot_low_supply  0.0067 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   ff_cold            0.0089 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   ss_passives_low    0.0092 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   ff_passives_high   0.0057 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   sf_cold            0.0073 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   sf_hot             0.0057 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   fs_cold            0.0078 deg    at most 1 deg     met     G
quadrature          quadrature_error_deg   fs_hot             0.0056 deg    at most 1 deg     met     G
startup             ready_us               ss_hot             180 us        at most 1000 us   met     G
startup             ready_us               ff_hot_low_supply  207 us        at most 1000 us   met     G
startup             ready_us               ff_cold            242 us        at most 1000 us   met     G
startup             ready_us               ss_passives_low    180 us        at most 1000 us   met     G
startup             ready_us               ff_passives_high   319 us        at most 1000 us   met     G
startup             ready_us               sf_cold            180 us        at most 1000 us   met     G
startup             ready_us               sf_hot             180 us        at most 1000 us   met     G
startup             ready_us               fs_cold            170 us        at most 1000 us   met     G
startup             ready_us               fs_hot             170 us        at most 1000 us   met     G
supply_step         magnitude_error_pct    ss_hot             0.061 %       at most 3 %       met     G
supply_step         magnitude_error_pct    ff_hot_low_supply  0.058 %       at most 3 %       met     G
supply_step         magnitude_error_pct    ff_cold            0.066 %       at most 3 %       met     G
supply_step         magnitude_error_pct    ss_passives_low    0.007 %       at most 3 %       met     G
supply_step         magnitude_error_pct    ff_passives_high   0.105 %       at most 3 %       met     G
supply_step         magnitude_error_pct    sf_cold            0.010 %       at most 3 %       met     G
supply_step         magnitude_error_pct    sf_hot             0.048 %       at most 3 %       met     G
supply_step         magnitude_error_pct    fs_cold            0.012 %       at most 3 %       met     G
supply_step         magnitude_error_pct    fs_hot             0.069 %       at most 3 %       met     G
supply_step         phase_error_deg        ss_hot             0.42 deg      at most 3 deg     met     G
supply_step         phase_error_deg        ff_hot_low_supply  0.21 deg      at most 3 deg     met     G
supply_step         phase_error_deg        ff_cold            0.12 deg      at most 3 deg     met     G
supply_step         phase_error_deg        ss_passives_low    0.26 deg      at most 3 deg     met     G
supply_step         phase_error_deg        ff_passives_high   0.13 deg      at most 3 deg     met     G
supply_step         phase_error_deg        sf_cold            0.24 deg      at most 3 deg     met     G
supply_step         phase_error_deg        sf_hot             0.28 deg      at most 3 deg     met     G
supply_step         phase_error_deg        fs_cold            0.36 deg      at most 3 deg     met     G
supply_step         phase_error_deg        fs_hot             0.24 deg      at most 3 deg     met     G
lo_drift            lo_drift_phase_deg     ss_hot             0.181 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     ff_hot_low_supply  0.005 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     ff_cold            0.004 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     ss_passives_low    0.006 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     ff_passives_high   0.054 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     sf_cold            0.005 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     sf_hot             0.010 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     fs_cold            0.084 deg     at most 1 deg     met     G
lo_drift            lo_drift_phase_deg     fs_hot             0.136 deg     at most 1 deg     met     G
admittance          magnitude_error_pct    ss_hot             0.111 %       at most 3 %       met     A
admittance          magnitude_error_pct    ff_hot_low_supply  0.108 %       at most 3 %       met     A
admittance          magnitude_error_pct    ff_cold            0.067 %       at most 3 %       met     A
admittance          magnitude_error_pct    ss_passives_low    0.069 %       at most 3 %       met     A
admittance          magnitude_error_pct    ff_passives_high   0.110 %       at most 3 %       met     A
admittance          magnitude_error_pct    sf_cold            0.076 %       at most 3 %       met     A
admittance          magnitude_error_pct    sf_hot             0.106 %       at most 3 %       met     A
admittance          magnitude_error_pct    fs_cold            0.078 %       at most 3 %       met     A
admittance          magnitude_error_pct    fs_hot             0.116 %       at most 3 %       met     A
admittance          phase_error_deg        ss_hot             0.037 deg     at most 3 deg     met     A
admittance          phase_error_deg        ff_hot_low_supply  0.023 deg     at most 3 deg     met     A
admittance          phase_error_deg        ff_cold            0.013 deg     at most 3 deg     met     A
admittance          phase_error_deg        ss_passives_low    0.012 deg     at most 3 deg     met     A
admittance          phase_error_deg        ff_passives_high   0.034 deg     at most 3 deg     met     A
admittance          phase_error_deg        sf_cold            0.016 deg     at most 3 deg     met     A
admittance          phase_error_deg        sf_hot             0.030 deg     at most 3 deg     met     A
admittance          phase_error_deg        fs_cold            0.015 deg     at most 3 deg     met     A
admittance          phase_error_deg        fs_hot             0.027 deg     at most 3 deg     met     A
band                magnitude_error_pct    ss_hot             4.21 %        at most 3 %       missed  C
band                magnitude_error_pct    ff_hot_low_supply  1.94 %        at most 3 %       met     C
band                magnitude_error_pct    ff_passives_high   2.90 %        at most 3 %       met     F
band                phase_error_deg        ss_hot             2.11 deg      at most 3 deg     met     C
band                phase_error_deg        ff_hot_low_supply  1.67 deg      at most 3 deg     met     C
band                phase_error_deg        ff_passives_high   2.11 deg      at most 3 deg     met     F
==================  =====================  =================  ============  ================  ======  ===

Against the sign-off corners, the crossings move three figures noticeably.
The input impedance at 100 kHz reaches 489 Ohm at ss_hot and 479 Ohm at
ff_passives_high, against 376 Ohm at ff. The open-pad phase margin falls to
48.6 degrees at ss_passives_low, against 52.3 degrees at ff, and is the
smallest margin of any source at any corner. The band magnitude error at
100 kHz rises to 4.21 % at ss_hot.

4 Misses
--------

4.1 Band magnitude at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibrated admittance at 100 kHz reads 4.21 % high in magnitude at
ss_hot, against the 3 % limit, with 2.11 degrees of phase error (met). The
100 Hz point reads 0.06 %. This is the case of DR-14, which gave 4.23 % and
2.10 degrees. The calibration against 50 kOhm leaves an error of about
Zin/Z_el, and at 70 C the electrode falls to 8.1 kOhm at 100 kHz (10.5 kOhm
at 27 C) while the input impedance rises. The booster's crossover with the
electrode at the pad is 0.85 MHz at ss_hot, 0.86 MHz at ff_passives_high and
1.09 MHz at ff_hot_low_supply, against 2.8 to 3.1 MHz at the cold crossings,
so temperature and the high corner of the resistors and capacitors, more
than the device corner, raise Zin.

Two probes were made. First, Zin was read at the sign-off corners
(``signoff sim signoff/primereceiver.toml input_impedance --corner tt,ss,ff``,
354, 358 and 376 Ohm), and the first-order calibration error
(1 + Zin/50 kOhm)/(1 + Zin/Z_el) was worked out with the complex Zin of run A.
It gives 4.8 % and 1.8 degrees at ss_hot and 3.8 % and 1.3 degrees at
ff_hot_low_supply, where the bench reads 1.94 % and 1.67 degrees, so Zin is
the main term but not the only one. Second, run F puts band at
ff_passives_high, where Zin is 479 Ohm with the same electrode. It reads
2.90 % and 2.11 degrees. The phase error follows Zin, and the magnitude error
at ss_hot is 1.3 % larger than at ff_passives_high for nearly the same Zin.
That part comes with slow devices at the low supply and was not separated
by these probes. A third probe repeated band at ss_hot once the tia was
drawn, with the extracted tia, mirror and mixer (``signoff sim
crossings/primereceiver.toml band --corner ss_hot --samples 0``), and read
4.55 % and 2.20 degrees at 100 kHz. With half the excitation (``--at
aexc=0.01``, 1.2 uA peak from the electrode) it read 4.87 % and 1.99 degrees,
so the excess is no compression of the 2.5 uA peak electrode current.

No circuit was changed. The case is listed as open, and a fix must lower Zin
at 70 C with high resistors and capacitors (booster gain-bandwidth, M_CG's
transconductance) or remove Zin from the result with a second calibration
point. The band magnitude at ff_passives_high is met with 0.10 % to spare and
would gain from the same fix.

5 Not run
---------

The sf and fs crossings were not run on the devices, mirror, mixer,
compression or band benches. No mismatch samples were drawn at any crossing.
Runs A to F were made before the tia was drawn, so their figures are on the
schematic tia. The divider has no bench of its own at the crossings, and
quadrature and startup exercise it in the channel.
