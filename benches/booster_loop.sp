booster_loop: booster loop gain and phase margin for every input source
* ==========================================================================
* booster_loop.sp   Booster loop stability, every input source
* ==========================================================================

.include benches/electrode.sp

* --------------------------------------------------------------------------
* Front end with the loop open between BST and CG
* --------------------------------------------------------------------------

.subckt front ELEC TEST TESTCAP BST CG VDD
xsel    ELEC VTEST TEST TESTCAP X SENSE VDD 0           input_select
xtia    X SENSE VCMP BST CG D DR PB NB PON VDD 0          tia
xmirror D DR VBC ISI IRI ISQ IRQ 0                        mirror
xmixi   ISI IRI VDD 0 OUTIP OUTIN VDD 0                   mixer
xmixq   ISQ IRQ VDD 0 OUTQP OUTQN VDD 0                   mixer
xbias   IBIAS PB NB VBC PON DR VDD 0                         bias
ibias   VDD IBIAS 1u
vcm     VCMS 0 1.25
rvcm    VCMS VCMP 10k
vtest   VTS 0 1.25
rtest   VTS VTEST 10
cpad    ELEC 0 1p
cwx     X 0 50f
cout1   OUTIP 0 2p
cout2   OUTIN 0 2p
cout3   OUTQP 0 2p
cout4   OUTQN 0 2p
.ends front

vdd VDD 0 {vdd}
vlo LO 0 0
vhi HI 0 {vdd}

* --------------------------------------------------------------------------
* Sources: electrode, 50 kOhm, R_REF, C_REF, open pad; each twice
* --------------------------------------------------------------------------

* Voltage injection copies (V) and current injection copies (I); Middlebrook's
* double injection is exact here, where BST's impedance is not small beside CG's.
vre RE 0 1.25
xel_v   PEV LO LO BELV CELV VDD front
xelw_v  PEV RE electrode
vinj_el_v CELV BELV dc 0 ac 1
xel_i   PEI LO LO BELI CELI VDD front
xelw_i  PEI RE electrode
vinj_el_i CELI BELI dc 0
iinj_el_i 0 CELI dc 0 ac 1

xr_v    PRV LO LO BRV CRV VDD front
rr_v    PRV RE 50k
vinj_r_v CRV BRV dc 0 ac 1
xr_i    PRI LO LO BRI CRI VDD front
rr_i    PRI RE 50k
vinj_r_i CRI BRI dc 0
iinj_r_i 0 CRI dc 0 ac 1

xrr_v   PRRV HI LO BRRV CRRV VDD front
vinj_rr_v CRRV BRRV dc 0 ac 1
xrr_i   PRRI HI LO BRRI CRRI VDD front
vinj_rr_i CRRI BRRI dc 0
iinj_rr_i 0 CRRI dc 0 ac 1

xcr_v   PCRV HI HI BCRV CCRV VDD front
vinj_cr_v CCRV BCRV dc 0 ac 1
xcr_i   PCRI HI HI BCRI CCRI VDD front
vinj_cr_i CCRI BCRI dc 0
iinj_cr_i 0 CCRI dc 0 ac 1

xop_v   POV LO LO BOPV COPV VDD front
vinj_op_v COPV BOPV dc 0 ac 1
xop_i   POI LO LO BOPI COPI VDD front
vinj_op_i COPI BOPI dc 0
iinj_op_i 0 COPI dc 0 ac 1

.control
ac dec 40 100 1g

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), phase margin at |T| = 1
let tv = -v(belv)/v(celv)
let ti = i(vinj_el_i)/(1 - i(vinj_el_i))
let t_el = (tv*ti - 1)/(tv + ti + 2)
let mag_el = mag(t_el)
let ph_el = cph(t_el)*180/pi
meas ac ugf_el when mag_el=1 fall=1
meas ac phu_el find ph_el at=ugf_el
let pm_el = 180 + phu_el

let tv = -v(brv)/v(crv)
let ti = i(vinj_r_i)/(1 - i(vinj_r_i))
let t_r = (tv*ti - 1)/(tv + ti + 2)
let mag_r = mag(t_r)
let ph_r = cph(t_r)*180/pi
meas ac ugf_r when mag_r=1 fall=1
meas ac phu_r find ph_r at=ugf_r
let pm_r = 180 + phu_r

let tv = -v(brrv)/v(crrv)
let ti = i(vinj_rr_i)/(1 - i(vinj_rr_i))
let t_rr = (tv*ti - 1)/(tv + ti + 2)
let mag_rr = mag(t_rr)
let ph_rr = cph(t_rr)*180/pi
meas ac ugf_rr when mag_rr=1 fall=1
meas ac phu_rr find ph_rr at=ugf_rr
let pm_rr = 180 + phu_rr

let tv = -v(bcrv)/v(ccrv)
let ti = i(vinj_cr_i)/(1 - i(vinj_cr_i))
let t_cr = (tv*ti - 1)/(tv + ti + 2)
let mag_cr = mag(t_cr)
let ph_cr = cph(t_cr)*180/pi
meas ac ugf_cr when mag_cr=1 fall=1
meas ac phu_cr find ph_cr at=ugf_cr
let pm_cr = 180 + phu_cr

let tv = -v(bopv)/v(copv)
let ti = i(vinj_op_i)/(1 - i(vinj_op_i))
let t_op = (tv*ti - 1)/(tv + ti + 2)
let mag_op = mag(t_op)
let ph_op = cph(t_op)*180/pi
meas ac ugf_op when mag_op=1 fall=1
meas ac phu_op find ph_op at=ugf_op
let pm_op = 180 + phu_op

let phase_margin_deg      = pm_el
let phase_margin_50k_deg  = pm_r
let phase_margin_rref_deg = pm_rr
let phase_margin_cref_deg = pm_cr
let phase_margin_open_deg = pm_op
let crossover_mhz = ugf_el/1e6
let dc_gain_db = db(mag_el[0])
print phase_margin_deg phase_margin_50k_deg phase_margin_rref_deg phase_margin_cref_deg phase_margin_open_deg
print crossover_mhz dc_gain_db
.endc
.end
