plot_input_impedance: pad input impedance from 100 Hz to 1 MHz, electrode attached
* ==========================================================================
* plot_input_impedance.sp   Pad input impedance sweep for the datasheet
* ==========================================================================

.include cells/receiver.spice
.include benches/electrode.sp

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

* Supply, bias, common mode
vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k

* Static pins; divider held in reset, reference at rest
vtest  VTS  0 1.25
rtest  VTS  VTEST 10
vsel   TEST 0 0
vcap   TESTCAP 0 0
vrst   RESET_N 0 0
vref   REFS 0 0.9
rref   REFS REFIN 10k

* Electrode driven from its far side; the probe reads the pad current
vexc   EXC  0 dc 1.25 ac 1
rexc   EXC  RE 10
xel    WE   RE electrode
vprobe WE   ELEC 0
cpad   ELEC 0 1p

* Output loads
cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

.control
set wr_singlescale
set wr_vecnames
save elec vprobe#branch

* Twenty points a decade, so 100 Hz, 10 kHz and 100 kHz fall on the grid
ac dec 20 100 1meg
let zin_ohm = mag(v(elec)/i(vprobe))
let zin_phase_deg = 180/pi*cph(v(elec)/i(vprobe))
wrdata zin.txt zin_ohm zin_phase_deg

let points = length(zin_ohm)
print points
.endc
.end
