* wake: power-down release to the output within 1 % of its settled value, and READY
* rqm_top with its sequencer at transistor level. CLK 32 MHz and PD from PWL sources through kit
* buffers on their own VDDD-level supply (real edges); READY loaded by a kit buffer. Inputs are
* live through power-down. Case 1: (+10, +10) uA, settled power-down, PD falls at t0 = 0.5 us;
* the record, wake1.dat, runs 6.1 us past it. The other cases are benches of their own, so that
* the three runs go side by side: wake2 (IY at -10 uA) and wake3 (a short power-down while
* awake). measure.wake prints settling, READY and READY less settling.
* vpin_min_v: the lowest IX or IY pin voltage over the run.
* Step and tolerances: trtol = 1 and a 2 ns maximum step. At ngspice's default trtol (7), at
* trtol = 3 or with method = gear the routed sequencer mis-counts in ngspice at one corner or
* another (doc/failures.md): its flops let a count through on the clock's falling edge (trtol =
* 3 at ff 1.98 V 85 C: READY two clocks early, also with the clock-gated sequencer). bypass = 1
* (a device whose terminals moved less than the tolerances is not evaluated again) was fast but
* left +-2 % of numerical noise on the output. The 2 ns step in place of 0.5 ns: the first 2.6 us
* at ff took 246 s against 277 s, the output the same to 0.3 nA and READY to 0.04 ns.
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
save i(vterm) v(ready) v(ix) v(iy)
run
let iterm = i(vterm)
let ready = v(ready)
wrdata wake1.dat iterm ready
* lowest input pin voltage (an input must not be pulled below VSSA while the clamps open and
* the pedestals come up)
meas tran vx1 min v(ix)
meas tran vy1 min v(iy)
* (not compose: its value list is read as an expression, so '2e-3 -4e-3' became their difference)
let vmins = vector(2)
let vmins[0] = vx1
let vmins[1] = vy1
let vpin_min_v = vecmin(vmins)
echo "vpin_min_v = $&vpin_min_v"
.endc
.end
