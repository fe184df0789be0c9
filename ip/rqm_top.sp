* rqm_top: the whole macro, rqm_core with its wake-up sequencer rqm_seq.
* Hand-written. Ports: IX IY IBIAS IOUT (analog; IBIAS live at least 0.25 us before PD falls,
* the macro's contract), CLK (32 MHz), PD (1 = power-down, asynchronous; high while the
* supplies ramp: the macro's contract), READY (1 = output valid), VDDA VSSA (analog supply),
* VDDD VSSD (sequencer supply).
* rqm_seq is the OpenROAD flow's routed netlist (build/seq/rqm_seq.sp, sky130_fd_sc_hd cells).

.include ip/rqm_core.sp

.subckt rqm_top IX IY IBIAS IOUT CLK PD READY VDDA VSSA VDDD VSSD
xseq CLK PD READY en_bias en_fast en_in en_out VDDD VSSD rqm_seq
xcore IX IY IBIAS IOUT en_bias en_fast en_in en_out VDDA VSSA rqm_core
* estimated wire loads (not devices): enables run from the sequencer to the analog blocks
Cw_eb en_bias VSSD 10f
Cw_ef en_fast VSSD 10f
Cw_ei en_in VSSD 10f
Cw_eo en_out VSSD 10f
.ends rqm_top
