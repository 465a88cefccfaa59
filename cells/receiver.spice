* ==========================================================================
* receiver.spice   Lock-in receiver channel, top-level wiring
* ==========================================================================

.subckt receiver VDD VSS IBIAS VCM ELEC VTEST TEST TESTCAP REFIN RESET_N
+ OUTIP OUTIN OUTQP OUTQN

* Input selection and transimpedance stage
xsel    ELEC VTEST TEST TESTCAP X SENSE VDD VSS            input_select
xtia    X SENSE VCM CG CG D DR PB NB PON VDD VSS             tia

* Current copies and mixers
xmirror D DR VBC ISI IRI ISQ IRQ VSS                         mirror
xmixi   ISI IRI LOI LOIB OUTIP OUTIN VDD VSS                 mixer
xmixq   ISQ IRQ LOQ LOQB OUTQP OUTQN VDD VSS                 mixer

* Reference clock path
xsquare REFIN CK4 VDD VSS                                    ref_squarer
xdiv    CK4 RESET_N LOI LOIB LOQ LOQB VDD VSS                divider

* Bias
xbias   IBIAS PB NB VBC PON DR VDD VSS                       bias

* Wire loads between blocks (estimates, before layout)
cw_x     X     VSS 50f
cw_sense SENSE VSS 20f
cw_d     D     VSS 30f
cw_dr    DR    VSS 30f
cw_isi   ISI   VSS 20f
cw_iri   IRI   VSS 20f
cw_isq   ISQ   VSS 20f
cw_irq   IRQ   VSS 20f
cw_ck4   CK4   VSS 10f
cw_loi   LOI   VSS 15f
cw_loib  LOIB  VSS 15f
cw_loq   LOQ   VSS 15f
cw_loqb  LOQB  VSS 15f
.ends receiver

* --------------------------------------------------------------------------
* Channel with the divider as logic
* --------------------------------------------------------------------------

* Identical to receiver but for the divider, which runs as its RTL in a
* co-simulation (cells/divider_logic.spice). Decks that use it include that
* file and run one transient.
.subckt receiver_logic VDD VSS IBIAS VCM ELEC VTEST TEST TESTCAP REFIN RESET_N
+ OUTIP OUTIN OUTQP OUTQN

* Input selection and transimpedance stage
xsel    ELEC VTEST TEST TESTCAP X SENSE VDD VSS            input_select
xtia    X SENSE VCM CG CG D DR PB NB PON VDD VSS             tia

* Current copies and mixers
xmirror D DR VBC ISI IRI ISQ IRQ VSS                         mirror
xmixi   ISI IRI LOI LOIB OUTIP OUTIN VDD VSS                 mixer
xmixq   ISQ IRQ LOQ LOQB OUTQP OUTQN VDD VSS                 mixer

* Reference clock path
xsquare REFIN CK4 VDD VSS                                    ref_squarer
xdiv    CK4 RESET_N LOI LOIB LOQ LOQB VDD VSS                divider_logic

* Bias
xbias   IBIAS PB NB VBC PON DR VDD VSS                       bias

* Wire loads between blocks (estimates, before layout)
cw_x     X     VSS 50f
cw_sense SENSE VSS 20f
cw_d     D     VSS 30f
cw_dr    DR    VSS 30f
cw_isi   ISI   VSS 20f
cw_iri   IRI   VSS 20f
cw_isq   ISQ   VSS 20f
cw_irq   IRQ   VSS 20f
cw_ck4   CK4   VSS 10f
cw_loi   LOI   VSS 15f
cw_loib  LOIB  VSS 15f
cw_loq   LOQ   VSS 15f
cw_loqb  LOQB  VSS 15f
.ends receiver_logic
