* rqm_core: the analog macro, rqm_bias + rqm_input + rqm_squarer + rqm_output.
* Hand-written. Ports: IX IY (current inputs, +-10 uA), IBIAS (10 uA reference in), IOUT
* (current out, +-5 uA), en_bias en_fast en_in en_out (VDDD-level enables from rqm_seq or,
* in the static benches, from kit tie cells), VDDA, VSSA.
* The wire loads below are estimates for the nets that run between blocks (about 100 um of
* metal 2 at ~0.15 fF/um plus vias), marked as such; the drawn squarer will replace its own.

.subckt rqm_core IX IY IBIAS IOUT en_bias en_fast en_in en_out VDDA VSSA
xbias IBIAS en_bias en_fast d vbp vbc vbnc vbni VDDA VSSA rqm_bias
xin IX IY a1 b1 a2 b2 vbp vbni en_in VDDA VSSA rqm_input
xsq d a1 b1 a2 b2 c1 c2 VSSA rqm_squarer
xout c1 c2 IOUT vbp vbc vbnc en_out VDDA VSSA rqm_output
* estimated wire loads (not devices): block-to-block nets
Cw_d d VSSA 20f
Cw_a1 a1 VSSA 15f
Cw_b1 b1 VSSA 15f
Cw_a2 a2 VSSA 15f
Cw_b2 b2 VSSA 15f
Cw_c1 c1 VSSA 15f
Cw_c2 c2 VSSA 15f
Cw_vbp vbp VSSA 60f
Cw_vbc vbc VSSA 15f
Cw_vbnc vbnc VSSA 15f
Cw_vbni vbni VSSA 15f
Cw_iout IOUT VSSA 20f
Cw_ix IX VSSA 10f
Cw_iy IY VSSA 10f
.ends rqm_core
