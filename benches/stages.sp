* stages: the chain's stage gains at one corner (design bench), zero input and the four
* full-scale input corners. The four blocks are joined here as rqm_core joins them, with a 0 V
* ammeter in each block-to-block current net (d, a1 b1 a2 b2, c1 c2), so every figure comes
* from block ports: the squarer may be its schematic or its extracted layout (no probe in it).
* Same sources and termination as dcgrid; en_bias, en_in, en_out high, en_fast low.
*   ib_ua        Ib into the stack (rqm_bias), zero input
*   gin1, gin2   input: loop-node swing over the ideal (ea - eb = 2 (Ix +- Iy))
*   k1, k2       squarer: (Ic(+s) + Ic(-s) - Ic(0') - Ic(0'')) / 2 x 8 Ib / s^2, s and Ib as
*                measured, its zeros the two points where its own s is 0 (as the product takes it)
*   kcm1, k1i    the part of k1 that is the loop nodes' common-mode draw moving with the signal
*                (it reaches c 1:1), and k1 without it (k2i likewise): the squarer's own k
*   rc_kohm      c node: -dV(c1) / dIc1, the impedance the output presents to the squarer
*   gout         output mirrors: product part of IOUT over that of Ic1 - Ic2
*   chain        product part of IOUT over the ideal 5 uA; chain_stages =
*                (k1 gin1^2 + k2 gin2^2) / 2 (10 uA / Ib) gout, which equals chain
*   off_c_na, off_out_na   Ic1 - Ic2 and IOUT at zero input
*   e0_na        the loop nodes' common-mode draw at zero input (pedestals against returns)
*   va1_v, vc1_v the loop node a1 and c1 at zero input
* The 9 points: .dc iix outer-inner order, index = 3 iy_idx + ix_idx, idx 0/1/2 = -10/0/+10 uA.
.include ip/rqm_bias.sp
.include ip/rqm_input.sp
.include ip/rqm_output.sp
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
xbias IBIAS hi lo db vbp vbc vbnc vbni VDDA 0 rqm_bias
xin IX IY a1i b1i a2i b2i vbp vbni hi VDDA 0 rqm_input
xsq ds a1s b1s a2s b2s c1s c2s 0 rqm_squarer
xout c1o c2o IOUT vbp vbc vbnc hi VDDA 0 rqm_output
* ammeters: Ib into the stack; e drawn out of each loop node; Ic into each upper pair
vmd db ds 0
vma1 a1s a1i 0
vmb1 b1s b1i 0
vma2 a2s a2i 0
vmb2 b2s b2i 0
vmc1 c1o c1s 0
vmc2 c2o c2s 0
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.dc iix -10u 10u 10u iiy -10u 10u 10u
.control
set num_threads=1
run
let ib = i(vmd)
let ea1 = i(vma1)
let eb1 = i(vmb1)
let ea2 = i(vma2)
let eb2 = i(vmb2)
let ic1 = i(vmc1)
let ic2 = i(vmc2)
let io = i(vterm)
let vc1 = v(c1s)
* points: z (0,0) = 4; pp (+10,+10) = 8; mm (-10,-10) = 0; pm (+10,-10) = 2; mp (-10,+10) = 6
let d1p = ea1[8] - eb1[8]
let d1m = ea1[0] - eb1[0]
let d2p = ea2[2] - eb2[2]
let d2m = ea2[6] - eb2[6]
let gin1 = (d1p - d1m) / 80e-6
let gin2 = (d2p - d2m) / 80e-6
let s1 = (d1p - d1m) / 4
let s2 = (d2p - d2m) / 4
let k1 = (ic1[8] + ic1[0] - ic1[2] - ic1[6]) / 2 * 8 * ib[4] / (s1 * s1)
let k2 = (ic2[2] + ic2[6] - ic2[8] - ic2[0]) / 2 * 8 * ib[4] / (s2 * s2)
* the loops' common-mode draw at the same four points: it reaches c 1:1 (dIc/de = 1 at s = 0)
let cm1 = (ea1 + eb1) / 2
let cm2 = (ea2 + eb2) / 2
let kcm1 = (cm1[8] + cm1[0] - cm1[2] - cm1[6]) / 2 * 8 * ib[4] / (s1 * s1)
let kcm2 = (cm2[2] + cm2[6] - cm2[8] - cm2[0]) / 2 * 8 * ib[4] / (s2 * s2)
let k1i = k1 - kcm1
let k2i = k2 - kcm2
let rc_kohm = -(vc1[8] - vc1[4]) / (ic1[8] - ic1[4]) / 1e3
let dc = ic1 - ic2
let pc = (dc[8] + dc[0] - dc[2] - dc[6]) / 4
let po = (io[8] + io[0] - io[2] - io[6]) / 4
let gout = po / pc
let chain = po / 5e-6
let chain_stages = (k1 * gin1 * gin1 + k2 * gin2 * gin2) / 2 * 10e-6 / ib[4] * gout
let ib_ua = ib[4] * 1e6
let off_c_na = dc[4] * 1e9
let off_out_na = io[4] * 1e9
echo "ib_ua = $&ib_ua"
echo "gin1 = $&gin1"
echo "gin2 = $&gin2"
echo "k1 = $&k1"
echo "k2 = $&k2"
echo "kcm1 = $&kcm1"
echo "k1i = $&k1i"
echo "k2i = $&k2i"
echo "rc_kohm = $&rc_kohm"
echo "gout = $&gout"
echo "chain = $&chain"
echo "chain_stages = $&chain_stages"
let e0_na = (ea1[4] + eb1[4] + ea2[4] + eb2[4]) / 4 * 1e9
let va1_v = v(a1s)[4]
let vc1_v = vc1[4]
echo "e0_na = $&e0_na"
echo "va1_v = $&va1_v"
echo "vc1_v = $&vc1_v"
echo "off_c_na = $&off_c_na"
echo "off_out_na = $&off_out_na"
.endc
.end
