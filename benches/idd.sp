* idd: analog supply current awake, the largest over zero input and the four full-scale
* input corners (rqm_core, enables from kit tie cells). Taken from a transient at each
* point (a failed operating point would silently become a transient one), averaged over the
* last 200 ns of each 1 us hold.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
* points: (0,0) (10,10) (10,-10) (-10,10) (-10,-10), 1 us each, 10 ns edges
iix 0 IX pwl(0 0 1u 0 1.01u 10u 2u 10u 2.01u 10u 3u 10u 3.01u -10u 4u -10u 4.01u -10u 5u -10u)
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY pwl(0 0 1u 0 1.01u 10u 2u 10u 2.01u -10u 3u -10u 3.01u 10u 4u 10u 4.01u -10u 5u -10u)
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS 10u
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.tran 5n 5u 0 5n
.control
set num_threads=1
save i(vdda) i(vterm)
run
meas tran i1 avg i(vdda) from=0.8u to=1u
meas tran i2 avg i(vdda) from=1.8u to=2u
meas tran i3 avg i(vdda) from=2.8u to=3u
meas tran i4 avg i(vdda) from=3.8u to=4u
meas tran i5 avg i(vdda) from=4.8u to=5u
let a1 = -i1*1e6
let a2 = -i2*1e6
let a3 = -i3*1e6
let a4 = -i4*1e6
let a5 = -i5*1e6
* (not compose: a value list is read as an expression, and 'all' is not a plain vector name)
let ipts = vector(5)
let ipts[0] = a1
let ipts[1] = a2
let ipts[2] = a3
let ipts[3] = a4
let ipts[4] = a5
let mx = vecmax(ipts)
echo "idd_ua = $&mx"
echo "idd_zero_ua = $&a1"
echo "idd_pp_ua = $&a2"
echo "idd_pn_ua = $&a3"
echo "idd_np_ua = $&a4"
echo "idd_nn_ua = $&a5"
.endc
.end
