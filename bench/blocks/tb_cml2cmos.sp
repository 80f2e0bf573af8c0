tb_cml2cmos: giquart cml2cmos with clk_buf loads, duty, skew, delay, current and supply sensitivity
* The interpolator stand-in: a differential trapezoid at 500 MHz, single-ended vs to vs-0.4 V (0.8 Vppd,
* common mode vs-0.2 V), 330 ps 0-100 % edges (about 200 ps 20-80 %), through 1 kohm per side (the
* interpolator's load resistors), with 30 um of wire (4.5 fF) a side, the first cut's estimate (the drawn
* rotator's extraction is judged by the row benches).
* Loads: as ROT2 of giquart_afe (rx/giquart_afe.sp), the rotator whose outputs carry the most: CK and CKB
* each drive one clk_buf and 50 um of wire (7.5 fF), their sampler clocks (E1's on CK, E3's on CKB), each
* with a StrongARM clock (gates of an nfet W=4 and two pfet W=2, L=0.15) and 100 um of wire; behind E1's
* clock the two RCK trees' clk_buf, each with eight TSPC clock inputs (8 x nfet W=1 + pfet W=1 + nfet W=1,
* L=0.15) and 100 um of wire; behind E3's the RCKB tree's clk_buf with five, and E3's three balancing gates
* (cmos_inv inputs: pfet W=1, nfet W=0.5). (Until this revision CK and CKB each drove three clk_buf, a load
* no rotator has.)
* Three copies of the whole bench run side by side, at vdd, vdd+20 mV and vdd-20 mV (steady supplies; the
* source levels follow each supply as the interpolator's would), for the delay's supply sensitivity.
* Converter, buffers and loads have separate supplies so that each current is measured alone.
.include rx/cml2cmos.sp
.param per=2n tedge=330p

.subckt harness vc vb vsp vs=1.8
* vc: cml2cmos supply; vb: clk_buf supply; vsp: interpolator and load supply (all at vs)
Vinp sp 0 pulse({vs-0.4} {vs} 0.5n {tedge} {tedge} {per/2-tedge} {per})
Vinn sn 0 pulse({vs} {vs-0.4} 0.5n {tedge} {tedge} {per/2-tedge} {per})
Rsp sp inp0 1k
Rsn sn inn0 1k
* 0 V probes: charge drawn by the converter's inputs
Vqp inp0 inp 0
Vqn inn0 inn 0
Cwinp inp 0 4.5f
Cwinn inn 0 4.5f
* No IB: the converter's replica sets its own bias, so it takes no bias current and has no IB pin.
Xc inp inn ck ckb vc 0 cml2cmos
* 50 um of wire on CK and on CKB
Cwck ck 0 7.5f
Cwckb ckb 0 7.5f
* CK side: E1's sampler clock, and behind it the RCK0 and RCK1 trees
Xb1 ck y1 vb 0 clk_buf
Xb2 y1 y2 vb 0 clk_buf
Xb3 y1 y3 vb 0 clk_buf
* CKB side: E3's sampler clock, and behind it the RCKB tree and three balancing gates
Xb4 ckb y4 vb 0 clk_buf
Xb5 y4 y5 vb 0 clk_buf
XMg4n 0 y4 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg4p vsp y4 vsp vsp sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sampler loads (y1, y4)
XMs1 0 y1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1p vsp y1 vsp vsp sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwy1 y1 0 15f
XMs4 0 y4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs4p vsp y4 vsp vsp sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwy4 y4 0 15f
* TSPC clock gates: RCK0 (y2) and RCK1 (y3) eight flops each, RCKB (y5) five
XMt2n 0 y2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2p vsp y2 vsp vsp sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwy2 y2 0 15f
XMt3n 0 y3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3p vsp y3 vsp vsp sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwy3 y3 0 15f
XMt5n 0 y5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5p vsp y5 vsp vsp sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwy5 y5 0 15f
.ends harness

Vc0 vc0 0 {vdd}
Vb0 vb0 0 {vdd}
Vs0 vs0 0 {vdd}
Xh0 vc0 vb0 vs0 harness vs={vdd}
Vcp vcp 0 {vdd+0.02}
Vbp vbp 0 {vdd+0.02}
Vsp vspp 0 {vdd+0.02}
Xhp vcp vbp vspp harness vs={vdd+0.02}
Vcm vcm 0 {vdd-0.02}
Vbm vbm 0 {vdd-0.02}
Vsm vsmm 0 {vdd-0.02}
Xhm vcm vbm vsmm harness vs={vdd-0.02}

.tran 1p 62n 0 2p
.param t0=50n
* --- nominal copy: input crossing, CK / CKB at the converter, the sampler buffers' outputs y1 (CK), y4 (CKB)
.meas tran tin when v(xh0.inp)=v(xh0.inn) rise=1 td={t0}
.meas tran tinf when v(xh0.inp)=v(xh0.inn) fall=1 td={t0}
.meas tran tckr when v(xh0.ck)={vdd/2} rise=1 td={t0}
.meas tran tckf when v(xh0.ck)={vdd/2} fall=1 td={t0}
.meas tran tckr2 when v(xh0.ck)={vdd/2} rise=2 td={t0}
.meas tran tckbr when v(xh0.ckb)={vdd/2} rise=1 td={t0}
.meas tran tckbf when v(xh0.ckb)={vdd/2} fall=1 td={t0}
.meas tran ty1r when v(xh0.y1)={vdd/2} rise=1 td={t0}
.meas tran ty1f when v(xh0.y1)={vdd/2} fall=1 td={t0}
.meas tran ty4r when v(xh0.y4)={vdd/2} rise=1 td={t0}
.meas tran ty4f when v(xh0.y4)={vdd/2} fall=1 td={t0}
.meas tran period param='tckr2-tckr'
.meas tran duty_ck_pct param='100*((tckf>tckr)?(tckf-tckr):(tckf-tckr+per))/per'
.meas tran duty_ckb_pct param='100*((tckbf>tckbr)?(tckbf-tckbr):(tckbf-tckbr+per))/per'
.meas tran duty_y1_pct param='100*((ty1f>ty1r)?(ty1f-ty1r):(ty1f-ty1r+per))/per'
.meas tran duty_y4_pct param='100*((ty4f>ty4r)?(ty4f-ty4r):(ty4f-ty4r+per))/per'
.meas tran skew_ck_ps param='1e12*(((tckbr>tckr)?(tckbr-tckr):(tckbr-tckr+per))-per/2)'
.meas tran skew_y_ps param='1e12*(((ty4r>ty1r)?(ty4r-ty1r):(ty4r-ty1r+per))-per/2)'
.meas tran dly_c2c_r_ps param='1e12*((tckr>tin)?(tckr-tin):(tckr-tin+per))'
.meas tran dly_c2c_f_ps param='1e12*((tckf>tinf)?(tckf-tinf):(tckf-tinf+per))'
.meas tran dly_r_ps param='1e12*((ty1r>tin)?(ty1r-tin):(ty1r-tin+per))'
.meas tran dly_f_ps param='1e12*((ty1f>tinf)?(ty1f-tinf):(ty1f-tinf+per))'
.meas tran dly_ps param='(dly_r_ps+dly_f_ps)/2'
* CK edges at the converter's output (20-80 %)
.meas tran tr_ck_raw trig v(xh0.ck) val={0.2*vdd} rise=1 td={t0} targ v(xh0.ck) val={0.8*vdd} rise=1 td={t0}
.meas tran tr_ck_ps param='1e12*((tr_ck_raw>0)?tr_ck_raw:(tr_ck_raw+per))'
.meas tran tf_ck_raw trig v(xh0.ck) val={0.8*vdd} fall=1 td={t0} targ v(xh0.ck) val={0.2*vdd} fall=1 td={t0}
.meas tran tf_ck_ps param='1e12*((tf_ck_raw>0)?tf_ck_raw:(tf_ck_raw+per))'
* currents, averaged over six periods
.meas tran ic0 avg i(Vc0) from={t0} to=62n
.meas tran ib0 avg i(Vb0) from={t0} to=62n
.meas tran i_c2c_ua param='-1e6*ic0'
.meas tran i_clkbuf_each_ua param='-1e6*ib0/5'
* input: charge into INP over one rising half period, over its swing: capacitance seen by the interpolator
.meas tran qinp integ i(v.xh0.vqp) from={t0+0.5n-0.1n} to={t0+1.5n-0.1n}
.meas tran vinp_hi max v(xh0.inp) from={t0} to={t0+2n}
.meas tran vinp_lo min v(xh0.inp) from={t0} to={t0+2n}
.meas tran cin_c2c_ff param='1e15*qinp/(vinp_hi-vinp_lo)-4.5'
* --- vdd+20m and vdd-20m copies: delay to y1
.meas tran tinp when v(xhp.inp)=v(xhp.inn) rise=1 td={t0}
.meas tran tinfp when v(xhp.inp)=v(xhp.inn) fall=1 td={t0}
.meas tran ty1rp when v(xhp.y1)={vdd/2+0.01} rise=1 td={t0}
.meas tran ty1fp when v(xhp.y1)={vdd/2+0.01} fall=1 td={t0}
.meas tran tinm when v(xhm.inp)=v(xhm.inn) rise=1 td={t0}
.meas tran tinfm when v(xhm.inp)=v(xhm.inn) fall=1 td={t0}
.meas tran ty1rm when v(xhm.y1)={vdd/2-0.01} rise=1 td={t0}
.meas tran ty1fm when v(xhm.y1)={vdd/2-0.01} fall=1 td={t0}
.meas tran dly_p_ps param='1e12*(((ty1rp>tinp)?(ty1rp-tinp):(ty1rp-tinp+per))+((ty1fp>tinfp)?(ty1fp-tinfp):(ty1fp-tinfp+per)))/2'
.meas tran dly_m_ps param='1e12*(((ty1rm>tinm)?(ty1rm-tinm):(ty1rm-tinm+per))+((ty1fm>tinfm)?(ty1fm-tinfm):(ty1fm-tinfm+per)))/2'
.meas tran sens_ps_per_mv param='(dly_m_ps-dly_p_ps)/40'
.end
