noise_front: input noise of the TIA and mirror alone at 10 kHz
* ==========================================================================
* noise_front.sp   Front-end noise, TIA and mirror only
* ==========================================================================

.include benches/electrode.sp

xsel    ELEC VTEST TEST TESTCAP X SENSE VDD 0             input_select
xtia    X SENSE VCMP CG CG D DR PB NB PON VDD 0             tia
xmirror D DR VBC ISI IRI ISQ IRQ 0                          mirror
xbias   IBIAS PB NB VBC PON DR VDD 0                           bias

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vtest  VTEST 0 1.25
vsel   TEST 0 0
vcap   TESTCAP 0 0

vexc   EXC  0 dc 1.25 ac 1
rexc   EXC  RE 10
xel    WE   RE electrode
vprobe WE   ELEC 0
cpad   ELEC 0 1p

* Legs held at the mixer's switch-source level; the I pair's current
* difference is read by a noiseless transresistance of 1 Ohm
vleg   LEG  0 1.0
vpsi   LEG  ISI 0
vpri   LEG  IRI 0
vpsq   LEG  ISQ 0
vprq   LEG  IRQ 0
hdiff  OUT  0 poly(2) vpsi vpri 0 1 -1
rout   OUT  0 1g

.control
ac lin 1 10k 10k
let gain = mag(v(out)/i(vprobe))
print gain

noise v(out) vexc lin 1 10k 10k
setplot noise1
let output_noise_pa = 1e12*onoise_spectrum
setplot ac1
let front_noise_pa = noise1.output_noise_pa/gain
print front_noise_pa
.endc
.end
