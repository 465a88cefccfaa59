* ==========================================================================
* mixer.spice   Double-balanced switching quad with poly loads
* ==========================================================================

.subckt mixer IS IR LO LOB OUTP OUTN VDD VSS

* --------------------------------------------------------------------------
* Switching quad
* --------------------------------------------------------------------------

* W = 4 um drops 0.12 V at 8.25 uA (ss, 0 C, output at 0.87 V) and loads
* each LO net with about 5 fF of gate. Minimum length for the fastest edge.
xsp   OUTP  LO   IS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn   OUTN  LOB  IS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn   OUTN  LO   IR   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp   OUTP  LOB  IR   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* R_L = 82.0 kOhm at tt, 91.4 kOhm at ss with res high and 0 C. Each load is
* eight 43.3 um strips in series, drawn interleaved with the other load. The
* seven strip heads that a chain has more than one 354.8 um strip make up for
* its 8.4 um less of body. The wide 1.41 um strip keeps the load mismatch, and
* so the output offset, low.
xla1  VDD   la1  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla2  la1   la2  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla3  la2   la3  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla4  la3   la4  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla5  la4   la5  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla6  la5   la6  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla7  la6   la7  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xla8  la7   OUTP VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3

xlb1  VDD   lb1  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb2  lb1   lb2  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb3  lb2   lb3  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb4  lb3   lb4  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb5  lb4   lb5  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb6  lb5   lb6  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb7  lb6   lb7  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xlb8  lb7   OUTN VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3

* End dummies of the array, both ends on VDD
xld1  VDD   VDD  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3
xld2  VDD   VDD  VSS  sky130_fd_pr__res_high_po w=1.41 l=43.3

.ends mixer
