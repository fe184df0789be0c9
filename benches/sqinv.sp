* sqinv: the squarer's gain k against its inversion level (design bench, datasheet curve)
* rqm_squarer from ideal bench sources, as in the squarer bench, at ten stack currents
* Ib = 0.25..160 uA; at each, s is swept over +-2 Ib (loop currents 0.25..2.25 of their zero-signal
* value) and k fitted with the point's own Ib: Ic1 = Ic0 + k s^2/8Ib (k = 1 is the ideal gain,
* the 14 : 15 stack-to-loop ratio inside k, as in the squarer bench). Three readings a point:
*   k_c12_N  the core as configured (drawn core extracted), c1 c2 held at 1.2 V, the level
*            rqm_output holds them at; its upper devices' Vds differs from TN1's
*   k_cd_N   a second copy of the same core with c1 c2 held at V(d) by a bench VCVS: every upper
*            device at TN1's Vds, so only body effect and the device law are left
*   k_bs_N   a what-if, not a real device: the schematic's stack and squarer-1 loops with every
*            body on its own source (sq_bs below), c1 at V(d): no body effect, no Vds difference
* and the device law alone: one grounded-source finger of the loop's device (nfet_01v8_lvt
* W 0.9 L 4, diode) at VGS = 0.1..1.3 V in 1 mV steps (pA to tens of uA), written to
* sqinv_finger.dat (the scale v-sweep, i_f); the datasheet's script takes
* k_law = 2 dln(gm)/dln(I) from it at the loop's finger current Ib/14.
* Also printed: vd_v_N (V(d), copy 1), curv_c12_N and curv_cd_N (largest residual of the fit, %
* of the point's full scale Ib/2), ib_ua_N. The corner's models and temperature act; no supply.
.param ibq=10u

* copy 1: the configured core, c at 1.2 V
ib1 0 d1 {ibq}
vc11 c11 0 1.2
vc21 c21 0 1.2
ia a11 na 0
vma na 0 0
fb1 b11 0 vma -1
xsq1 d1 a11 b11 a21 b21 c11 c21 0 rqm_squarer

* copy 2: the configured core, c1 c2 at V(d) (the 0 V sources read Ic)
ib2 0 d2 {ibq}
ec2 c2x 0 d2 0 1
vc12 c2x c12 0
vc22 c2x c22 0
fa2 a12 0 vma 1
fb2 b12 0 vma -1
xsq2 d2 a12 b12 a22 b22 c12 c22 0 rqm_squarer

* copy 3: the what-if, bodies on sources, c1 at V(d)
ib3 0 d3 {ibq}
ec3 c3x 0 d3 0 1
vc13 c3x c13 0
fa3 a13 0 vma 1
fb3 b13 0 vma -1
xsq3 d3 a13 b13 c13 sq_bs

* the device law: one grounded-source finger as a diode, driven by its voltage
vfin gf 0 0.7
xfin gf gf 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38

* The schematic's stack (14 fingers) and squarer 1's loops (15 fingers), bodies on sources.
.subckt sq_bs d a1 b1 c1
XTN1 d d m m sky130_fd_pr__nfet_01v8_lvt w=12.6 l=4 nf=14 ad=3.654 as=3.654 pd=33.32 ps=33.32
XTN2 m m 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=4 nf=14 ad=3.654 as=3.654 pd=33.32 ps=33.32
XTN3 c1 d a1 a1 sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN4 a1 a1 0 0 sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN5 c1 d b1 b1 sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN6 b1 b1 0 0 sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
.ends sq_bs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the device law: one finger, 1 mV steps (the scale is its VGS)
dc vfin 0.1 1.3 1m
let i_f = -i(vfin)
wrdata sqinv_finger.dat i_f
* the three readings at each stack current
set ibs = ( 0.25u 0.5u 1u 2u 5u 10u 20u 40u 80u 160u )
foreach n 1 2 3 4 5 6 7 8 9 10
  set ibv = $ibs[$n]
  alter ib1 dc = $ibv
  alter ib2 dc = $ibv
  alter ib3 dc = $ibv
  let ibn = $ibv
  let lo = -2*ibn
  let hi = 2*ibn
  let st = ibn/10
  dc ia $&lo $&hi $&st
* the dc run is a new plot: the point's Ib again
  let ibn = $ibv
  let s = i(vma)
  let s2 = s*s
  if length(s) ne 41
    echo "ERROR: sweep at Ib = $ibv has the wrong length: no figures for it"
  else
  let ic = -i(vc11)
  let mx = mean(s2)
  let my = mean(ic)
  let slope = mean((s2-mx)*(ic-my))/mean((s2-mx)*(s2-mx))
  let res = ic - (my + slope*(s2-mx))
  let k = slope*8*ibn
  let cv = maximum(abs(res))/(ibn/2)*100
  echo "k_c12_$n = $&k"
  echo "curv_c12_$n = $&cv"
  let ic = i(vc12)
  let mx = mean(s2)
  let my = mean(ic)
  let slope = mean((s2-mx)*(ic-my))/mean((s2-mx)*(s2-mx))
  let res = ic - (my + slope*(s2-mx))
  let k = slope*8*ibn
  let cv = maximum(abs(res))/(ibn/2)*100
  echo "k_cd_$n = $&k"
  echo "curv_cd_$n = $&cv"
  let ic = i(vc13)
  let mx = mean(s2)
  let my = mean(ic)
  let slope = mean((s2-mx)*(ic-my))/mean((s2-mx)*(s2-mx))
  let res = ic - (my + slope*(s2-mx))
  let k = slope*8*ibn
  let cv = maximum(abs(res))/(ibn/2)*100
  echo "k_bs_$n = $&k"
  echo "curv_bs_$n = $&cv"
  let vdm = v(d1)[20]
  let ibu = ibn*1e6
  echo "ib_ua_$n = $&ibu"
  echo "vd_v_$n = $&vdm"
  end
end
.endc
.end
