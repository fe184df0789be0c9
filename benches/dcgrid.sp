* dcgrid: DC product error on the 21 x 21 grid of Ix, Iy in -10..10 uA (rqm_core, awake)
* Bench conditions (architecture, pins): IX, IY Norton sources (ideal || 10 MOhm || 0.5 pF,
* returned to 0.9 V); IBIAS 10 uA || 10 MOhm to 0.9 V; IOUT into a kit MIM of 1 pF to VSSA and
* a kit res_high_po of 5 kOhm to 0.9 V with the 0 V ammeter in the resistor's branch only.
* Enables from kit tie cells on VDDD: en_bias, en_in, en_out high, en_fast low.
* Writes dcgrid.dat (ix iy iterm vix viy vibias); measure.grid prints err_pct_fs.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
* inputs: the ammeters vsx, vsy read the ideal sources' currents (the grid's Ix, Iy)
iix 0 sx 0
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 sy 0
vsy sy IY 0
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
* termination: kit MIM 1 pF, kit res_high_po 5 kOhm (w = 1.41 um, l = 20.45 um) to 0.9 V
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.dc iix -10u 10u 1u iiy -10u 10u 1u
.control
set num_threads=1
run
* pin voltages first: 'ix' and 'iy' are node names before they are the grid's currents
let vix = v(ix)
let viy = v(iy)
let vibias = v(ibias)
let ix = i(vsx)
let iy = i(vsy)
let iterm = i(vterm)
set wr_singlescale
set wr_vecnames
wrdata dcgrid.dat ix iy iterm vix viy vibias
.endc
.end
