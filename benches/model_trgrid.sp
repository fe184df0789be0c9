* model_trgrid: the transistors on the 21 x 21 DC grid the model is judged on, and in the thd
* bench's case (model bench)
* Run by scripts/model_bench.py, which puts the corner's $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
* ip/rqm_core.sp in front of what follows (this title line is replaced). Bench as
* benches/model_tr.sp; none of these points is one the model was fitted from.
* 1. DC: Ix, Iy each -10..10 uA in 1 uA steps -> tr_grid.dat (ix iy iterm vix viy)
* 2. the thd bench's case (benches/thd.sp, here with its 0 V ammeters): Ix 1 MHz 8 uA peak,
*    Iy 10 uA, 7.2 us at a 2 ns step -> tr_thd.dat (iterm); the model runs it in model_va
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 sx dc 0 sin(0 8u 1meg)
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 sy dc 0
vsy sy IY 0
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS pin hi lo hi hi VDDA 0 rqm_core
vpin pin IOUT 0
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iix -10u 10u 1u iiy -10u 10u 1u
let vix = v(ix)
let viy = v(iy)
let ix = i(vsx)
let iy = i(vsy)
let iterm = i(vterm)
wrdata tr_grid.dat ix iy iterm vix viy
alter iix dc = 0
alter iiy dc = 10u
tran 2n 7.2u 0 2n
let iterm = i(vterm)
wrdata tr_thd.dat iterm
.endc
.end
