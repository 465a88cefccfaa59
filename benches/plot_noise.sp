plot_noise: input-referred current noise from 100 Hz to 100 kHz, electrode as source
* ==========================================================================
* plot_noise.sp   Input noise sweep for the datasheet, divider in reset
* ==========================================================================

* ngspice has no periodic noise analysis. With the divider held in reset the
* mixers stay in one phase, so this .noise is an estimate of the clocked
* channel's noise, not a measurement of it.

.include cells/receiver.spice
.include benches/electrode.sp

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vtest  VTS  0 1.25
rtest  VTS  VTEST 10
vsel   TEST 0 0
vcap   TESTCAP 0 0
vrst   RESET_N 0 0
vref   REFS 0 0.9
rref   REFS REFIN 10k

vexc   EXC  0 dc 1.25 ac 1
rexc   EXC  RE 10
xel    WE   RE electrode
vprobe WE   ELEC 0
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

.control
set wr_singlescale
set wr_vecnames

* The integrated totals are saved as well, because ngspice aborts a noise
* run whose second plot has no saved vector.
save outip outin vprobe#branch onoise_spectrum onoise_total

* Transimpedance from pad current to the I output, on the noise grid
ac dec 20 100 100k
let zt_ohm = mag(v(outip,outin)/i(vprobe))

* Output density over the transimpedance, with the electrode as the source
noise v(outip,outin) vexc dec 20 100 100k
setplot ac1
let input_noise_pa = 1e12*noise1.onoise_spectrum/zt_ohm
wrdata noise.txt input_noise_pa zt_ohm

let points = length(input_noise_pa)
print points
.endc
.end
