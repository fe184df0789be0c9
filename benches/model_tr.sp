* model_tr: the transistor runs the model is fitted from (rqm_core awake, squarer extracted)
* Run by scripts/model_bench.py, which puts the corner's $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
* ip/rqm_core.sp in front of what follows (this title line is replaced).
* Bench conditions as benches/dcgrid.sp and benches/ac.sp: IX, IY Norton sources (ideal ||
* 10 MOhm || 0.5 pF, returned to 0.9 V); IBIAS 10 uA || 10 MOhm; IOUT into a kit MIM of 1 pF
* and a kit res_high_po of 5 kOhm to 0.9 V, ammeter vterm in the resistor's branch. One more
* 0 V ammeter, vpin, sits at the macro's IOUT pin: the ac fit reads the macro's own current.
* 1. DC: the fit grid, Ix and Iy each at -9.5, -5.7, -1.9, 1.9, 5.7, 9.5 uA (6 x 6, none of them
*    a point of the 21 x 21 grid the model is judged on, measure.fit's FIT_UA) -> tr_fit.dat
*    (ix iy iterm vix viy)
* 2. ac: Ix driven (Iy = 10 uA) at Ix = -10, 0, +10 uA, then Iy driven (Ix = 10 uA) at
*    Iy = -10, 0, +10 uA, 10 kHz..1 GHz -> tr_ac.dat, one block a run
*    (f, hr hi = i(vpin) per A of drive, tr ti = i(vterm) per A, ixdc, iydc, drive 1 = x 2 = y,
*    zr zi = the driven pin's voltage per A: the bench's source impedance || the pin)
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 sx dc 0 ac 0
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 sy dc 0 ac 0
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
dc iix -9.5u 9.55u 3.8u iiy -9.5u 9.55u 3.8u
let vix = v(ix)
let viy = v(iy)
let ix = i(vsx)
let iy = i(vsy)
let iterm = i(vterm)
wrdata tr_fit.dat ix iy iterm vix viy
* ac: x driven at three Ix, then y driven at three Iy; every run appended as a block
set appendwrite
set pts = ( -10u 0 10u )
foreach n 1 2 3
  alter iix dc = $pts[$n]
  alter iiy dc = 10u
  alter iix ac = 1
  alter iiy ac = 0
  ac dec 20 10k 1g
  let f = real(frequency)
  let hr = real(i(vpin))
  let hi = imag(i(vpin))
  let tr = real(i(vterm))
  let ti = imag(i(vterm))
  let ixdc = 0*f + $pts[$n]
  let iydc = 0*f + 10u
  let drive = 0*f + 1
  let zr = real(v(ix))
  let zi = imag(v(ix))
  wrdata tr_ac.dat hr hi tr ti ixdc iydc drive zr zi
end
foreach n 1 2 3
  alter iix dc = 10u
  alter iiy dc = $pts[$n]
  alter iix ac = 0
  alter iiy ac = 1
  ac dec 20 10k 1g
  let f = real(frequency)
  let hr = real(i(vpin))
  let hi = imag(i(vpin))
  let tr = real(i(vterm))
  let ti = imag(i(vterm))
  let ixdc = 0*f + 10u
  let iydc = 0*f + $pts[$n]
  let drive = 0*f + 2
  let zr = real(v(iy))
  let zi = imag(v(iy))
  wrdata tr_ac.dat hr hi tr ti ixdc iydc drive zr zi
end
.endc
.end
