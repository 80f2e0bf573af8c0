tb_bias: bias output currents into their real loads, and compliance, at the corner
* IBIAS from bench/parts/ibias.sp (50 uA ideal with 200 kohm and 1 pF across: IBIAS receives about 46.5 uA
* at tt, since the diode sits near 0.7 V). Loads as in the lane: IBIN into rx_inbuf's unit diode
* (nfet_01v8 w=4 l=0.5), IBR0..IBR2 each into a rotator's IB (four such diodes in parallel). IBR3 goes into a
* voltage source Vc (ideal, 0 ohm) swept over the interface's compliance range 0.5 .. 1.2 V; the same current
* into four unit diodes is what IBR0 shows.
* Printed (uA): the current the IBIAS diode really takes (iref_ua), each output, and the ratio of each output
* to its ideal multiple of iref (ratio_*), which is the mirror's own error; IBR3 at 0.5, 0.8 and 1.2 V.
.include bench/parts/ibias.sp
Vdd vdd 0 {vdd}
Xsrc ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
Vmi ibin ibin_d 0
Vm0 ibr0 ibr0_d 0
Vm1 ibr1 ibr1_d 0
Vm2 ibr2 ibr2_d 0
Xdi ibin_d ibin_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd0 ibr0_d ibr0_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd1 ibr1_d ibr1_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd2 ibr2_d ibr2_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vc ibr3 0 DC 0.8
.control
set noaskquit
op
let iref_ua = 1e6*(50e-6 - v(ibias)/200e3)
let ibin_ua = 1e6*i(vmi)
let ibr0_ua = 1e6*i(vm0)
let ibr1_ua = 1e6*i(vm1)
let ibr2_ua = 1e6*i(vm2)
let ratio_ibin = ibin_ua/iref_ua
let ratio_ibr0 = ibr0_ua/(4*iref_ua)
let v_ibin = v(ibin)
let v_ibr0 = v(ibr0)
let v_ibias = v(ibias)
let idd_bias_ua = -1e6*i(vdd)
let v_pg = v(xbias.pg)
print v_pg
print iref_ua ibin_ua ibr0_ua ibr1_ua ibr2_ua ratio_ibin ratio_ibr0 v_ibias v_ibin v_ibr0 idd_bias_ua
dc vc 0.5 1.2 0.05
let ic = 1e6*i(vc)
meas dc ibr3_at_0v5_ua find ic at=0.5
meas dc ibr3_at_0v8_ua find ic at=0.8
meas dc ibr3_at_1v2_ua find ic at=1.2
.endc
.end
