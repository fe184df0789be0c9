* lockin: a long lock-in record on the model (model/rqm.va with the corner's fitted card)
* Run by scripts/model_bench.py, which puts the corner's $SIGNOFF_HEADER (the kit's models for
* the termination), the OSDI load and the fitted .model card rqm_fit in front of what follows
* (this title line is replaced); measure.lockin reads lockin.dat.
* IX: the sensor tone, 0.1 uA peak (1 % of the 10 uA full-scale input) at 10 kHz, in phase
* with the reference, under interference: 3 uA at 50 Hz (mains, 30 times the tone), 2 uA at
* 23.3 kHz (20 times) and gaussian noise of 0.1 uA rms, a new value every 5 us (trrandom,
* seeded by the header's seed: every corner sees the same draw). IY: the reference, a +-10 uA square at 10 kHz with 100 ns edges, high
* from 50 ns to 50.05 us of each period (edge midpoints); the tone's zero crossings sit there.
* Both through the bench's Norton sources (|| 10 MOhm to 0.9 V || 0.5 pF); IOUT into the kit
* termination (1 pF MIM, 5 kOhm res_high_po to 0.9 V). Record 100.2 ms: 2 periods to settle,
* then 1000 whole periods.
vref vr 0 0.9
iix 0 sx sin(0 0.1u 10k 50n 0 0)
iin1 0 sx sin(0 3u 50 0 0 0)
iin2 0 sx sin(0 2u 23.3k 0 0 0)
iin3 0 sx dc 0 trrandom(2 5u 0 0.1u 0)
vsx sx IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 sy pulse(-10u 10u 0 100n 100n 49.9u 100u)
vsy sy IY 0
riy IY vr 10meg
ciy IY 0 0.5p
ndut IX IY IOUT 0 rqm_fit
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vterm)
tran 1u 100.2m 0 1u
let iterm = i(vterm)
wrdata lockin.dat iterm
.endc
.end
