* noise: output current noise of the termination current, an estimate from .noise (design bench)
* The ac bench's circuit (rqm_core awake, enables from kit tie cells, the ammeter in the
* termination resistor's branch only). A noiseless CCVS of 1 V/A turns the ammeter's current
* into the output node nout, so .noise's output density is in A/rtHz. Two operating points:
* zero input (suffix _z), and Ix = 0 with Iy = 10 uA (the reference at full scale, suffix _r).
* Prints in_1k_pa (pA/rtHz at 1 kHz), in_100k_pa (at 100 kHz), in_int_na (nA rms integrated
* over 1 Hz..1 MHz) and dr_db (5 uA peak full scale, 3.54 uA rms, over that integral).
* The figure holds every noise source of the bench too: the inputs' and IBIAS's 10 MOhm returns
* (about 41 fA/rtHz each into their pins) and the termination resistor. It is a small-signal
* estimate at a DC point: the sequencer is not in it, and no periodic noise analysis was run.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 IX dc 0 ac 1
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
hn nout 0 vterm 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tags = ( z r )
set iys = ( 0 10u )
foreach n 1 2
  alter iiy dc = $iys[$n]
* 20 points a decade from 1 Hz: index 60 is 1 kHz, 100 is 100 kHz
  noise v(nout) iix dec 20 1 1meg
  setplot previous
  let f = frequency
  let sd = onoise_spectrum
  if abs(f[60] - 1e3) gt 1 or abs(f[100] - 1e5) gt 100
    echo "ERROR: the noise grid is not where the deck expects it: no figures"
  else
    let a = sd[60]*1e12
    let b = sd[100]*1e12
    echo "in_1k_pa_$tags[$n] = $&a"
    echo "in_100k_pa_$tags[$n] = $&b"
    wrdata noise_$tags[$n].dat sd
    setplot next
    let t = onoise_total*1e9
    let dr = 20*log10(5e-6/sqrt(2)/(onoise_total))
    echo "in_int_na_$tags[$n] = $&t"
    echo "dr_db_$tags[$n] = $&dr"
  end
end
.endc
.end
