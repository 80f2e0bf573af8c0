tb_rx_vtt: rx_term's common mode with the far-end transmitter off, its impedances and its divider current
* What it runs, at the corner signoff gives (one corner a run):
*  - three copies of the input: a far-end transmitter through the channel (bench/parts/channel.sp: 4 cm
*    ladder, 200 fF of pad and ESD at each end) into rx_term and rx_inbuf (its input gates are the pads'
*    load; own 50 uA into IB, 30 fF on each output). The transmitter (txoff below, a bench part, not IP): each
*    side an ideal 1010 pattern at 2 Gb/s from 1 ns to 19.53 ns (PWL, 30 ps edges, open-circuit sides at
*    CM +- 0.3625 V; no edges after it, so that the steps can grow) through a source resistance of 50 ohm that
*    rises, from t = 20 ns, exponentially to 1 Gohm over 1 ns (a driver disabled: its outputs become high
*    impedance with 1 nA of leakage at 1 V), and stays off to 12 us. The copies differ in
*    the transmitter's common mode before it turns off: 1.0, 1.2 (the bench transmitter's) and 1.4 V, the ends
*    of the range the datasheet states.
*  - an .op and .ac copy of rx_term alone, pads open: the pads' own level (rx_term's divider alone), the
*    divider's current from its own VDD source, and at 1 Hz and 1 GHz the differential impedance (an AC
*    current into RXP and out of RXN) and the common-mode impedance (an AC current split equally into both
*    pads; 1 Hz stands for DC: the termination's MIM caps put its pole near 1 MHz).
* Printed:
*  - pad_off_v, vtt_off_v: RXP and VTT of the 1.2 V copy at 12 us (the transmitter off for 12 us, about
*    twenty of the input's time constants); pad_off_rxn_v likewise; pad_off_op_v: RXP of the .op copy.
*  - cm_on_shift_cm10_mv, _cm12_, _cm14_: the pads' mean common mode over 10..20 ns (transmitter on) less
*    that transmitter's common mode: what the divider moves while the transmitter drives.
*  - settle_cm10_us, settle_cm12_us, settle_cm14_us: from the transmitter's turn-off (20 ns) to the last
*    time either pad of that copy is more than 1 mV from its own level at 12 us; settle_us, the worst of the
*    three.
*  - zdiff_dc_ohm, zdiff_1g_re_ohm, zdiff_1g_im_ohm: rx_term's differential impedance (pads to pad); zcm_dc_kohm,
*    zcm_1g_ohm (magnitude): its common-mode impedance, both pads together to VSS.
*  - idd_div_ua: the current rx_term draws from VDD (its divider).
*  - r_generic_5x1_ohm: a 5 um wide, 1 um long res_generic_po (rx_term's pad resistor's device) with 1 V across
*    it, .op: the body alone (48.2 ohm/sq x 1 / 4.944 at tt) shows that this kit's model adds no heads to it.
* Solver: KLU, gear, at most 5 ns a step (the data's edges are the sources' breakpoints).
.include bench/parts/channel.sp

Vdd vdd 0 {vdd}

.subckt txoff TXP TXN cm=1.2 toff=20n
Vp sp 0 PWL(
+ 0.00n {cm-0.3625} 1.00n {cm-0.3625} 1.03n {cm+0.3625} 1.50n {cm+0.3625} 1.53n {cm-0.3625} 2.00n {cm-0.3625}
+ 2.03n {cm+0.3625} 2.50n {cm+0.3625} 2.53n {cm-0.3625} 3.00n {cm-0.3625} 3.03n {cm+0.3625} 3.50n {cm+0.3625}
+ 3.53n {cm-0.3625} 4.00n {cm-0.3625} 4.03n {cm+0.3625} 4.50n {cm+0.3625} 4.53n {cm-0.3625} 5.00n {cm-0.3625}
+ 5.03n {cm+0.3625} 5.50n {cm+0.3625} 5.53n {cm-0.3625} 6.00n {cm-0.3625} 6.03n {cm+0.3625} 6.50n {cm+0.3625}
+ 6.53n {cm-0.3625} 7.00n {cm-0.3625} 7.03n {cm+0.3625} 7.50n {cm+0.3625} 7.53n {cm-0.3625} 8.00n {cm-0.3625}
+ 8.03n {cm+0.3625} 8.50n {cm+0.3625} 8.53n {cm-0.3625} 9.00n {cm-0.3625} 9.03n {cm+0.3625} 9.50n {cm+0.3625}
+ 9.53n {cm-0.3625} 10.00n {cm-0.3625} 10.03n {cm+0.3625} 10.50n {cm+0.3625} 10.53n {cm-0.3625} 11.00n {cm-0.3625}
+ 11.03n {cm+0.3625} 11.50n {cm+0.3625} 11.53n {cm-0.3625} 12.00n {cm-0.3625} 12.03n {cm+0.3625} 12.50n {cm+0.3625}
+ 12.53n {cm-0.3625} 13.00n {cm-0.3625} 13.03n {cm+0.3625} 13.50n {cm+0.3625} 13.53n {cm-0.3625} 14.00n {cm-0.3625}
+ 14.03n {cm+0.3625} 14.50n {cm+0.3625} 14.53n {cm-0.3625} 15.00n {cm-0.3625} 15.03n {cm+0.3625} 15.50n {cm+0.3625}
+ 15.53n {cm-0.3625} 16.00n {cm-0.3625} 16.03n {cm+0.3625} 16.50n {cm+0.3625} 16.53n {cm-0.3625} 17.00n {cm-0.3625}
+ 17.03n {cm+0.3625} 17.50n {cm+0.3625} 17.53n {cm-0.3625} 18.00n {cm-0.3625} 18.03n {cm+0.3625} 18.50n {cm+0.3625}
+ 18.53n {cm-0.3625} 19.00n {cm-0.3625} 19.03n {cm+0.3625} 19.50n {cm+0.3625} 19.53n {cm-0.3625} )
Vn sn 0 PWL(
+ 0.00n {cm+0.3625} 1.00n {cm+0.3625} 1.03n {cm-0.3625} 1.50n {cm-0.3625} 1.53n {cm+0.3625} 2.00n {cm+0.3625}
+ 2.03n {cm-0.3625} 2.50n {cm-0.3625} 2.53n {cm+0.3625} 3.00n {cm+0.3625} 3.03n {cm-0.3625} 3.50n {cm-0.3625}
+ 3.53n {cm+0.3625} 4.00n {cm+0.3625} 4.03n {cm-0.3625} 4.50n {cm-0.3625} 4.53n {cm+0.3625} 5.00n {cm+0.3625}
+ 5.03n {cm-0.3625} 5.50n {cm-0.3625} 5.53n {cm+0.3625} 6.00n {cm+0.3625} 6.03n {cm-0.3625} 6.50n {cm-0.3625}
+ 6.53n {cm+0.3625} 7.00n {cm+0.3625} 7.03n {cm-0.3625} 7.50n {cm-0.3625} 7.53n {cm+0.3625} 8.00n {cm+0.3625}
+ 8.03n {cm-0.3625} 8.50n {cm-0.3625} 8.53n {cm+0.3625} 9.00n {cm+0.3625} 9.03n {cm-0.3625} 9.50n {cm-0.3625}
+ 9.53n {cm+0.3625} 10.00n {cm+0.3625} 10.03n {cm-0.3625} 10.50n {cm-0.3625} 10.53n {cm+0.3625} 11.00n {cm+0.3625}
+ 11.03n {cm-0.3625} 11.50n {cm-0.3625} 11.53n {cm+0.3625} 12.00n {cm+0.3625} 12.03n {cm-0.3625} 12.50n {cm-0.3625}
+ 12.53n {cm+0.3625} 13.00n {cm+0.3625} 13.03n {cm-0.3625} 13.50n {cm-0.3625} 13.53n {cm+0.3625} 14.00n {cm+0.3625}
+ 14.03n {cm-0.3625} 14.50n {cm-0.3625} 14.53n {cm+0.3625} 15.00n {cm+0.3625} 15.03n {cm-0.3625} 15.50n {cm-0.3625}
+ 15.53n {cm+0.3625} 16.00n {cm+0.3625} 16.03n {cm-0.3625} 16.50n {cm-0.3625} 16.53n {cm+0.3625} 17.00n {cm+0.3625}
+ 17.03n {cm-0.3625} 17.50n {cm-0.3625} 17.53n {cm+0.3625} 18.00n {cm+0.3625} 18.03n {cm-0.3625} 18.50n {cm-0.3625}
+ 18.53n {cm+0.3625} 19.00n {cm+0.3625} 19.03n {cm-0.3625} 19.50n {cm-0.3625} 19.53n {cm+0.3625} )
Rp sp TXP r = {50*exp(16.8*min(max((time-toff)/1n,0),1))}
Rn sn TXN r = {50*exp(16.8*min(max((time-toff)/1n,0),1))}
.ends txoff

* ---- three inputs, transmitter common mode 1.0 / 1.2 / 1.4 V
Xtx10 tp10 tn10 txoff cm=1.0
Xch10 tp10 tn10 rp10 rn10 channel
Xt10 rp10 rn10 vt10 vdd 0 rx_term
Xb10 rp10 rn10 op10 on10 ib10 vdd 0 rx_inbuf
Ib10 vdd ib10 50u
Cwo10p op10 0 30f
Cwo10n on10 0 30f

Xtx12 tp12 tn12 txoff cm=1.2
Xch12 tp12 tn12 rp12 rn12 channel
Xt12 rp12 rn12 vt12 vdd 0 rx_term
Xb12 rp12 rn12 op12 on12 ib12 vdd 0 rx_inbuf
Ib12 vdd ib12 50u
Cwo12p op12 0 30f
Cwo12n on12 0 30f

Xtx14 tp14 tn14 txoff cm=1.4
Xch14 tp14 tn14 rp14 rn14 channel
Xt14 rp14 rn14 vt14 vdd 0 rx_term
Xb14 rp14 rn14 op14 on14 ib14 vdd 0 rx_inbuf
Ib14 vdd ib14 50u
Cwo14p op14 0 30f
Cwo14n on14 0 30f

* ---- rx_term alone on its own VDD source: differential and common-mode drive by AC currents
Vdz vdz 0 {vdd}
Xtz zp zn vtz vdz 0 rx_term
Iz zn zp DC 0 AC 1
Vdc vdc 0 {vdd}
Xtc cp cn vtc vdc 0 rx_term
Icp 0 cp DC 0 AC 0.5
Icn 0 cn DC 0 AC 0.5

* ---- a 5 x 1 um res_generic_po with 1 V across it
Vpc pc 0 DC 1
Xpc pc 0 sky130_fd_pr__res_generic_po w=5 l=1

.options klu method=gear
.control
set noaskquit
op
let pad_off_op_v = v(zp)
let idd_div_ua = -1e6*i(vdz)
let r_generic_5x1_ohm = -1/i(vpc)
print pad_off_op_v idd_div_ua r_generic_5x1_ohm
ac lin 1 1 1
let zdiff_dc_ohm = real(v(zp) - v(zn))
let zcm_dc_kohm = real(v(cp))/1000
print zdiff_dc_ohm zcm_dc_kohm
ac lin 1 1e9 1e9
let zdiff_1g_re_ohm = real(v(zp) - v(zn))
let zdiff_1g_im_ohm = imag(v(zp) - v(zn))
let zcm_1g_ohm = abs(v(cp))
print zdiff_1g_re_ohm zdiff_1g_im_ohm zcm_1g_ohm
tran 1n 12u 0 5n
meas tran fp10 find v(rp10) at=11.99u
meas tran fn10 find v(rn10) at=11.99u
meas tran fp12 find v(rp12) at=11.99u
meas tran fn12 find v(rn12) at=11.99u
meas tran fp14 find v(rp14) at=11.99u
meas tran fn14 find v(rn14) at=11.99u
meas tran fvt12 find v(vt12) at=11.99u
let pad_off_v = fp12
let pad_off_rxn_v = fn12
let vtt_off_v = fvt12
print pad_off_v pad_off_rxn_v vtt_off_v
let cm10 = (v(rp10) + v(rn10))/2
let cm12 = (v(rp12) + v(rn12))/2
let cm14 = (v(rp14) + v(rn14))/2
meas tran acm10 avg cm10 from=10n to=20n
meas tran acm12 avg cm12 from=10n to=20n
meas tran acm14 avg cm14 from=10n to=20n
let cm_on_shift_cm10_mv = 1000*(acm10 - 1.0)
let cm_on_shift_cm12_mv = 1000*(acm12 - 1.2)
let cm_on_shift_cm14_mv = 1000*(acm14 - 1.4)
print cm_on_shift_cm10_mv cm_on_shift_cm12_mv cm_on_shift_cm14_mv
* the worse pad's distance from its own final level; settling ends at its last fall through 1 mV
let d10 = abs(v(rp10) - fp10) + abs(v(rn10) - fn10) + abs(abs(v(rp10) - fp10) - abs(v(rn10) - fn10))
let d12 = abs(v(rp12) - fp12) + abs(v(rn12) - fn12) + abs(abs(v(rp12) - fp12) - abs(v(rn12) - fn12))
let d14 = abs(v(rp14) - fp14) + abs(v(rn14) - fn14) + abs(abs(v(rp14) - fp14) - abs(v(rn14) - fn14))
* (a + b + |a - b|) is twice the larger of a and b: the threshold is 2 mV on it
meas tran ts10 when d10=2e-3 fall=LAST
meas tran ts12 when d12=2e-3 fall=LAST
meas tran ts14 when d14=2e-3 fall=LAST
let settle_cm10_us = 1e6*(ts10 - 20n)
let settle_cm12_us = 1e6*(ts12 - 20n)
let settle_cm14_us = 1e6*(ts14 - 20n)
let settle_us = settle_cm10_us
if settle_cm12_us > settle_us
  let settle_us = settle_cm12_us
end
if settle_cm14_us > settle_us
  let settle_us = settle_cm14_us
end
print settle_cm10_us settle_cm12_us settle_cm14_us settle_us
.endc
.end
