* squarer block bench: k of Ic = 2Ib' + k s^2/8Ib per corner (design bench, unlocked)
* rqm_squarer alone: Ib = 10 uA into d from an ideal bench source, c1 and c2 held at 1.2 V
* (the level rqm_output holds them at), s drawn out of a1 and -s out of b1 for s = -20..20 uA,
* squarer 2 at s = 0. k is fitted by least squares over the sweep, with Ib = 10 uA in the
* denominator, so k = 1 means the ideal gain of the whole macro (the stack to loop finger
* ratio 14 : 15 is inside k). curv_pct_fs is the largest residual of that fit, in % of 5 uA.
.param ib=10u
ib 0 d {ib}
vc1 c1 0 1.2
vc2 c2 0 1.2
ia a1 na 0
vma na 0 0
fb b1 0 vma -1
xsq d a1 b1 a2 b2 c1 c2 0 rqm_squarer
.dc ia -20u 20u 1u
.control
set num_threads=1
run
let s = i(vma)
let ic = -i(vc1)
let s2 = s*s
let mx = mean(s2)
let my = mean(ic)
let slope = mean((s2-mx)*(ic-my))/mean((s2-mx)*(s2-mx))
let icept = my - slope*mx
let k = slope*8*10e-6
let res = ic - (icept + slope*s2)
let curv = maximum(abs(res))/5e-6*100
let vdm = maximum(v(d))
let ic0 = icept*1e6
let vam = maximum(v(a1))
echo "k = $&k"
echo "curv_pct_fs = $&curv"
echo "ic0_ua = $&ic0"
echo "vd_v = $&vdm"
echo "va_max_v = $&vam"
.endc
.end
