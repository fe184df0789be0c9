* loops: damping of the macro's local loops, read as the peaking of each loop's own transfer
* rqm_core awake (enables from kit tie cells), bench pins as in the ac bench. The local loops:
* each diode whose gate is the top of its own cascode, the lifted diode and the triode replica:
*   rx, ry  the cascoded receiver diodes (rqm_input XRXC over XRXA/B, XRYC over XRYA/B):
*           from the pin's input current to the loop copy's drain current (XCXA1C, XCYA1C);
*   fx, fy  the half-size fold diodes (XDFXC over XDFX, XDFYC over XDFY): from the fold copy's
*           drain current into fx (XCXFC, XCYFC) to the fold's loop copy's (XCFXB1C, XCFYB1C);
*   ref     the lifted reference diode (rqm_bias XRL, XNRC over XNR, t on 11.4 pF of mirror
*           gates at tt): from IBIAS's current to V(t), the line every mirror leg copies;
*   vbni    the vbni replica (rqm_bias XNIC over XNIB in triode, loaded by the input
*           cascodes' gates): from V(g), XPI's gate, to V(vbni);
*   feed    the feed's cascoded diode (rqm_bias XPC over XPR, gate g at XPC's drain): from the
*           sink's drain current into g (XNSC) to the feed's (XPF1);
*   e1      the output mirror's cascoded diode (rqm_output XME1C over XME1): from the common
*           gate's drain current (XMC1) to the copy's (XMO1C).
* A device's drain current is its channel's small-signal current, gm vgs + gmbs vbs + gds vds,
* with gm, gmbs, gds from the operating point and the terminal voltages from the ac run (the
* input cascodes' gate line vbni moves with the signal at tens of MHz, so a source voltage
* alone would misread it; doc/failures.md). Each loop is read at both ends of the signal: both inputs at -10 uA
* (suffix m10: the receivers at 10 uA) and at +10 uA (p10: 30 uA). peaking = 20 log10 of the
* largest |H| over 1 kHz .. 1 GHz against |H(1 kHz)|: 0 dB for a loop at Q <= 0.71.
* A run with a device's gm not positive, an |H(1 kHz)| not positive and finite, or a largest
* |H| at the sweep's last point (a rise the sweep cut off) prints no figure.
* Prints NAME_m10_db and NAME_p10_db for each loop and, per row, the worst of its ends:
* recv_db (rx, ry, fx, fy), ref_db, vbni_db, feed_db, e1_db.
.include ip/rqm_core.sp
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref vr 0 0.9
xtie 0 0 VDDD VDDD hi lo sky130_fd_sc_hd__conb_1
iix 0 IX dc 0 ac 0
rix IX vr 10meg
cix IX 0 0.5p
iiy 0 IY dc 0 ac 0
riy IY vr 10meg
ciy IY 0 0.5p
iib 0 IBIAS dc 10u ac 0
rib IBIAS vr 10meg
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
.control
set num_threads=1
set pts = ( -10u 10u )
set tags = ( m10 p10 )
* the devices whose drain current is read: NAME, then the instance
set devs = ( cxa cya cxf cyf cfx cfy nsc pf1 mc1 mo1 )
set inst = ( xin.xcxa1c.msky130_fd_pr__nfet_01v8 xin.xcya1c.msky130_fd_pr__nfet_01v8
+ xin.xcxfc.msky130_fd_pr__nfet_01v8 xin.xcyfc.msky130_fd_pr__nfet_01v8
+ xin.xcfxb1c.msky130_fd_pr__nfet_01v8 xin.xcfyb1c.msky130_fd_pr__nfet_01v8
+ xbias.xnsc.msky130_fd_pr__nfet_01v8 xbias.xpf1.msky130_fd_pr__pfet_01v8
+ xout.xmc1.msky130_fd_pr__pfet_01v8_lvt xout.xmo1c.msky130_fd_pr__nfet_01v8 )
set srcs = ( iix iiy iib )
set bad = 0
foreach n 1 2
  set tag = $tags[$n]
  alter iix dc = $pts[$n]
  alter iiy dc = $pts[$n]
  op
  foreach k 1 2 3 4 5 6 7 8 9 10
    let p = @m.xdut.$inst[$k][gm]
    if p le 0
      echo "ERROR: $devs[$k] at $tag: gm not positive"
      set bad = 1
    end
    set gm_$devs[$k] = "$&p"
    let p = @m.xdut.$inst[$k][gmbs]
    set gb_$devs[$k] = "$&p"
    let p = @m.xdut.$inst[$k][gds]
    set gd_$devs[$k] = "$&p"
  end
  foreach s 1 2 3
    alter $srcs[$s] acmag = 1
    ac dec 40 1k 1g
    alter $srcs[$s] acmag = 0
    if $s eq 1
      * x: receiver (pin to copy), fold (fold copy to the fold's loop copy), e1 (MC1 to MO1C)
      let i_a = $gm_cxa*(v(xdut.vbni)-v(xdut.xin.sxa1)) - $gb_cxa*v(xdut.xin.sxa1) + $gd_cxa*(v(xdut.a1)-v(xdut.xin.sxa1))
      let i_f = $gm_cxf*(v(xdut.vbni)-v(xdut.xin.sxf)) - $gb_cxf*v(xdut.xin.sxf) + $gd_cxf*(v(xdut.xin.fx)-v(xdut.xin.sxf))
      let i_b = $gm_cfx*(v(xdut.vbni)-v(xdut.xin.sfxb1)) - $gb_cfx*v(xdut.xin.sfxb1) + $gd_cfx*(v(xdut.b1)-v(xdut.xin.sfxb1))
      let i_c = $gm_mc1*(v(xdut.vbc)-v(xdut.c1)) - $gb_mc1*v(xdut.c1) + $gd_mc1*(v(xdut.xout.g1)-v(xdut.c1))
      let i_o = $gm_mo1*(v(xdut.vbnc)-v(xdut.xout.so1)) - $gb_mo1*v(xdut.xout.so1) + $gd_mo1*(v(IOUT)-v(xdut.xout.so1))
      let h_rx = mag(i_a)
      let h_fx = mag(i_b/i_f)
      let h_e1 = mag(i_o/i_c)
      set loops = ( rx fx e1 )
    end
    if $s eq 2
      let i_a = $gm_cya*(v(xdut.vbni)-v(xdut.xin.sya1)) - $gb_cya*v(xdut.xin.sya1) + $gd_cya*(v(xdut.a1)-v(xdut.xin.sya1))
      let i_f = $gm_cyf*(v(xdut.vbni)-v(xdut.xin.syf)) - $gb_cyf*v(xdut.xin.syf) + $gd_cyf*(v(xdut.xin.fy)-v(xdut.xin.syf))
      let i_b = $gm_cfy*(v(xdut.vbni)-v(xdut.xin.sfyb1)) - $gb_cfy*v(xdut.xin.sfyb1) + $gd_cfy*(v(xdut.b1)-v(xdut.xin.sfyb1))
      let h_ry = mag(i_a)
      let h_fy = mag(i_b/i_f)
      set loops = ( ry fy )
    end
    if $s eq 3
      * IBIAS: the reference (its current to t), the replica (g to vbni), the feed (XNSC to XPF1)
      let i_s = $gm_nsc*(v(xdut.xbias.vcs)-v(xdut.xbias.ys)) - $gb_nsc*v(xdut.xbias.ys) + $gd_nsc*(v(xdut.xbias.g)-v(xdut.xbias.ys))
      let i_p = $gm_pf1*v(xdut.xbias.g) + $gd_pf1*v(xdut.d)
      let h_ref = mag(v(xdut.xbias.t))
      let h_vbni = mag(v(xdut.vbni)/v(xdut.xbias.g))
      let h_feed = mag(i_p/i_s)
      set loops = ( ref vbni feed )
    end
    foreach nm $loops
      let h = h_$nm
      let h0 = h[0]
      let hm = vecmax(h)
      let hl = h[length(h)-1]
      let pk = -1
      if h0 gt 0 and hm lt 1e30
        let pk = 20*log10(hm/h0)
      end
      if pk lt 0
        echo "ERROR: $nm at $tag: |H(1 kHz)| not positive and finite"
        set bad = 1
      end
      if hm gt h0 and hm eq hl
        echo "ERROR: $nm at $tag: largest |H| at the sweep's end"
        set bad = 1
      end
      set pk_$nm$tag = "$&pk"
    end
  end
end
if $bad eq 0
  echo "rx_m10_db = $pk_rxm10"
  echo "rx_p10_db = $pk_rxp10"
  echo "ry_m10_db = $pk_rym10"
  echo "ry_p10_db = $pk_ryp10"
  echo "fx_m10_db = $pk_fxm10"
  echo "fx_p10_db = $pk_fxp10"
  echo "fy_m10_db = $pk_fym10"
  echo "fy_p10_db = $pk_fyp10"
  echo "ref_m10_db = $pk_refm10"
  echo "ref_p10_db = $pk_refp10"
  echo "vbni_m10_db = $pk_vbnim10"
  echo "vbni_p10_db = $pk_vbnip10"
  echo "feed_m10_db = $pk_feedm10"
  echo "feed_p10_db = $pk_feedp10"
  echo "e1_m10_db = $pk_e1m10"
  echo "e1_p10_db = $pk_e1p10"
  let w = vector(8)
  let w[0] = $pk_rxm10
  let w[1] = $pk_rxp10
  let w[2] = $pk_rym10
  let w[3] = $pk_ryp10
  let w[4] = $pk_fxm10
  let w[5] = $pk_fxp10
  let w[6] = $pk_fym10
  let w[7] = $pk_fyp10
  let wm = vecmax(w)
  echo "recv_db = $&wm"
  let w = vector(2)
  let w[0] = $pk_refm10
  let w[1] = $pk_refp10
  let wm = vecmax(w)
  echo "ref_db = $&wm"
  let w = vector(2)
  let w[0] = $pk_vbnim10
  let w[1] = $pk_vbnip10
  let wm = vecmax(w)
  echo "vbni_db = $&wm"
  let w = vector(2)
  let w[0] = $pk_feedm10
  let w[1] = $pk_feedp10
  let wm = vecmax(w)
  echo "feed_db = $&wm"
  let w = vector(2)
  let w[0] = $pk_e1m10
  let w[1] = $pk_e1p10
  let wm = vecmax(w)
  echo "e1_db = $&wm"
end
.endc
.end
