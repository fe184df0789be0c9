* acsweep: product -3 dB bandwidth against Ix, Iy = 10 uA DC (design bench, datasheet curve)
* The ac bench's circuit (rqm_core awake, enables from kit tie cells, the ammeter in the
* termination resistor's branch only) at nine Ix operating points, -10..+10 uA in 2.5 uA steps.
* Prints ix_ua_N and bw_mhz_N (where |Iterm/Ix| falls to 1/sqrt(2) of its 10 kHz value) and
* gain_lf_N; writes each point's response |Iterm/Ix| to acsweep_N.dat.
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
set wr_singlescale
set wr_vecnames
save i(vterm)
set pts = ( -10u -7.5u -5u -2.5u 0 2.5u 5u 7.5u 10u )
set fns = ( acsweep_1.dat acsweep_2.dat acsweep_3.dat acsweep_4.dat acsweep_5.dat acsweep_6.dat
+ acsweep_7.dat acsweep_8.dat acsweep_9.dat )
foreach n 1 2 3 4 5 6 7 8 9
  alter iix dc = $pts[$n]
  ac dec 50 10k 1g
  let h = abs(i(vterm))
  let h0 = h[0]
  let hc = h0/sqrt(2)
  let bw = -1
  meas ac bw when h=hc fall=1
  let ixu = $pts[$n]
  let ixu = ixu*1e6
  echo "ix_ua_$n = $&ixu"
  if bw le 0
    echo "ERROR: no -3 dB crossing at Ix = $pts[$n]: no bandwidth figure"
  else
    let bwm = bw/1e6
    echo "bw_mhz_$n = $&bwm"
  end
  echo "gain_lf_$n = $&h0"
  wrdata $fns[$n] h
end
.endc
.end
