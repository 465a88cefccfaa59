* ==========================================================================
* divider.spice   Johnson divide-by-4 and LO drivers
* ==========================================================================

.subckt divider CK4 RESET_N LOI LOIB LOQ LOQB VDD VSS

* --------------------------------------------------------------------------
* Johnson counter
* --------------------------------------------------------------------------

* After reset Q_N of the second stage feeds a 1 into the first, so LOI rises
* on the first CK4 edge and LOQ one CK4 period later
xff_i  CK4 Q_N_Q RESET_N VSS VSS VDD VDD Q_I Q_N_I sky130_fd_sc_hd__dfrbp_1
xff_q  CK4 Q_I   RESET_N VSS VSS VDD VDD Q_Q Q_N_Q sky130_fd_sc_hd__dfrbp_1

* Q_I and Q_N_Q each drive a D input, so the other two outputs get the same
* input (an inverter of 0.42 um devices) as a dummy load
xload_i Q_N_I VSS VSS VSS VDD VDD LOAD_I sky130_fd_sc_hd__nand2b_1
xload_q Q_Q   VSS VSS VSS VDD VDD LOAD_Q sky130_fd_sc_hd__nand2b_1

* --------------------------------------------------------------------------
* LO drivers
* --------------------------------------------------------------------------

* Four identical clock buffers with equal rise and fall
xdrv_i  Q_I   VSS VSS VDD VDD LOI  sky130_fd_sc_hd__clkbuf_2
xdrv_ib Q_N_I VSS VSS VDD VDD LOIB sky130_fd_sc_hd__clkbuf_2
xdrv_q  Q_Q   VSS VSS VDD VDD LOQ  sky130_fd_sc_hd__clkbuf_2
xdrv_qb Q_N_Q VSS VSS VDD VDD LOQB sky130_fd_sc_hd__clkbuf_2

* Wire loads (estimates, before layout), equal on the I and Q sides
cw_qi   Q_I   VSS 5f
cw_qni  Q_N_I VSS 5f
cw_qq   Q_Q   VSS 5f
cw_qnq  Q_N_Q VSS 5f

.ends divider
