* model_va: the compiled model (model/rqm.va, OSDI) on the transistor runs' bench
* Run by scripts/model_bench.py, which puts the corner's $SIGNOFF_HEADER (the kit's models for
* the termination), the OSDI load and the fitted .model card rqm_fit in front of what follows
* (this title line is replaced). Sources, termination and runs as benches/model_tr.sp, with the
* macro's four signal pins on the model; writes va_grid.dat and va_ac.dat in the same columns.
vref vr 0 0.9
iix 0 sx dc 0 ac 0
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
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
.endc
.end
