* biaswake: rqm_bias wake-up from power-down into its real loads (design bench)
* rqm_bias with rqm_squarer, rqm_input and rqm_output on its lines; enables at VDDD level
* as the sequencer drives them (32 MHz, T = 31.25 ns). Two releases in one run:
*   release 1 at t = 1 us, after 1 us of settled power-down (the operating point is taken
*   with en_bias low);
*   a short power-down at t = 4 us: every enable low for 190 ns (PD high for 50 ns gives
*   about 6 clocks of en_bias low), then release 2 at t = 4.19 us.
* After each release: en_bias and en_fast rise, en_fast falls 250 ns later (counts 4..12),
* en_in rises at count 18 (+437.5 ns), en_out at count 24 (+625 ns).
* Figures, times in us after the release: X_settle_us = last exit from the band around the
* line's settled value (0.1 % for d, vbc, vbnc, vbni; 1 % for vbp); settled value = mean
* over the last 250 ns before the short power-down (release 1) or before the end of the run
* (release 2, suffix _spd). clamp_mv: worst distance of a line from its off level (VDDA for
* vbp and vbc, VSSA for vbnc and vbni) 100 ns after en_bias falls. iddq_ua: macro VDDA
* current in power-down before release 1; idd_ua: after settling, before the short power-down.
* The tool supplies the models, .temp, the cells and the parameters vdd and vddd.

.option num_threads=1
.param trel1=1u tpd=4u trel2=4.19u

vdda VDDA 0 {vdd}
* bias reference: 10 uA in parallel with 10 MOhm returned to 0.9 V
iib 0 IBIAS 10u
rib IBIAS vr 10meg
vr vr 0 0.9

* enables (VDDD level, 1 ns edges)
ven_bias en_bias 0 pwl(0 0 {trel1} 0 {trel1+1n} {vddd} {tpd} {vddd} {tpd+1n} 0 {trel2} 0 {trel2+1n} {vddd})
ven_fast en_fast 0 pwl(0 0 {trel1} 0 {trel1+1n} {vddd} {trel1+250n} {vddd} {trel1+251n} 0
+ {trel2} 0 {trel2+1n} {vddd} {trel2+250n} {vddd} {trel2+251n} 0)
ven_in en_in 0 pwl(0 0 {trel1+437.5n} 0 {trel1+438.5n} {vddd} {tpd} {vddd} {tpd+1n} 0
+ {trel2+437.5n} 0 {trel2+438.5n} {vddd})
ven_out en_out 0 pwl(0 0 {trel1+625n} 0 {trel1+626n} {vddd} {tpd} {vddd} {tpd+1n} 0
+ {trel2+625n} 0 {trel2+626n} {vddd})

xb IBIAS en_bias en_fast d vbp vbc vbnc vbni VDDA 0 rqm_bias
xsq d a1 b1 a2 b2 c1 c2 0 rqm_squarer
xin IX IY a1 b1 a2 b2 vbp vbni en_in VDDA 0 rqm_input
xout c1 c2 IOUT vbp vbc vbnc en_out VDDA 0 rqm_output

* inputs at zero through their Norton source: 10 MOhm to 0.9 V, 0.5 pF (ideal, as above)
iix 0 IX 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY 0
riy IY vr 10meg
ciy IY 0 0.5p
* output termination: 5 kOhm to 0.9 V, 1 pF (ideal R and C here; kit parts for sign-off)
rterm IOUT vr 5k
cterm IOUT 0 1p

