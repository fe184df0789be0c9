* ac: product -3 dB bandwidth, Ix (AC, DC 0) to the termination current, Iy = 10 uA DC
* rqm_core awake (enables from kit tie cells). The ammeter is in the resistor's branch only, so
* the termination pole (5 kOhm, 1 pF) is inside the figure. bw_mhz is where |Iterm/Ix| falls
* to 1/sqrt(2) of its 10 kHz value.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 IX dc 0 ac 1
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
.ac dec 50 10k 1g
.control
set num_threads=1
run
let h = abs(i(vterm))
let h0 = h[0]
let hc = h0/sqrt(2)
meas ac bw when h=hc fall=1
let bwm = bw/1e6
let g0 = h0
echo "bw_mhz = $&bwm"
echo "gain_lf = $&g0"
.endc
.end
