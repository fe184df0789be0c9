* wakerec: the wake-up record the datasheet draws, the wake bench's first case alone (design bench)
* rqm_top with its sequencer at transistor level, as in benches/wake.sp: CLK 32 MHz and PD through
* kit buffers, READY loaded by a kit buffer, inputs live at (+10, +10) uA through power-down, PD
* falls at t0 = 0.5 us; the record runs 6.1 us past it. Writes wakerec.dat (time, iterm, ready,
* pd); measure.wake prints settle_us and ready_us of this one case. The wake bench (three cases,
* the locked rows) took longer than signoff's 30 minutes on the shared machine in a sheet run;
* this record is its first case, the same deck and step.
* Step and tolerances as the wake bench: trtol = 1 and a 2 ns maximum step (at ngspice's default
* trtol, trtol = 3 or method = gear the routed sequencer mis-counts at one corner or another;
* bypass = 1 left +-2 % of numerical noise on the output; doc/failures.md).
.include ip/rqm_top.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vbuf VB 0 {vddd}
vref vr 0 0.9
vclk ckr 0 pulse(0 {vddd} 10n 1n 1n 14.625n 31.25n)
xbck ckr 0 0 VB VB CLK sky130_fd_sc_hd__buf_2
vpd pdr 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
xbpd pdr 0 0 VB VB PD sky130_fd_sc_hd__buf_2
xbrd READY 0 0 VB VB rdo sky130_fd_sc_hd__buf_2
iix 0 IX 10u
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY 10u
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT CLK PD READY VDDA 0 VDDD 0 rqm_top
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.option trtol=1
.tran 0.5n 6.6u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vterm) v(ready) v(pd)
run
let iterm = i(vterm)
let ready = v(ready)
let pd = v(pd)
wrdata wakerec.dat iterm ready pd
.endc
.end
