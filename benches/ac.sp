* ac: product -3 dB bandwidth, Ix (AC) to the termination current, Iy = 10 uA DC
* rqm_core awake (enables from kit tie cells). The ammeter is in the resistor's branch only, so
* the termination pole (5 kOhm, 1 pF) is inside the figure. At each of the three Ix operating
* points (-10, 0, +10 uA) the bandwidth is where |Iterm/Ix| falls to 1/sqrt(2) of its 10 kHz
* value. At Ix = -10 uA all of the product's signal passes through squarer 2 (Ix - Iy = -20 uA,
* Ix + Iy = 0), at +10 uA through squarer 1, at 0 half through each (the design review, R16).
* Prints bw_m10_mhz, bw_0_mhz, bw_p10_mhz, their least as bw_mhz, and the 10 kHz gains.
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
.control
set num_threads=1
save i(vterm)
* one ac run per Ix point; each is a new plot, so its figures are kept in control variables.
* A measure that finds no crossing leaves its sentinel, and the run is voided below.
set pts = ( -10u 0 10u )
set tags = ( m10 0 p10 )
set bad = 0
foreach n 1 2 3
  alter iix dc = $pts[$n]
  ac dec 50 10k 1g
  let h = abs(i(vterm))
  let h0 = h[0]
  let hc = h0/sqrt(2)
  let bw = -1
  meas ac bw when h=hc fall=1
  if bw le 0
    echo "ERROR: no -3 dB crossing at Ix = $pts[$n]"
    set bad = 1
  end
  let bwm = bw/1e6
  set bw_$tags[$n] = "$&bwm"
  set g0_$tags[$n] = "$&h0"
end
if $bad eq 0
  echo "bw_m10_mhz = $bw_m10"
  echo "bw_0_mhz = $bw_0"
  echo "bw_p10_mhz = $bw_p10"
  compose bws values $bw_m10 $bw_0 $bw_p10
  let bw_mhz = minimum(bws)
  echo "bw_mhz = $&bw_mhz"
  echo "gain_lf_m10 = $g0_m10"
  echo "gain_lf_0 = $g0_0"
  echo "gain_lf_p10 = $g0_p10"
end
.endc
.end
