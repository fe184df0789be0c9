* pd: supply currents in power-down, clock running, inputs live (rqm_top)
* PD held high; CLK 32 MHz through a kit buffer; IX at +10 uA and IY at -10 uA (both signs
* live). The bench's buffers have their own supply (vbuf), so VDDD's current is the
* sequencer's alone. Currents are averaged over the last 1 us of a 2 us transient (no
* operating point is trusted for idle current). Prints iddq_ua (VDDA), iseq_ua (VDDD) and the
* pin voltages, which the clamps hold at VSSA.
* Max step 0.5 ns and trtol = 1 (ngspice's default is 7): at 1 ns, or at 0.5 ns with the
* default trtol, trtol = 3 or method = gear at one corner or another, the routed sequencer
* mis-counts in ngspice (doc/failures.md); trtol = 1 costs about twice the default's time.
.include ip/rqm_top.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vbuf VB 0 {vddd}
vref vr 0 0.9
vclk ckr 0 pulse(0 {vddd} 10n 1n 1n 14.625n 31.25n)
xbck ckr 0 0 VB VB CLK sky130_fd_sc_hd__buf_2
vpd pdr 0 {vddd}
xbpd pdr 0 0 VB VB PD sky130_fd_sc_hd__buf_2
xbrd READY 0 0 VB VB rdo sky130_fd_sc_hd__buf_2
iix 0 IX 10u
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY -10u
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT CLK PD READY VDDA 0 VDDD 0 rqm_top
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.option trtol=1
.tran 0.5n 2u 0 0.5n
.control
set num_threads=1
save i(vdda) i(vddd) v(ix) v(iy) v(ready) i(vterm)
run
meas tran ia avg i(vdda) from=1u to=2u
meas tran id avg i(vddd) from=1u to=2u
meas tran vixmin min v(ix) from=1u to=2u
meas tran viymin min v(iy) from=1u to=2u
meas tran rdmax max v(ready) from=1u to=2u
meas tran itmax max i(vterm) from=1u to=2u
let iddq_ua = -ia*1e6
let iseq_ua = -id*1e6
let ready_max_v = rdmax
let iterm_max_ua = itmax*1e6
echo "iddq_ua = $&iddq_ua"
echo "iseq_ua = $&iseq_ua"
echo "vix_min_v = $&vixmin"
echo "viy_min_v = $&viymin"
echo "ready_max_v = $&ready_max_v"
.endc
.end
