* The cells of bench plot_noise
* tia, extracted by Magic
.subckt tia X SENSE VCM BST CG D DR PB NB PON VDD VSS
.ends tia

* mirror, extracted by Magic
.subckt mirror D DR VBC ISI IRI ISQ IRQ VSS
.ends mirror

* mixer, extracted by Magic
.subckt mixer IS IR LO LOB OUTP OUTN VDD VSS
.ends mixer

* input_select
.subckt input_select ELEC VTEST TEST TESTCAP X SENSE VDD VSS
.ends input_select
