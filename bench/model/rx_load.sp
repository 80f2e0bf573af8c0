model rx_load: the receiver's differential input impedance at the pads (rx_term, rx_inbuf and its loads), .ac
* A deck of the model bench (bench/model.tcl runs it after the corner's header and netlist, in its run folder).
* Read by model/channel.py (read_load): the load that the channel's Network sees, so that the pads' pulse can
* be had at any bit period from S-parameters alone (bench/model/channel_eye.py, and the model bench's check
* of that pulse against the front-end transient's at 2 Gb/s).
*
* Circuit: the receiving side of bench/model/frontend.sp, as the front-end run has it: rx_term on the pads
* (VTT decoupled and on its 2/3 VDD divider), rx_inbuf with IB from the bias block fed by bench/parts/ibias.sp (50 uA, 200 kohm,
* 1 pF), IBR0..IBR3 each into three w=2 l=0.5 diodes, 30 fF of wire a side on its outputs and the eight real
* sa_sampler cells with 6.5 fF on each Q and QB. The pads' 200 fF of pad and ESD are the channel's
* (bench/parts/channel.sp), not this load's. The pads are driven by two ideal sources at the transmitter's
* common mode (1.2 V; rx_term's 40 kohm divider on VTT does not move them), AC +0.5 and -0.5 (1 V differential).
* The samplers' clocks are held low (precharge), so the op is a single, unlatched state; in the front-end
* transient they evaluate half the time, which reaches the pads only through rx_inbuf's gate-drain
* capacitance (Miller) and is left out here.
* Written: rx_load.txt (frequency, zd real and imaginary): zd = V(rxp, rxn) / I into rxp, 20 points a
* decade from 1 MHz to 50 GHz. Printed: zd_dc_ohm (1 MHz), zd_1g_re_ohm, zd_1g_im_ohm, zd_5g_re_ohm,
* zd_5g_im_ohm (the real and imaginary parts at 1 and 5 GHz).
* Solver: SPARSE (an .op and an .ac; a few CPU seconds).
.include bench/parts/ibias.sp

Vdd vdd 0 {vdd}
Vp rxp 0 DC 1.2 AC 0.5 0
Vn rxn 0 DC 1.2 AC 0.5 180
Xterm rxp rxn vtt vdd 0 rx_term
Xinbuf rxp rxn sp sn ibin vdd 0 rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwsp sp 0 30f
Cwsn sn 0 30f
Xs0 sp sn 0 q0 qb0 vdd 0 sa_sampler
Xs1 sp sn 0 q1 qb1 vdd 0 sa_sampler
Xs2 sp sn 0 q2 qb2 vdd 0 sa_sampler
Xs3 sp sn 0 q3 qb3 vdd 0 sa_sampler
Xs4 sp sn 0 q4 qb4 vdd 0 sa_sampler
Xs5 sp sn 0 q5 qb5 vdd 0 sa_sampler
Xs6 sp sn 0 q6 qb6 vdd 0 sa_sampler
Xs7 sp sn 0 q7 qb7 vdd 0 sa_sampler
Cwq0 q0 0 6.5f
Cwq1 q1 0 6.5f
Cwq2 q2 0 6.5f
Cwq3 q3 0 6.5f
Cwq4 q4 0 6.5f
Cwq5 q5 0 6.5f
Cwq6 q6 0 6.5f
Cwq7 q7 0 6.5f
Cwqb0 qb0 0 6.5f
Cwqb1 qb1 0 6.5f
Cwqb2 qb2 0 6.5f
Cwqb3 qb3 0 6.5f
Cwqb4 qb4 0 6.5f
Cwqb5 qb5 0 6.5f
Cwqb6 qb6 0 6.5f
Cwqb7 qb7 0 6.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 50g
let zd = (v(rxp) - v(rxn)) / (0.5 * (i(vn) - i(vp)))
wrdata rx_load.txt zd
let zre = real(zd)
let zim = imag(zd)
meas ac zdc_re find zre at=1meg
meas ac z1_re find zre at=1g
meas ac z1_im find zim at=1g
meas ac z5_re find zre at=5g
meas ac z5_im find zim at=5g
let zd_dc_ohm = zdc_re
let zd_1g_re_ohm = z1_re
let zd_1g_im_ohm = z1_im
let zd_5g_re_ohm = z5_re
let zd_5g_im_ohm = z5_im
print zd_dc_ohm zd_1g_re_ohm zd_1g_im_ohm zd_5g_re_ohm zd_5g_im_ohm
quit
.endc
