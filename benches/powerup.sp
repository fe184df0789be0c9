* powerup: the macro powered up from zero supplies, then woken: output settling and READY
* rqm_top with its sequencer at transistor level, sources, loads, options and step as
* benches/wake.sp. The transient starts from zero (uic, no operating point): VDDA, VDDD and the
* buffers' digital supply ramp together from 0 V to the corner's supply in 100 ns. IBIAS and
* both inputs, (+10, +10) uA, are live from t = 0; CLK runs from 10 ns; PD is high through the
* ramp and falls at t0 = 0.58 us, at most 0.5 us after both supplies are within 1.62..1.98 V at
* every corner (they reach 1.62 V at 90 / 100 / 82 ns at tt / ss / ff: 0.49 / 0.48 / 0.50 us
* before t0). powerup2 is the same case with IX at -10 uA, PD falling earlier, at the least
* lead of IBIAS that the datasheet asks. measure.wake reads powerup.dat (settling, READY,
* READY less settling after t0); vpin_min_v is the lowest IX or IY pin voltage from the end of
* the ramp, vpin_ramp_min_v the lowest during it.
.include ip/rqm_top.sp
vdda VDDA 0 pwl(0 0 100n {vdd})
vddd VDDD 0 pwl(0 0 100n {vddd})
vbuf VB 0 pwl(0 0 100n {vddd})
vref vr 0 0.9
vclk ckr 0 pulse(0 {vddd} 10n 1n 1n 14.625n 31.25n)
xbck ckr 0 0 VB VB CLK sky130_fd_sc_hd__buf_2
vpd pdr 0 pwl(0 {vddd} 0.58u {vddd} 0.581u 0)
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
.tran 0.5n 6.7u 0 2n uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vterm) v(ready) v(ix) v(iy)
run
let iterm = i(vterm)
let ready = v(ready)
wrdata powerup.dat iterm ready
* lowest input pin voltage from the end of the ramp (both supplies are within range by 100 ns
* at every corner) to the end of the run; and, reported apart, over the ramp itself, before
* VDDA can drive the pin clamps
meas tran vx1 min v(ix) from=100n
meas tran vy1 min v(iy) from=100n
meas tran vx0 min v(ix) from=0 to=100n
meas tran vy0 min v(iy) from=0 to=100n
let vmins = vector(2)
let vmins[0] = vx1
let vmins[1] = vy1
let vpin_min_v = vecmin(vmins)
echo "vpin_min_v = $&vpin_min_v"
let vmins[0] = vx0
let vmins[1] = vy0
let vpin_ramp_min_v = vecmin(vmins)
echo "vpin_ramp_min_v = $&vpin_ramp_min_v"
.endc
.end
