* ==========================================================================
* sequence.sp   Tester sequence after power-up, whole channel
* ==========================================================================

* Included by primereceiver/power_up_bench.py after the corner's models and
* cells. plan.spice in the run folder sets the supply history, the time
* base and the sequence.
.include plan.spice

* The divider runs as its RTL (receiver_logic): it is held in reset until
* the sequence starts, and the figure is a ratio of two references through
* one LO, so no transistor of the counter decides it
xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver_logic

* --------------------------------------------------------------------------
* Supply, bias, test select
* --------------------------------------------------------------------------

* Every tester source rises with the supply's first point and holds
* its level through a stall or a dip
vdd    VDD   0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5})
ibias  VDD   IBIAS pwl(0 0 {rise} 1u)
vcm    VCMS  0 pwl(0 0 {rise} 1.25)
rvcm   VCMS  VCMP 10k
vsel   TESTS 0 pwl(0 0 {rise} {vdd})
rsel   TESTS TEST 1k

* TESTCAP selects the first reference from power-up and the second from
* tcap
vcap   CAPS  0 pwl(0 0 {rise} {cap_first*vdd} {tcap} {cap_first*vdd} {tcap+10n} {(1-cap_first)*vdd})
rcap   CAPS  TESTCAP 1k

* --------------------------------------------------------------------------
* Reference at 4f and divider reset
* --------------------------------------------------------------------------

* The time base starts at delay, which sets the phase of REFIN at the
* squarer's power-on release
bref   REFS  0 v = min(time/{rise}, 1)*(0.9 + 0.1*sin(2*pi*4*{fexc}*(time - {delay})))
rref   REFS  REFIN 10k
vrst   RSTS  0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS  RESET_N 1k

* --------------------------------------------------------------------------
* Test excitation on VTEST, no liquid at the pad
* --------------------------------------------------------------------------

* Three tones in series from the time base. The second cancels the first
* after a whole number of periods, so the excitation stops and restarts at
* rising zero crossings.
vtest  VTS   EX1 pwl(0 0 {rise} 1.25)
vexc1  EX1   EX2 sin(0 {aexc} {fexc} {ton_1})
vstop1 EX2   EX3 sin(0 {-aexc} {fexc} {toff_1})
vexc2  EX3   0   sin(0 {aexc} {fexc} {ton_2})
rtest  VTS   VTEST 50
cpad   ELEC  0 2p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

* The settings of the tester_sequence bench, whose figure this is
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1
.tran {t_max} {t_stop} 0 {t_max} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

shell bash $ROOT/rtl/cosim/build.sh

save v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb) v(xdut.xsquare.por)
run
wrdata tran_sequence.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.sense) v(vcmp) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb) v(xdut.xsquare.por)
rusage totcputime
.endc
