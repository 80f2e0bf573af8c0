tb_clk_buf: giquart clk_buf alone, three loads (sampler, eight TSPC clocks, the 80 fF budget)
* Each buffer is driven by a kit inverter (nfet W=2, pfet W=4, L=0.15: the size of cml2cmos's output stage)
* fed from an ideal 500 MHz pulse with 60 ps edges through 500 ohm, so A sees real CMOS edges.
* Each buffer has its own supply source so its current is measured alone; the loads' own supplies are vdd.
.param per=2n
Vdd vdd 0 {vdd}
Vb1 vb1 0 {vdd}
Vb2 vb2 0 {vdd}
Vb3 vb3 0 {vdd}
Vin src 0 pulse(0 {vdd} 0.2n 60p 60p {per/2-60p} {per})
Rsrc src g 500
* driver inverters (stand in for cml2cmos's output stage); output inverted, so A rises when src falls
XMdn1 a1d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1 a1d g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn2 a2d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 a2d g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn3 a3d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp3 a3d g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0 V probes for the charge drawn by A (input capacitance)
Vs1 a1d a1 0
Vs2 a2d a2 0
Vs3 a3d a3 0
* 50 um of met1/met2 from the driver to each buffer (cml2cmos's CK wire), 0.15 fF/um
Cwa1 a1 0 7.5f
Cwa2 a2 0 7.5f
Cwa3 a3 0 7.5f
X1 a1 y1 vb1 0 clk_buf
X2 a2 y2 vb2 0 clk_buf
X3 a3 y3 vb3 0 clk_buf
* load 1: one StrongARM sampler clock: gates of its nfet W=4 L=0.15 tail and two pfet W=2 L=0.15 precharge
* devices (drains and sources on their rails), plus 100 um of wire (15 fF)
XMl1t n1t y1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vl1t n1t 0 0
XMl1p1 vdd y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1p2 vdd y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwy1 y1 0 15f
* load 2: eight TSPC clock inputs, each nfet W=1 + pfet W=1 + nfet W=1 (L=0.15), plus 100 um of wire
XMl2n1 0 y2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2p1 vdd y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwy2 y2 0 15f
* load 3: the 80 fF budget of docs/interfaces.md as a plain capacitor (65 fF of inputs + 100 um of wire)
Cl3 y3 0 65f
Cwy3 y3 0 15f

.tran 1p 24n 0 1p
* window: 10 periods from 4 ns; A rises at src's falling edge (0.2n+1n+...)
.meas tran t1 param='4n'
.meas tran t2 param='24n'
* load 1 (sampler)
.meas tran tpr_smp trig v(a1) val={vdd/2} rise=3 targ v(y1) val={vdd/2} rise=3
.meas tran tpf_smp trig v(a1) val={vdd/2} fall=4 targ v(y1) val={vdd/2} fall=4
.meas tran tr_smp trig v(y1) val={0.2*vdd} rise=3 targ v(y1) val={0.8*vdd} rise=3
.meas tran tf_smp trig v(y1) val={0.8*vdd} fall=3 targ v(y1) val={0.2*vdd} fall=3
.meas tran hin_smp trig v(a1) val={vdd/2} rise=3 targ v(a1) val={vdd/2} fall=4
.meas tran hout_smp trig v(y1) val={vdd/2} rise=3 targ v(y1) val={vdd/2} fall=4
.meas tran dutydist_smp param='hin_smp-hout_smp'
.meas tran iavg_smp avg i(Vb1) from=4n to=24n
.meas tran i_smp param='-iavg_smp'
.meas tran q_in1 integ i(Vs1) from=1.15n to=1.75n
.meas tran cin_fF param='(q_in1/vdd-7.5f)*1e15'
* load 2 (8 TSPC)
.meas tran tpr_tspc trig v(a2) val={vdd/2} rise=3 targ v(y2) val={vdd/2} rise=3
.meas tran tpf_tspc trig v(a2) val={vdd/2} fall=4 targ v(y2) val={vdd/2} fall=4
.meas tran tr_tspc trig v(y2) val={0.2*vdd} rise=3 targ v(y2) val={0.8*vdd} rise=3
.meas tran tf_tspc trig v(y2) val={0.8*vdd} fall=3 targ v(y2) val={0.2*vdd} fall=3
.meas tran hin_tspc trig v(a2) val={vdd/2} rise=3 targ v(a2) val={vdd/2} fall=4
.meas tran hout_tspc trig v(y2) val={vdd/2} rise=3 targ v(y2) val={vdd/2} fall=4
.meas tran dutydist_tspc param='hin_tspc-hout_tspc'
.meas tran iavg_tspc avg i(Vb2) from=4n to=24n
.meas tran i_tspc param='-iavg_tspc'
* load 3 (80 fF)
.meas tran tpr_80f trig v(a3) val={vdd/2} rise=3 targ v(y3) val={vdd/2} rise=3
.meas tran tpf_80f trig v(a3) val={vdd/2} fall=4 targ v(y3) val={vdd/2} fall=4
.meas tran tr_80f trig v(y3) val={0.2*vdd} rise=3 targ v(y3) val={0.8*vdd} rise=3
.meas tran tf_80f trig v(y3) val={0.8*vdd} fall=3 targ v(y3) val={0.2*vdd} fall=3
.meas tran hin_80f trig v(a3) val={vdd/2} rise=3 targ v(a3) val={vdd/2} fall=4
.meas tran hout_80f trig v(y3) val={vdd/2} rise=3 targ v(y3) val={vdd/2} fall=4
.meas tran dutydist_80f param='hin_80f-hout_80f'
.meas tran iavg_80f avg i(Vb3) from=4n to=24n
.meas tran i_80f param='-iavg_80f'
.end
