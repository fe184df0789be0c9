* mc: untrimmed zero-input offset and gain of one mismatch sample (rqm_core awake)
* The sign-off tool runs this deck once per fixed-seed sample (40 at ss 1.62 V -20 C) and takes
* the mean of pass. gain = (I(+,+) - I(+,-) - I(-,+) + I(-,-)) / 4 / 5 uA at the four full-scale
* corners (+-10 uA); offset = I(0,0). pass = 1 when |offset| <= 0.5 uA and |gain - 1| <= 8 %.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY 0
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.control
set num_threads=1
* each op is a new plot: keep each point's current in a control variable
op
let t = i(vterm)
set i00 = $&t
alter iix dc = 10u
alter iiy dc = 10u
op
let t = i(vterm)
set ipp = $&t
alter iiy dc = -10u
op
let t = i(vterm)
set ipn = $&t
alter iix dc = -10u
op
let t = i(vterm)
set inn = $&t
alter iiy dc = 10u
op
let t = i(vterm)
set inp = $&t
let gain = ($ipp - $ipn - $inp + $inn)/4/5e-6
let offset_ua = $i00*1e6
let gain_err_pct = (gain - 1)*100
let ok_off = abs(offset_ua) le 0.5
let ok_gain = abs(gain_err_pct) le 8
let pass = ok_off*ok_gain
echo "offset_ua = $&offset_ua"
echo "gain_err_pct = $&gain_err_pct"
echo "pass = $&pass"
.endc
.end
