.. ==========================================================================
.. failure_waveform_digits.rst   Repeated time points in written waveforms
.. ==========================================================================

Repeated time points in written waveforms
=========================================

1 Failure
---------

The band bench at tt, once its transients ran with trtol = 0.1, failed in its
post with "tran_cal_lo.txt:7497: time does not increase" (signoff sim
signoff/primereceiver.toml band --corner tt, schematic).

2 Cause
-------

signoff's ngspice set-up writes numbers with ten digits. Near a clock edge at
30 ms the time step falls below a picosecond, so consecutive time points print
as the same number. The waveform reader refuses such a file, as it must.

3 Fix
-----

Every deck that writes waveforms sets numdgt = 15 before its wrdata lines. The
same band run then gave 1.04 % and 1.50 degrees at tt.
