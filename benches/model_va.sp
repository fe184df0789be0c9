* model_va: the compiled model (model/rqm.va, OSDI) on the transistor runs' bench
* Run by scripts/model_bench.py, which puts the corner's $SIGNOFF_HEADER (the kit's models for
* the termination), the OSDI load and the fitted .model card rqm_fit in front of what follows
* (this title line is replaced). Sources and termination as benches/model_tr.sp, with the
* macro's four signal pins on the model.
* 1. DC: the 21 x 21 grid -> va_grid.dat (columns as tr_grid.dat)
* 2. ac: the six runs of benches/model_tr.sp -> va_ac.dat (columns as tr_ac.dat)
* 3. the thd bench's case (benches/thd.sp): Ix 1 MHz 8 uA peak, Iy 10 uA, 7.2 us at a 2 ns
*    step -> va_thd.dat (iterm), measured by measure.thd as the thd bench's record
* 4. beyond full scale: Ix and Iy each -40..40 uA (4 x full scale) in 4 uA steps ->
*    va_beyond.dat (ix iy iterm vix viy)
* 5. a resistive driver: IX fed from 0.9 V through 1 kOhm (vdrv, rdrv; rdrv open at 1 TOhm
*    in runs 1 to 4), iix at 0, Iy = 10 uA; vdrv swept 0.85..0.95 V in 10 mV steps for the
*    pin's slope there -> va_r1k.dat (ix iy iterm vix viy)
vref vr 0 0.9
iix 0 sx dc 0 ac 0 sin(0 8u 1meg)
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
vdrv dr 0 0.9
rdrv dr sx 1e12
iiy 0 sy dc 0 ac 0
vsy sy IY 0
riy IY vr 10meg
ciy IY 0 0.5p
ndut IX IY pin 0 rqm_fit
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
wrdata va_grid.dat ix iy iterm vix viy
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
  wrdata va_ac.dat hr hi tr ti ixdc iydc drive zr zi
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
  wrdata va_ac.dat hr hi tr ti ixdc iydc drive zr zi
end
unset appendwrite
* 3. the thd case: iix follows its sine in a transient, iiy holds its DC value
alter iix dc = 0
alter iiy dc = 10u
tran 2n 7.2u 0 2n
let iterm = i(vterm)
wrdata va_thd.dat iterm
* 4. four times full scale on both inputs
dc iix -40u 40u 4u iiy -40u 40u 4u
let vix = v(ix)
let viy = v(iy)
let ix = i(vsx)
let iy = i(vsy)
let iterm = i(vterm)
wrdata va_beyond.dat ix iy iterm vix viy
* 5. IX from 0.9 V through 1 kOhm: the pin's current is i(vsx) (rdrv feeds sx, iix at 0)
alter rdrv = 1k
alter iix dc = 0
alter iiy dc = 10u
dc vdrv 0.85 0.955 0.01
let vix = v(ix)
let viy = v(iy)
let ix = i(vsx)
let iy = i(vsy)
let iterm = i(vterm)
wrdata va_r1k.dat ix iy iterm vix viy
.endc
.end