.control
set num_threads=1
tran 0.5n 7.2u 0 1n
let t = time
* settled values (release 1: before the short power-down; release 2: end of the run), supply
* currents and the lines 100 ns after en_bias falls. Each starts as a sentinel, so a failed
* measure cannot pass for a value.
let vf_d = -1e9
meas tran vf_d avg v(d) from=3.7u to=3.95u
let vg_d = -1e9
meas tran vg_d avg v(d) from=6.9u to=7.15u
let vf_vbp = -1e9
meas tran vf_vbp avg v(vbp) from=3.7u to=3.95u
let vg_vbp = -1e9
meas tran vg_vbp avg v(vbp) from=6.9u to=7.15u
let vf_vbc = -1e9
meas tran vf_vbc avg v(vbc) from=3.7u to=3.95u
let vg_vbc = -1e9
meas tran vg_vbc avg v(vbc) from=6.9u to=7.15u
let vf_vbnc = -1e9
meas tran vf_vbnc avg v(vbnc) from=3.7u to=3.95u
let vg_vbnc = -1e9
meas tran vg_vbnc avg v(vbnc) from=6.9u to=7.15u
let vf_vbni = -1e9
meas tran vf_vbni avg v(vbni) from=3.7u to=3.95u
let vg_vbni = -1e9
meas tran vg_vbni avg v(vbni) from=6.9u to=7.15u
let iq = 1
meas tran iq avg i(vdda) from=0.5u to=0.95u
let ia = 1
meas tran ia avg i(vdda) from=3.7u to=3.95u
let k_VDDA = -1e9
meas tran k_VDDA find v(VDDA) at=4.1u
let k_vbp = -1e9
meas tran k_vbp find v(vbp) at=4.1u
let k_vbc = -1e9
meas tran k_vbc find v(vbc) at=4.1u
let k_vbnc = -1e9
meas tran k_vbnc find v(vbnc) at=4.1u
let k_vbni = -1e9
meas tran k_vbni find v(vbni) at=4.1u
let bad = 0
if iq gt 0 or ia gt 0 or k_VDDA lt 0
  echo "ERROR: supply current or level not measured"
  let bad = 1
end
let w1 = (t ge 1u) and (t le 3.95u)
let w2 = (t ge 4.19u) and (t le 7.15u)
let s_all = 0
let r_all = 0
* d: band 0.1 % of the settled value; last sample outside it
if vf_d lt -1e8 or vg_d lt -1e8
  echo "ERROR: d: settled value not measured"
  let bad = 1
end
let o = w1 * (abs(v(d) - vf_d) gt 1e-3 * abs(vf_d))
let e1 = vecmax(o * t)
let o = w2 * (abs(v(d) - vg_d) gt 1e-3 * abs(vg_d))
let e2 = vecmax(o * t)
if e1 lt 1u or e1 gt 3.85u or e2 lt 4.19u or e2 gt 7.05u
  echo "ERROR: d: never left its band after a release, or still outside 100 ns before the window's end"
  let bad = 1
end
let s_d = (e1 - 1u) * 1e6
let r_d = (e2 - 4.19u) * 1e6
if s_d gt s_all
  let s_all = s_d
end
if r_d gt r_all
  let r_all = r_d
end
* vbp: band 1 % of the settled value; last sample outside it
if vf_vbp lt -1e8 or vg_vbp lt -1e8
  echo "ERROR: vbp: settled value not measured"
  let bad = 1
end
let o = w1 * (abs(v(vbp) - vf_vbp) gt 1e-2 * abs(vf_vbp))
let e1 = vecmax(o * t)
let o = w2 * (abs(v(vbp) - vg_vbp) gt 1e-2 * abs(vg_vbp))
let e2 = vecmax(o * t)
if e1 lt 1u or e1 gt 3.85u or e2 lt 4.19u or e2 gt 7.05u
  echo "ERROR: vbp: never left its band after a release, or still outside 100 ns before the window's end"
  let bad = 1
end
let s_vbp = (e1 - 1u) * 1e6
let r_vbp = (e2 - 4.19u) * 1e6
if s_vbp gt s_all
  let s_all = s_vbp
end
if r_vbp gt r_all
  let r_all = r_vbp
end
* vbc: band 0.1 % of the settled value; last sample outside it
if vf_vbc lt -1e8 or vg_vbc lt -1e8
  echo "ERROR: vbc: settled value not measured"
  let bad = 1
end
let o = w1 * (abs(v(vbc) - vf_vbc) gt 1e-3 * abs(vf_vbc))
let e1 = vecmax(o * t)
let o = w2 * (abs(v(vbc) - vg_vbc) gt 1e-3 * abs(vg_vbc))
let e2 = vecmax(o * t)
if e1 lt 1u or e1 gt 3.85u or e2 lt 4.19u or e2 gt 7.05u
  echo "ERROR: vbc: never left its band after a release, or still outside 100 ns before the window's end"
  let bad = 1
