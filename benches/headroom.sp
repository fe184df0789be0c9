* headroom: least Vds - Vdsat over a fixed list of devices, at zero input and the four
* full-scale input corners (rqm_core awake, enables from kit tie cells).
* The list holds every device of the four analog blocks but the named switches, clamps,
* enable inverters and dummies, and rqm_bias's XNIB, a MOS in triode by design (vbni's level)
* (tests/test_headroom_list.py holds it to the netlists). A
* device missing from the netlist is an ngspice error and voids the run; a device in triode
* gives a negative margin, which fails the row. Prints sat_margin_mv and the worst device.
* The squarer's devices are measured on replica fingers driven from its nets (the core is
* simulated extracted, one renumbered device a finger; scripts/headroom_list.py says how).
.include ip/rqm_core.sp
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
xdut IX IY IBIAS IOUT hi lo hi hi VDDA 0 rqm_core
xcl IOUT 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrt IOUT tm 0 sky130_fd_pr__res_high_po w=1.41 l=20.45
vterm tm vr 0
* Replica fingers of the drawn squarer's devices, driven from its nets (typed out by
* scripts/headroom_list.py from ip/rqm_squarer.sp)
er_d r_d 0 xdut.d 0 1
er_m r_m 0 xdut.xsq.m 0 1
er_c1 r_c1 0 xdut.c1 0 1
er_a1 r_a1 0 xdut.a1 0 1
er_b1 r_b1 0 xdut.b1 0 1
er_c2 r_c2 0 xdut.c2 0 1
er_a2 r_a2 0 xdut.a2 0 1
er_b2 r_b2 0 xdut.b2 0 1
xr_xtn1 r_d r_d r_m 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn2 r_m r_m 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn3 r_c1 r_d r_a1 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn4 r_a1 r_a1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn5 r_c1 r_d r_b1 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn6 r_b1 r_b1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn7 r_c2 r_d r_a2 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn8 r_a2 r_a2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn9 r_c2 r_d r_b2 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xr_xtn10 r_b2 r_b2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
.control
set num_threads=1
* The device list below is typed out by scripts/headroom_list.py from the block
* netlists; the head and tail of this deck are hand-written (benches/headroom.sp.*).
set devs = ( xdut.xbias.xnrc1.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnrc2.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnr1.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnr2.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xns.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnsc.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xpc.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpr.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpf1.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpf2.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb1.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb2.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb3.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb4.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb5.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb6.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xpb7.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xnb1.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb3.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb4.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb5.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb6.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xnb7.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xpbc.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xbias.xnc.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xpn.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xnn.msky130_fd_pr__nfet_01v8
+ xdut.xbias.xpi.msky130_fd_pr__pfet_01v8
+ xdut.xbias.xnic.msky130_fd_pr__nfet_01v8
+ xdut.xin.xpx1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpx2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpx3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpx4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrxc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xrxa.msky130_fd_pr__nfet_01v8
+ xdut.xin.xrxb.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa1c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa1a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa1b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa2c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa2a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxa2b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxfc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcxf.msky130_fd_pr__nfet_01v8
+ xdut.xin.xfx1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfx2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfx3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfx4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xdfxc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xdfx.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb1c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb1a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb1b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb2c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb2a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfxb2b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xpy1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpy2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpy3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xpy4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xryc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xrya.msky130_fd_pr__nfet_01v8
+ xdut.xin.xryb.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcya1c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcya1a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcya1b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcyb2c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcyb2a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcyb2b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcyfc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcyf.msky130_fd_pr__nfet_01v8
+ xdut.xin.xfy1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfy2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfy3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xfy4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xdfyc.msky130_fd_pr__nfet_01v8
+ xdut.xin.xdfy.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfyb1c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfyb1a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfyb1b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfya2c.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfya2a.msky130_fd_pr__nfet_01v8
+ xdut.xin.xcfya2b.msky130_fd_pr__nfet_01v8
+ xdut.xin.xra1_1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_5.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_6.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_7.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra1_8.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_5.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_6.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_7.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb1_8.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_5.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_6.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_7.msky130_fd_pr__pfet_01v8
+ xdut.xin.xra2_8.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_1.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_2.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_3.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_4.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_5.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_6.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_7.msky130_fd_pr__pfet_01v8
+ xdut.xin.xrb2_8.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_1.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_2.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_3.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_4.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_5.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_6.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs1_7.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_1.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_2.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_3.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_4.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_5.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_6.msky130_fd_pr__pfet_01v8
+ xdut.xout.xs2_7.msky130_fd_pr__pfet_01v8
+ xdut.xout.xmc1.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xout.xmc2.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xout.xme1c.msky130_fd_pr__nfet_01v8
+ xdut.xout.xme1.msky130_fd_pr__nfet_01v8
+ xdut.xout.xmo1c.msky130_fd_pr__nfet_01v8
+ xdut.xout.xmo1.msky130_fd_pr__nfet_01v8
+ xr_xtn1.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn2.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn3.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn4.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn5.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn6.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn7.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn8.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn9.msky130_fd_pr__nfet_01v8_lvt
+ xr_xtn10.msky130_fd_pr__nfet_01v8_lvt )
set bestv = 1e9
set worst = none
set pt = none
set xs = ( 0 10u 10u -10u -10u )
set ys = ( 0 10u -10u 10u -10u )
foreach n 1 2 3 4 5
  alter iix dc = $xs[$n]
  alter iiy dc = $ys[$n]
  set xy = "$xs[$n]:$ys[$n]"
  op
  foreach dev $devs
    let mg = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
    if mg < $bestv
      set bestv = $&mg
      set worst = $dev
      set pt = $xy
    end
  end
end
let sat_margin_mv = $bestv*1000
echo "sat_margin_mv = $&sat_margin_mv"
echo "worst device $worst at (Ix:Iy) = $pt"
.endc
.end
