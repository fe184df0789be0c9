* lockin: a long lock-in record on the model (model/rqm.va with the corner's fitted card)
* Run by scripts/model_bench.py once a noise seed, which puts the corner's $SIGNOFF_HEADER (the
* kit's models for the termination), the OSDI load and the fitted .model card rqm_fit in front
* of what follows (this title line is replaced) and writes lockin_noise.txt, the seed's noise
* (measure.lockin.noise_points); measure.lockin reads lockin.dat.
* IX: the sensor tone, 0.1 uA peak (1 % of the 10 uA full-scale input) at 10 kHz, in phase
* with the reference, under interference:
*   3 uA at 50 Hz (mains, 30 times the tone) and 2 uA at 23.3 kHz (20 times): whole cycles in
*   the 100 ms window against every harmonic of the reference, so they cancel;
*   0.3 uA at 10.2537 kHz (3 times the tone, 2.5 % above the reference): 25.37 beats in the
*   window, off its bins, so it leaks through the window's sidelobes;
*   4 uA at 25.0373 kHz (40 times the tone; with the others IX reaches 9.4 uA, 94 % of full
*   scale, before the noise): 2503.73 cycles in the window, 496.27 beats against the
*   reference's third harmonic and 1503.73 against its fundamental, off the bins;
*   gaussian noise: values of 0.1 uA rms every 5 us, joined linearly (0.082 uA rms between
*   them), drawn by numpy from the seed into lockin_noise.txt and played by an XSPICE
*   filesource (a5), so every corner sees the same draws, seed for seed. (trrandom draws
*   from the header's one seed, and a pwl of 20 thousand points runs twice as long.)
* IY: the reference, a +-10 uA square at 10 kHz with 100 ns edges, high from 50 ns to 50.05 us
* of each period (edge midpoints); the tone's zero crossings sit there.
* Both through the bench's Norton sources (|| 10 MOhm to 0.9 V || 0.5 pF) and then a 0 V
* ammeter into the pin (vsx, vsy: the pins' own currents); IOUT into the kit termination
* (1 pF MIM, 5 kOhm res_high_po to 0.9 V). Record 100.2 ms: 2 periods to settle, then 1000
* whole periods. lockin.dat: time, iterm, ix, iy.
vref vr 0 0.9
iix 0 sx sin(0 0.1u 10k 50n 0 0)
iin1 0 sx sin(0 3u 50 0 0 0)
iin2 0 sx sin(0 2u 23.3k 0 0 0)
iin3 0 sx sin(0 0.3u 10.2537k 0 0 0)
iin4 0 sx sin(0 4u 25.0373k 0 0 0)
a5 %id([0 sx]) noise
.model noise filesource (file="lockin_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
rix sx vr 10meg
cix sx 0 0.5p
vsx sx IX 0
iiy 0 sy pulse(-10u 10u 0 100n 100n 49.9u 100u)
riy sy vr 10meg
ciy sy 0 0.5p
vsy sy IY 0
ndut IX IY IOUT 0 rqm_fit
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vterm) i(vsx) i(vsy)
tran 1u 100.2m 0 1u
let iterm = i(vterm)
let ix = i(vsx)
let iy = i(vsy)
wrdata lockin.dat iterm ix iy
.endc
.end
