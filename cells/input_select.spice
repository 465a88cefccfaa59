* ==========================================================================
* input_select.spice   Force and sense selection of pad and references
* ==========================================================================

.subckt input_select ELEC VTEST TEST TESTCAP X SENSE VDD VSS

* --------------------------------------------------------------------------
* Select decoding
* --------------------------------------------------------------------------

* PAD_ON = !TEST, REF_R_N = !(TEST & !TESTCAP), REF_C_N = !(TEST & TESTCAP)
xit_n   TEST_N TEST    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit_p   TEST_N TEST    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic_n   CAP_N  TESTCAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic_p   CAP_N  TESTCAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xnr_n1  REF_R_N TEST  NRS VSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr_n2  NRS     CAP_N VSS VSS sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr_p1  REF_R_N TEST  VDD VDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr_p2  REF_R_N CAP_N VDD VDD sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir_n   REF_R   REF_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir_p   REF_R   REF_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xnc_n1  REF_C_N TEST    NCS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc_n2  NCS     TESTCAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc_p1  REF_C_N TEST    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc_p2  REF_C_N TESTCAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic2_n  REF_C   REF_C_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic2_p  REF_C   REF_C_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --------------------------------------------------------------------------
* References, returned to VTEST
* --------------------------------------------------------------------------

* R_REF 200 kOhm
xrref   SR    VTEST VSS sky130_fd_pr__res_high_po   w=0.35 l=199

* C_REF 40 pF, bottom plates on the stiff VTEST side
xcref1  CM    VTEST     sky130_fd_pr__cap_mim_m3_1  w=70.5 l=70.5
xcref2  CM    VTEST     sky130_fd_pr__cap_mim_m3_1  w=70.5 l=70.5
xcref3  CM    VTEST     sky130_fd_pr__cap_mim_m3_1  w=70.5 l=70.5
xcref4  CM    VTEST     sky130_fd_pr__cap_mim_m3_1  w=70.5 l=70.5

* 5 kOhm outside the sense point keeps the booster loop damped with C_REF selected
xrcs    SC    CM    VSS sky130_fd_pr__res_high_po   w=1.41 l=20.5

* Park switch, on while C_REF is deselected
* CM is held at VTEST so C_REF stores no charge between selections. A pfet,
* because an nfet_01v8 barely conducts at 1.25 V. Minimum size: it only
* holds CM against leakage and parks 40 pF within about a microsecond, and
* its junction and charge injection sit on CM, which moves under 0.5 mV.
xpark   CM    REF_C   VTEST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Force switches, under 2 kOhm at ss
* --------------------------------------------------------------------------

* lvt PMOS carries the switch at 1.25 V, where an nfet_01v8 with 1.62 V of gate is nearly off
xfe_p   ELEC  TEST    X   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfe_n   ELEC  TEST_N  X   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr_p   SR    REF_R_N X   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfr_n   SR    REF_R   X   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc_p   SC    REF_C_N X   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfc_n   SC    REF_C   X   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Sense switches, no DC current
* --------------------------------------------------------------------------

xse_p   ELEC  TEST    SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xse_n   ELEC  TEST_N  SENSE VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_p   SR    REF_R_N SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_n   SR    REF_R   SENSE VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc_p   SC    REF_C_N SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc_n   SC    REF_C   SENSE VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads (estimates, before layout)
cw_sr   SR    VSS 10f
cw_sc   SC    VSS 10f
cw_cm   CM    VSS 10f
.ends input_select