end
let s_vbc = (e1 - 1u) * 1e6
let r_vbc = (e2 - 4.19u) * 1e6
if s_vbc gt s_all
  let s_all = s_vbc
end
if r_vbc gt r_all
  let r_all = r_vbc
end
* vbnc: band 0.1 % of the settled value; last sample outside it
if vf_vbnc lt -1e8 or vg_vbnc lt -1e8
  echo "ERROR: vbnc: settled value not measured"
  let bad = 1
end
let o = w1 * (abs(v(vbnc) - vf_vbnc) gt 1e-3 * abs(vf_vbnc))
let e1 = vecmax(o * t)
let o = w2 * (abs(v(vbnc) - vg_vbnc) gt 1e-3 * abs(vg_vbnc))
let e2 = vecmax(o * t)
if e1 lt 1u or e1 gt 3.85u or e2 lt 4.19u or e2 gt 7.05u
  echo "ERROR: vbnc: never left its band after a release, or still outside 100 ns before the window's end"
  let bad = 1
end
let s_vbnc = (e1 - 1u) * 1e6
let r_vbnc = (e2 - 4.19u) * 1e6
if s_vbnc gt s_all
  let s_all = s_vbnc
end
if r_vbnc gt r_all
  let r_all = r_vbnc
end
* vbni: band 0.1 % of the settled value; last sample outside it
if vf_vbni lt -1e8 or vg_vbni lt -1e8
  echo "ERROR: vbni: settled value not measured"
  let bad = 1
end
let o = w1 * (abs(v(vbni) - vf_vbni) gt 1e-3 * abs(vf_vbni))
let e1 = vecmax(o * t)
let o = w2 * (abs(v(vbni) - vg_vbni) gt 1e-3 * abs(vg_vbni))
let e2 = vecmax(o * t)
if e1 lt 1u or e1 gt 3.85u or e2 lt 4.19u or e2 gt 7.05u
  echo "ERROR: vbni: never left its band after a release, or still outside 100 ns before the window's end"
  let bad = 1
end
let s_vbni = (e1 - 1u) * 1e6
let r_vbni = (e2 - 4.19u) * 1e6
if s_vbni gt s_all
  let s_all = s_vbni
end
if r_vbni gt r_all
  let r_all = r_vbni
end
* off levels 100 ns after en_bias falls (short power-down)
let c_all = abs(k_VDDA - k_vbp)
let c_x = abs(k_VDDA - k_vbc)
if c_x gt c_all
  let c_all = c_x
end
let c_x = abs(k_vbnc)
if c_x gt c_all
  let c_all = c_x
end
let c_x = abs(k_vbni)
if c_x gt c_all
  let c_all = c_x
end
let c_all = c_all * 1e3
let iq = -iq * 1e6
let ia = -ia * 1e6
if bad eq 0
  echo "d_settle_us = $&s_d"
  echo "vbp_settle_us = $&s_vbp"
  echo "vbc_settle_us = $&s_vbc"
  echo "vbnc_settle_us = $&s_vbnc"
  echo "vbni_settle_us = $&s_vbni"
  echo "bias_settle_us = $&s_all"
  echo "d_settle_spd_us = $&r_d"
  echo "vbp_settle_spd_us = $&r_vbp"
  echo "vbc_settle_spd_us = $&r_vbc"
  echo "vbnc_settle_spd_us = $&r_vbnc"
  echo "vbni_settle_spd_us = $&r_vbni"
  echo "bias_settle_spd_us = $&r_all"
  echo "clamp_mv = $&c_all"
  echo "iddq_ua = $&iq"
  echo "idd_ua = $&ia"
  echo "d_v = $&vf_d"
  echo "vbp_v = $&vf_vbp"
  echo "vbc_v = $&vf_vbc"
  echo "vbnc_v = $&vf_vbnc"
  echo "vbni_v = $&vf_vbni"
end
.endc

.end
