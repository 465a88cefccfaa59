noise: input-referred current noise at 10 kHz, electrode as source
* ==========================================================================
* noise.sp   Input noise at 10 kHz, divider held in reset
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
* Transimpedance from pad current to the I output
ac lin 1 10k 10k
let zt_ohm = mag(v(outip,outin)/i(vprobe))
print zt_ohm

noise v(outip,outin) vexc lin 1 10k 10k
setplot noise1
let output_noise_nv = 1e9*onoise_spectrum
print output_noise_nv
setplot ac1
let input_noise_pa = 1e12*noise1.onoise_spectrum/zt_ohm
print input_noise_pa
.endc
.end
