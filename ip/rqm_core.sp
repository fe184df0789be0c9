* rqm_core: the analog macro, rqm_bias + rqm_input + rqm_squarer + rqm_output.
* Hand-written. Ports: IX IY (current inputs, +-10 uA), IBIAS (10 uA reference in), IOUT
* (current out, +-5 uA), en_bias en_fast en_in en_out (VDDD-level enables from rqm_seq or,
* in the static benches, from kit tie cells), VDDA, VSSA.
* The wire loads below are estimates for the nets that run between the other blocks (about
* 100 um of metal 2 at ~0.15 fF/um plus vias), marked as such. The squarer's nets (d, a1 b1
* a2 b2, c1 c2) carry none here: the configuration simulates the drawn core extracted, whose
* own wiring is 133..251 fF a net (signoff, rqm_squarer.wiring_fF 827 fF in all); the short
* runs from its ports to the neighbouring blocks are not drawn.

.subckt rqm_core IX IY IBIAS IOUT en_bias en_fast en_in en_out VDDA VSSA
xbias IBIAS en_bias en_fast d vbp vbc vbnc vbni VDDA VSSA rqm_bias
xin IX IY a1 b1 a2 b2 vbp vbni en_in VDDA VSSA rqm_input
xsq d a1 b1 a2 b2 c1 c2 VSSA rqm_squarer
xout c1 c2 IOUT vbp vbc vbnc en_out VDDA VSSA rqm_output
* estimated wire loads (not devices): block-to-block nets outside the squarer
Cw_vbp vbp VSSA 60f
Cw_vbc vbc VSSA 15f
Cw_vbnc vbnc VSSA 15f
Cw_vbni vbni VSSA 15f
Cw_iout IOUT VSSA 20f
.ends rqm_core
