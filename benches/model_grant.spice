* ----------------------------------------------------------------
* model_grant.spice    row grant from two kit flip-flops at 1 MHz
* ----------------------------------------------------------------

* The flops synchronise the row request and a kit buffer drives ack_row,
* as the controller's grant path does. They are cleared with the reset
* pulse, so the grant starts low.
vclock_drive clock_drive 0 pulse(0 {vdd_periph} 0.5u 20n 20n 0.48u 1u)
rclock       clock_drive clock_pad 1k
xclock       clock_pad 0 0 vdd_periph vdd_periph clock sky130_fd_sc_hd__buf_2
xclear       reset 0 0 vdd_periph vdd_periph clear_n sky130_fd_sc_hd__inv_1
xsync1       clock req_row clear_n 0 0 vdd_periph vdd_periph sync1 sky130_fd_sc_hd__dfrtp_1
xsync2       clock sync1 clear_n 0 0 vdd_periph vdd_periph sync2 sky130_fd_sc_hd__dfrtp_1
xgrant       sync2 0 0 vdd_periph vdd_periph ack_row sky130_fd_sc_hd__buf_2
