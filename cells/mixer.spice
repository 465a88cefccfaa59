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

* R_L = 82.0 kOhm at tt, 91.4 kOhm at ss with res high and 0 C. The wide
* 1.41 um strip keeps the load mismatch, and so the output offset, low.
xlp   VDD   OUTP VSS       sky130_fd_pr__res_high_po w=1.41 l=354.8
xln   VDD   OUTN VSS       sky130_fd_pr__res_high_po w=1.41 l=354.8

* Wire loads (estimates, before layout)
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f

.ends mixer
