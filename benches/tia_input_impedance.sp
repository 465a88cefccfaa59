tia_input_impedance: impedance into X of the tia alone at 100 kHz
* ==========================================================================
* tia_input_impedance.sp   Input impedance and booster loop of the tia
* ==========================================================================

.include cells/bias.spice
.include cells/mirror.spice
.include benches/electrode.sp

* --------------------------------------------------------------------------
* Stage with its bias and mirror, loop closed or open between BST and CG
* --------------------------------------------------------------------------

* SENSE takes X through a copy of input_select's pad sense switch, held on
.subckt stage X BST CG VDD
xtia    X SENSE VCMP BST CG D DR PB NB PON VDD 0             tia
xsensp  X 0   SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensn  X VDD SENSE 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias   IBIAS PB NB VBC PON DR VDD 0                            bias
xmirror D DR VBC ISI IRI ISQ IRQ 0                           mirror
ibias   VDD IBIAS 1u
vcm     VCMS 0 1.25
rvcm    VCMS VCMP 10k
cpad    X 0 1p

* Mirror legs held at the mixers' quiescent level
vleg    LEG 0 1.0
vsi     ISI LEG 0
vri     IRI LEG 0
vsq     ISQ LEG 0
vrq     IRQ LEG 0
.ends stage

vdd    VDD 0 {vdd}

* --------------------------------------------------------------------------
* Input impedance, electrode driven from its far side
* --------------------------------------------------------------------------

xdut   X CGZ CGZ VDD stage
vexc   EXC 0 dc 1.25 ac 1
rexc   EXC RE 10
xel    WE RE electrode
vprobe WE X 0

* --------------------------------------------------------------------------
* Loop gain by double injection, electrode and open pad
* --------------------------------------------------------------------------

vre    REL 0 1.25
xelv   PEV BELV CELV VDD stage
xelwv  PEV REL electrode
vinjev CELV BELV dc 0 ac 1
xeli   PEI BELI CELI VDD stage
xelwi  PEI REL electrode
vinjei CELI BELI dc 0
iinjei 0 CELI dc 0 ac 1

xopv   POV BOPV COPV VDD stage
vinjov COPV BOPV dc 0 ac 1
xopi   POI BOPI COPI VDD stage
vinjoi COPI BOPI dc 0
iinjoi 0 COPI dc 0 ac 1

.control
op
let pad_offset_mv = 1e3*(v(x) - 1.25)
print pad_offset_mv

* One-point sweep, so the vectors are printed rather than measured
ac lin 1 100k 100k
let zin_ohm = mag(v(x)/i(vprobe))
let zin_phase_deg = 180/pi*cph(v(x)/i(vprobe))
print zin_ohm zin_phase_deg

* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
ac dec 40 1k 1g
let tv = -v(belv)/v(celv)
let ti = i(vinjei)/(1 - i(vinjei))
let t_el = (tv*ti - 1)/(tv + ti + 2)
let mag_el = mag(t_el)
let ph_el = cph(t_el)*180/pi
meas ac ugf_el when mag_el=1 fall=1
meas ac phu_el find ph_el at=ugf_el

let tv = -v(bopv)/v(copv)
let ti = i(vinjoi)/(1 - i(vinjoi))
let t_op = (tv*ti - 1)/(tv + ti + 2)
let mag_op = mag(t_op)
let ph_op = cph(t_op)*180/pi
meas ac ugf_op when mag_op=1 fall=1
meas ac phu_op find ph_op at=ugf_op

let phase_margin_deg      = 180 + phu_el
let phase_margin_open_deg = 180 + phu_op
let crossover_mhz         = ugf_el/1e6
print phase_margin_deg phase_margin_open_deg crossover_mhz
.endc
.end
