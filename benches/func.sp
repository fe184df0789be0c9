* func: the whole macro wakes, then multiplies five points of the four quadrants
* rqm_top with its sequencer at transistor level; CLK 32 MHz and PD through kit buffers on
* their own supply; READY loaded by a kit buffer. PD falls at 0.5 us; READY rises near 2.3 us.
* Held points (uA), 0.8 us each from 2.6 us: (7, 5), (-6, 8), (-9, -4), (4, -10), (10, 10).
* measure.func averages the last 20 % of each hold and prints the largest error in % of 5 uA.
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
iix 0 IX pwl(0 7u 3.4u 7u 3.41u -6u 4.2u -6u 4.21u -9u 5.0u -9u 5.01u 4u 5.8u 4u 5.81u 10u)
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY pwl(0 5u 3.4u 5u 3.41u 8u 4.2u 8u 4.21u -4u 5.0u -4u 5.01u -10u 5.8u -10u 5.81u 10u)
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
save i(vterm) v(ready)
run
let iterm = i(vterm)
let ready = v(ready)
wrdata func.dat iterm ready
.endc
.end
