* ==========================================================================
* squarer.sp   Reference squarer after power-up
* ==========================================================================

* Included by primereceiver/power_up_bench.py after the corner's models and
* cells. plan.spice in the run folder sets the supply history, the time
* base and the length of the run.
.include plan.spice

xsquare REFIN CK4 VDD 0 ref_squarer

* CK4's load in the channel on the divider's logic view: the routed
* netlist's root buffer and the wires
xroot  CK4   0 0 VDD VDD ROOT sky130_fd_sc_hd__clkbuf_1
cw_ck4 CK4   0 13.83f
cw_root ROOT 0 2.14f

* --------------------------------------------------------------------------
* Supply and reference
* --------------------------------------------------------------------------

vdd    VDD   0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5})
bref   REFS  0 v = min(time/{rise}, 1)*(0.9 + 0.1*sin(2*pi*4*{fexc}*(time - {delay})))
rref   REFS  REFIN 10k

* A largest step of a hundredth of a REFIN period holds each CK4 edge to
* about 0.03 degree of f. At 1 us the edges scattered by 0.15 degree.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran {t_max} {t_stop} 0 {t_max} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

save v(ck4) v(xsquare.por) v(xsquare.in) v(xsquare.vb)
run
wrdata tran_squarer.txt v(ck4) v(xsquare.por) v(xsquare.in) v(xsquare.vb)
rusage totcputime
.endc
