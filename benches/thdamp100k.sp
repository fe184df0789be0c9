* thdamp100k: THD of the termination current against Ix's amplitude at 100 kHz (design bench,
* datasheet curve). The thd100k bench's deck with Ix = amp sin(100 kHz), Iy = 10 uA DC; amp is a
* parameter that the run sets (`signoff sim ... --at amp=2u,4u,...`; the deck has no default,
* so a run without it fails). Record 26 us; measure.thd takes 2 whole periods after 6 us.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 IX sin(0 {amp} 100k)
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY 10u
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.tran 10n 26u 0 10n
.control
set num_threads=1
save i(vterm)
run
let iterm = i(vterm)
set wr_singlescale
set wr_vecnames
wrdata thdamp100k.dat iterm
.endc
.end
