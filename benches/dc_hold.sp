dc_hold: pad DC potential from VCM, electrode or 50 kOhm at the pad
* ==========================================================================
* dc_hold.sp   Pad DC potential held by the booster loop
* ==========================================================================

.include benches/electrode.sp

* --------------------------------------------------------------------------
* Front end with the booster loop closed
* --------------------------------------------------------------------------

.subckt front ELEC VDD
xsel    ELEC VTEST 0 0 X SENSE VDD 0                      input_select
xtia    X SENSE VCMP CG CG D DR PB NB PON VDD 0           tia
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
.ends front

vdd VDD 0 {vdd}

* --------------------------------------------------------------------------
* Electrode and 50 kOhm, each returned to VCM
* --------------------------------------------------------------------------

vre RE 0 1.25
xel  PEL VDD front
xelw PEL RE electrode
xr   PR VDD front
rr   PR RE 50k

.control
op
let dc_hold_mv = 1e3*max(abs(v(pel)-1.25), abs(v(pr)-1.25))
print dc_hold_mv
.endc
.end
