model frontend: transmitter, channel, rx_term, rx_inbuf and eight clocked samplers (pulse, transfer, noise, clock buffer)
* A deck of the model bench (bench/model.tcl runs it after the corner's header and netlist, in its run folder,
* with tx_frontend.sp written there by bench/model/frontend_tx.py). Measured by bench/model/build_params.py.
*
* Circuit, as giquart_afe has it from the pads to the sampler inputs:
* - tx_frontend: the far-end transmitter (bench/tx.py's levels and edges: 1.45 Vppd into a matched load, 30 ps
*   edges, 50 ohm a side, common mode 1.2 V) with a DC sweep input VSW (0 in the transient).
* - bench/parts/channel.sp: the 4 cm route with 200 fF of pad and ESD at each end.
* - rx_term on the pads (VTT decoupled, on its 2/3 VDD divider), rx_inbuf with IB from bias IBIN, bias fed by bench/parts/ibias.sp
*   (50 uA, 200 kohm, 1 pF); IBR0..IBR3 each into three w=2 l=0.5 diodes (a rotator's IB).
* - The sampler inputs: 200 um of wire a side (30 fF, as giquart_afe's Cwsp/Cwsn) and the eight real
*   sa_sampler cells, clocked 250 ps apart at 500 MHz (E0 D0 E1 D1 E2 D2 E3 D3), so that their input
*   capacitance (evaluating or precharging) and kickback are the real ones. Each sampler CLK comes from its own
*   clk_buf (the real cell) with 100 um of wire (15 fF); each clk_buf from a cmos_inv over 50 um of wire
*   (7.5 fF), standing for cml2cmos, driven by an ideal pulse (100 ps edges) through 100 ohm. Q and QB each
*   carry 6.5 fF (a tspc_dff D input and 30 um of wire).
* - Supply: an ideal {vdd} (the droop is the model's own deck).
* Analyses (in this order):
* 1. dc sweep of VSW: frontend_dc.txt (vsw, xpad, yout): rx_inbuf's static transfer with the real bias.
* 2. noise at the balanced point (VSW where the pads' differential is 0): fe_noise_mv, the rms of
*    v(sp) - v(sn) from 1 MHz to 50 GHz (termination, channel, transmitter resistors, rx_inbuf, bias).
* 3. tran to 56 ns: the transmitter holds 0 to 6 ns, steps to 1 and holds 25 ns (the step response), then
*    sends 50 bits of PRBS7 from 31 ns. Written: frontend_tran.txt (time, pads differential xpad, sampler
*    inputs differential yout) on a 1 ps grid. Printed: clk_rise_delay_ps, clk_fall_delay_ps (clk_buf input
*    50 % to the sampler's CLK 50 %, E0's chain), idd_frontend_ma (mean supply current, 20 to 55 ns).
*    The tran saves only the vectors it reads (the pads, the sampler inputs, E0's clock chain, VDD's current).
* Why this length is enough: build_params.frontend() takes the pulse from the step record alone (24 ns of it,
* PULSE_SPAN, inside the 25 ns hold); the PRBS7 section serves the fit of rx_inbuf's output pole and delay and
* the crossing-error check of the whole fitted chain against the transistors, over the bits from 4 ns after the
* PRBS starts to 1 ns before the end: 40 bits at tt and slow (the check needs 10 crossings). The hold before
* the step is 8 bits (a whole number of the samplers' 2 ns clock periods, as the 12 it replaced, so that the
* step meets their kickback at the same phase; every sampler has clocked twice before the 1 ns over which the
* level before the step is taken). On the 135-bit runs that the 64-bit record replaced (tt and slow), cutting
* their record to 64 bits moved the pole and the delay by at most 0.5 ps, the crossing errors by under 0.4 ps
* (both smaller), and the pads' fitted level pulse_in_dc_v by +1.4 mV (a window mean of the 25 ns step's tail
* beyond the 24 ns pulse: 1.0 mV over 125 bits, 2.4 mV over 55). Cutting the 64-bit records of tt and slow to
* 56, 48 and 40 bits left the pole and the delay where they were (but for 56 bits at slow, 0.5 ps each way:
* the fit's grid), and moved pulse_in_dc_v by +0.27, +0.20 and -0.17 mV.
* Solver and step: the dc sweep and the noise run on SPARSE (KLU breaks .noise); the tran on KLU, which gave
* the same figures as SPARSE to every printed digit at tt and slow. The dc sweep steps VSW by 20 mV (10 mV at
* the pads, 186 points, each some 33 Newton iterations, with or without the samplers): against 10 mV steps
* rx_inbuf's resampled curve moves by at most 0.14 mV at tt and slow (50 mV steps: 0.97 mV).
* The tran integrates by the trapezoidal rule with a 5 ps maximum step, judged against converged runs: the
* trapezoidal rule at 1 ps (gear, second order, at 1 ps is within 0.52 ps and 0.09 % of the peak of it at tt;
* the channel check's Network, the FFT of the ladder's S-parameters, puts its peak 0.23 ps (tt), 0.39 ps (slow)
* and 0.43 ps (fast) later than the 1 ps run). Hand runs of this deck's tran (the dc sweep and the noise are
* the same runs at any step) on the corner headers and netlist of the clean-clone CI run of d3cb5f4, schematic,
* 2026-12-22: build/fe/CORNER_trapN and tt_gear1 (the 7 ps figures of slow and fast: that CI run's own frontend
* folders). Against the 1 ps run (peak 571.72 mV at 695.38 ps at tt, 653.86 mV at 696.39 ps at slow, 507.32 mV
* at 694.26 ps at fast), the peak's time and the worst sample (% of the peak); Newton iterations of the tran:
*   step   tt                            slow                fast                iterations (tt; slow; fast)
*   7 ps   -6.86 ps, 7.17 mV (1.25 %)    -7.39 ps, 1.18 %    -6.32 ps, 1.33 %    32,167
*   6 ps   -5.47 ps, 0.97 %              -5.57 ps, 0.91 %                        36,640; 34,231
*   5 ps   -3.52 ps, 3.87 mV (0.68 %)    -3.95 ps, 0.64 %    -3.04 ps, 0.71 %    41,178; 39,384; 43,424
*   4 ps   -2.97 ps, 0.45 %                                                      48,415
*   1 ps                                                                         170,963 (gear); 171,026; 171,527
* The tolerance is 1 % of the peak on the worst sample: 7 ps misses it at every corner and 6 ps holds it by
* only 0.03 and 0.09 points at tt and slow, so the step is 5 ps, at 28 % more Newton iterations in the tran
* than 7 ps (12,686 time points for 9,329; its CPU 127 s against 77 s at tt on the shared machine, load 8 to
* 10). At 5 ps the main cursor is 1.00 mV (tt), 1.14 mV (slow) and 0.85 mV (fast) low and the one before it
* as much high (the pulse's top rounded and advanced: the step is near the length of the channel's 1 mm
* sections, some 6 ps); the output pole and its delay (tt 50.0 and -6.25 ps, slow 62.0 and -5.75 ps) do not
* move at any step (fast: 42.0 and -6.25 ps at 5 and 7 ps, 41.5 and -6.00 ps at 1 ps, one step of the fit's
* 0.5 ps grid), nor the crossing errors of the fitted chain (0.70 / 1.52 ps at tt, 1.20 / 2.03 ps at slow,
* 0.35 / 0.95 ps at fast); the clock buffer's delays are within 0.08 ps of the 1 ps run's (0.16 ps at 7 ps),
* idd_frontend_ma within 0.02 %. Before (2026-12-21) the 7 ps step was judged against gear at 4 ps, itself
* some 6 ps early (the failure note "Model: the front-end deck's 4 ps gear step moves the pads' pulse against
* the channel's S-parameters").
.include bench/parts/channel.sp
.include bench/parts/ibias.sp
.include tx_frontend.sp

Vdd vdd 0 {vdd}
Vsw vsw 0 DC 0 AC 1
.csparam vhalf={vdd/2}

Xtx txp txn vsw tx_frontend
Xch txp txn rxp rxn channel
Xterm rxp rxn vtt vdd 0 rx_term
Xinbuf rxp rxn sp sn ibin vdd 0 rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 um of shared input wire a side
Cwsp sp 0 30f
Cwsn sn 0 30f

* eight samplers, 250 ps apart: source pulse -> 100 ohm -> cmos_inv -> 7.5 fF -> clk_buf -> 15 fF -> CLK
Vck0 cs0 0 PULSE({vdd} 0 0.80n 100p 100p 0.9n 2n)
Vck1 cs1 0 PULSE({vdd} 0 1.05n 100p 100p 0.9n 2n)
Vck2 cs2 0 PULSE({vdd} 0 1.30n 100p 100p 0.9n 2n)
Vck3 cs3 0 PULSE({vdd} 0 1.55n 100p 100p 0.9n 2n)
Vck4 cs4 0 PULSE({vdd} 0 1.80n 100p 100p 0.9n 2n)
Vck5 cs5 0 PULSE({vdd} 0 2.05n 100p 100p 0.9n 2n)
Vck6 cs6 0 PULSE({vdd} 0 2.30n 100p 100p 0.9n 2n)
Vck7 cs7 0 PULSE({vdd} 0 2.55n 100p 100p 0.9n 2n)
Rck0 cs0 ca0 100
Rck1 cs1 ca1 100
Rck2 cs2 ca2 100
Rck3 cs3 ca3 100
Rck4 cs4 ca4 100
Rck5 cs5 ca5 100
Rck6 cs6 ca6 100
Rck7 cs7 ca7 100
Xiv0 ca0 cb0 vdd 0 cmos_inv
Xiv1 ca1 cb1 vdd 0 cmos_inv
Xiv2 ca2 cb2 vdd 0 cmos_inv
Xiv3 ca3 cb3 vdd 0 cmos_inv
Xiv4 ca4 cb4 vdd 0 cmos_inv
Xiv5 ca5 cb5 vdd 0 cmos_inv
Xiv6 ca6 cb6 vdd 0 cmos_inv
Xiv7 ca7 cb7 vdd 0 cmos_inv
Cwcb0 cb0 0 7.5f
Cwcb1 cb1 0 7.5f
Cwcb2 cb2 0 7.5f
Cwcb3 cb3 0 7.5f
Cwcb4 cb4 0 7.5f
Cwcb5 cb5 0 7.5f
Cwcb6 cb6 0 7.5f
Cwcb7 cb7 0 7.5f
Xcb0 cb0 ck0 vdd 0 clk_buf
Xcb1 cb1 ck1 vdd 0 clk_buf
Xcb2 cb2 ck2 vdd 0 clk_buf
Xcb3 cb3 ck3 vdd 0 clk_buf
Xcb4 cb4 ck4 vdd 0 clk_buf
Xcb5 cb5 ck5 vdd 0 clk_buf
Xcb6 cb6 ck6 vdd 0 clk_buf
Xcb7 cb7 ck7 vdd 0 clk_buf
Cwck0 ck0 0 15f
Cwck1 ck1 0 15f
Cwck2 ck2 0 15f
Cwck3 ck3 0 15f
Cwck4 ck4 0 15f
Cwck5 ck5 0 15f
Cwck6 ck6 0 15f
Cwck7 ck7 0 15f
Xs0 sp sn ck0 q0 qb0 vdd 0 sa_sampler
Xs1 sp sn ck1 q1 qb1 vdd 0 sa_sampler
Xs2 sp sn ck2 q2 qb2 vdd 0 sa_sampler
Xs3 sp sn ck3 q3 qb3 vdd 0 sa_sampler
Xs4 sp sn ck4 q4 qb4 vdd 0 sa_sampler
Xs5 sp sn ck5 q5 qb5 vdd 0 sa_sampler
Xs6 sp sn ck6 q6 qb6 vdd 0 sa_sampler
Xs7 sp sn ck7 q7 qb7 vdd 0 sa_sampler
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

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The DC sweep and the noise come first: a dc sweep after a tran in one session read wrong pad voltages here
* (the transmitter's sources did not follow VSW), while the tran after them starts from its own op.
* --- 1. rx_inbuf's static transfer
dc vsw -0.4 3.3 0.02
let xpad = v(rxp) - v(rxn)
let yout = v(sp) - v(sn)
wrdata frontend_dc.txt xpad yout
meas dc vbal WHEN xpad=0
* --- 2. noise at the balanced point
alter vsw dc = $&vbal
noise v(sp,sn) vsw dec 20 1meg 50g 1
let fe_noise_mv = 1000*onoise_total
print fe_noise_mv
alter vsw dc = 0
* --- 3. transient: step response and PRBS7, on KLU from here on (the log's third "Direct Linear Solver" line)
option klu
save v(rxp) v(rxn) v(sp) v(sn) v(cb0) v(ck0) vdd#branch
tran 1p 56n 0 5p
meas tran tir WHEN v(cb0)=$&vhalf RISE=10
meas tran tor WHEN v(ck0)=$&vhalf RISE=10
meas tran tif WHEN v(cb0)=$&vhalf FALL=10
meas tran tof WHEN v(ck0)=$&vhalf FALL=10
let clk_rise_delay_ps = 1e12*(tor - tir)
let clk_fall_delay_ps = 1e12*(tof - tif)
meas tran iddm avg i(vdd) from=20n to=55n
let idd_frontend_ma = -1000*iddm
print clk_rise_delay_ps clk_fall_delay_ps idd_frontend_ma
linearize v(rxp) v(rxn) v(sp) v(sn)
let xpad = v(rxp) - v(rxn)
let yout = v(sp) - v(sn)
wrdata frontend_tran.txt xpad yout
quit
.endc
