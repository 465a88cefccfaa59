* ==========================================================================
* divider_logic.spice   Divider as RTL co-simulation with kit-cell ends
* ==========================================================================

.subckt divider_logic CK4 RESET_N LOI LOIB LOQ LOQB VDD VSS

* --------------------------------------------------------------------------
* Clock root
* --------------------------------------------------------------------------

* The routed netlist's root buffer, so the squarer drives its real load
xclkbuf_0_CK4 CK4 VSS VSS VDD VDD clknet_0_CK4 sky130_fd_sc_hd__clkbuf_1

cw_CK4          CK4          VSS 3.83f
cw_clknet_0_CK4 clknet_0_CK4 VSS 2.14f
cw_RESET_N      RESET_N      VSS 3.17f

* --------------------------------------------------------------------------
* Input bridges
* --------------------------------------------------------------------------

* One threshold at half the supply, where the kit's flip-flops switch. A band
* between in_low and in_high would pass the clock through an unknown state,
* which Icarus takes as a second rising edge. The bridge delay is 1 ps,
* because the root buffer above and the flip-flop delay below carry the
* timing. RESET_N is a slow static level and shares the same threshold.
aclock_in [clknet_0_CK4 RESET_N] [ck4_d reset_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* --------------------------------------------------------------------------
* Counter in Icarus
* --------------------------------------------------------------------------

* rtl/divider.sv on the kit's functional cell models, compiled into the run
* folder by rtl/cosim/build.sh. Icarus can run once in an ngspice process, so
* a deck that uses this view runs one transient.
*
* Icarus cannot step back when ngspice rejects a step. An output is therefore
* handed over 200 ps after Icarus makes it, and ngspice ends its step a third
* of that after the event. With 1 ps the step ended too close to the event,
* ngspice stepped back behind Icarus, and the run logged time reversals.
adivider [ck4_d reset_n_d] [q_i_d q_q_d q_n_i_inv q_n_q_inv] divider_rtl
.model divider_rtl d_cosim simulation="ivlng" sim_args=["divider_logic.vvp"] delay=200p

* --------------------------------------------------------------------------
* Output bridges
* --------------------------------------------------------------------------

* The high level is the corner's supply, because the 1 V default would leave
* the drivers' pfets on. The 140 ps ramp is the 10 to 90 % edge of Q into
* its driver in the routed netlist at tt (110 ps), taken as a linear ramp.
* The complements arrive inverted, and their bridge maps 0 to the supply, so
* the operating point has the reset state while every logic output is 0.
aflop_out [q_i_d q_q_d] [q_i q_q] logic_out
aflop_out_n [q_n_i_inv q_n_q_inv] [q_n_i q_n_q] logic_out_inverted
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=140p t_fall=140p)
.model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=140p t_fall=140p)

* --------------------------------------------------------------------------
* LO drivers
* --------------------------------------------------------------------------

xdrive_i  q_i   VSS VSS VDD VDD LOI  sky130_fd_sc_hd__clkbuf_2
xdrive_ib q_n_i VSS VSS VDD VDD LOIB sky130_fd_sc_hd__clkbuf_2
xdrive_q  q_q   VSS VSS VDD VDD LOQ  sky130_fd_sc_hd__clkbuf_2
xdrive_qb q_n_q VSS VSS VDD VDD LOQB sky130_fd_sc_hd__clkbuf_2

cw_LOI  LOI  VSS 1.38f
cw_LOIB LOIB VSS 1.38f
cw_LOQ  LOQ  VSS 1.38f
cw_LOQB LOQB VSS 1.38f

.ends divider_logic
