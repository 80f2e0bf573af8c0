tb_rx_front: PRBS7 at 2 Gb/s through a channel into rx_term + rx_inbuf with the sampler-input load
* What it runs, at the corner signoff gives:
*  - tx: the far-end transmitter, pasted from `python3 bench/tx.py OUT --bits 256 --t0 1e-9 --vppd 0.725`
*    (PRBS7 seed 0x7F, 30 ps edges 0-100 %, 50 ohm a side, open-circuit sides at 1.2 +- 0.3625 V, so that a
*    matched load sees +-0.36 V differential, the level of docs/interfaces.md "Data path").
*  - channel: bench/parts/channel.sp (4 cm coupled RLGC route, 4 dB at 1 GHz, 200 fF of pad and ESD each
*    end). Printed chan_loss_1g_db is the pad's differential response at 1 GHz below its 10 MHz value, with
*    the termination of the corner.
*  - rx_term on the pads (VTT on its own 2/3 VDD divider), rx_inbuf with IB from bias IBIN, bias fed by bench/parts/ibias.sp
*    (50 uA with 200 kohm and 1 pF), bias IBR0..IBR3 each into three diodes (nfet_01v8 w=2 l=0.5 m=3, a
*    rotator's IB), one decap unit on VDD.
*  - load per output side: the eight sa_sampler inputs (nfet_01v8 8/0.3 gates; sa_sampler is not in this
*    bench's cell list, so gates of the same device stand in) with source, drain and body at VSS: the
*    channel inverted, about 21 fF each, as an evaluating sampler's input reads. That is the most
*    capacitance: in the lane four of the eight precharge at any time (about 7 fF each), so this bench's
*    bw_ghz is a lower bound. The model bench's front-end deck drives the eight real samplers, clocked, and
*    its fitted output pole lies between (rx_inbuf's header gives both). Plus 200 um of met2 wire a side,
*    Cw = 30 fF.
*  - one decap unit on its own ideal source for its capacitance (.ac at 10 MHz, where both of its parts
*    count fully), its series resistance at 1 GHz and its real part at 130 MHz (the damping that the
*    package's plane mode sees).
*  - a second rx_inbuf (xb2, own ideal 50 uA into IB, own supply, the same load) driven by ideal sources at
*    1.2 V common mode for the small-signal gain, bandwidth and input capacitance (.ac), and a second rx_term
*    (xt2) between 1.3 V and 1.1 V for the DC termination value.
* Printed: rdiff_dc_ohm and rdc_return_db (pad to pad at DC), idd_inbuf_ma (rx_inbuf alone), idd_bias_ma
* (bias with its loads, and the decap), out_cm_*, tail_min_v, ib_pin_v, out_swing_pos/neg_v (long runs),
* delay_*_ps (pad crossing to output crossing), eye_out_* and eye_pad_* (height in mV at the best phase, width
* in UI open by more than 20 mV, over bits 10..245, one 2 Gb/s PRBS7 run of 256 bits), chan_loss_1g_db,
* gain_db, bw_ghz, cin_ff (per side, differential drive), decap_pf, decap_esr_ohm, decap_r130_ohm.
.include bench/parts/ibias.sp
.include bench/parts/channel.sp

* ---- supplies: rx_inbuf on its own source (for its current), the rest on vdd
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdd2 vdd2 0 {vdd}

* ---- far-end transmitter (bench/tx.py output)
* tx: far-end PRBS7 transmitter (a bench part, not IP), written by bench/tx.py.
* bits=256 seed=0x7F ui=5e-10 edge=3e-11 (0-100 %) t0=1e-09 cm=1.2 vppd=0.725 (open-circuit sides at cm +-0.3625 V)
* Bit n occupies [t0 + n*ui, t0 + (n+1)*ui); 1 means TXP high; the first bit is held from 0 to t0.
* Each side: an ideal PWL source referred to node 0 through 50 ohm.
.subckt tx TXP TXN
Vtxp sp 0 AC 0.5 PWL(
+ 0.000000e+00 0.837500
+ 4.000000e-09 0.837500
+ 4.030000e-09 1.562500
+ 4.500000e-09 1.562500
+ 4.530000e-09 0.837500
+ 7.000000e-09 0.837500
+ 7.030000e-09 1.562500
+ 8.000000e-09 1.562500
+ 8.030000e-09 0.837500
+ 1.000000e-08 0.837500
+ 1.003000e-08 1.562500
+ 1.050000e-08 1.562500
+ 1.053000e-08 0.837500
+ 1.100000e-08 0.837500
+ 1.103000e-08 1.562500
+ 1.150000e-08 1.562500
+ 1.153000e-08 0.837500
+ 1.300000e-08 0.837500
+ 1.303000e-08 1.562500
+ 1.500000e-08 1.562500
+ 1.503000e-08 0.837500
+ 1.600000e-08 0.837500
+ 1.603000e-08 1.562500
+ 1.650000e-08 1.562500
+ 1.653000e-08 0.837500
+ 1.800000e-08 0.837500
+ 1.803000e-08 1.562500
+ 1.850000e-08 1.562500
+ 1.853000e-08 0.837500
+ 1.900000e-08 0.837500
+ 1.903000e-08 1.562500
+ 2.000000e-08 1.562500
+ 2.003000e-08 0.837500
+ 2.100000e-08 0.837500
+ 2.103000e-08 1.562500
+ 2.250000e-08 1.562500
+ 2.253000e-08 0.837500
+ 2.300000e-08 0.837500
+ 2.303000e-08 1.562500
+ 2.350000e-08 1.562500
+ 2.353000e-08 0.837500
+ 2.400000e-08 0.837500
+ 2.403000e-08 1.562500
+ 2.450000e-08 1.562500
+ 2.453000e-08 0.837500
+ 2.550000e-08 0.837500
+ 2.553000e-08 1.562500
+ 2.800000e-08 1.562500
+ 2.803000e-08 0.837500
+ 2.850000e-08 0.837500
+ 2.853000e-08 1.562500
+ 2.900000e-08 1.562500
+ 2.903000e-08 0.837500
+ 3.100000e-08 0.837500
+ 3.103000e-08 1.562500
+ 3.250000e-08 1.562500
+ 3.253000e-08 0.837500
+ 3.400000e-08 0.837500
+ 3.403000e-08 1.562500
+ 3.450000e-08 1.562500
+ 3.453000e-08 0.837500
+ 3.550000e-08 0.837500
+ 3.553000e-08 1.562500
+ 3.600000e-08 1.562500
+ 3.603000e-08 0.837500
+ 3.700000e-08 0.837500
+ 3.703000e-08 1.562500
+ 3.800000e-08 1.562500
+ 3.803000e-08 0.837500
+ 3.850000e-08 0.837500
+ 3.853000e-08 1.562500
+ 3.950000e-08 1.562500
+ 3.953000e-08 0.837500
+ 4.000000e-08 0.837500
+ 4.003000e-08 1.562500
+ 4.050000e-08 1.562500
+ 4.053000e-08 0.837500
+ 4.100000e-08 0.837500
+ 4.103000e-08 1.562500
+ 4.200000e-08 1.562500
+ 4.203000e-08 0.837500
+ 4.250000e-08 0.837500
+ 4.253000e-08 1.562500
+ 4.450000e-08 1.562500
+ 4.453000e-08 0.837500
+ 4.500000e-08 0.837500
+ 4.503000e-08 1.562500
+ 4.600000e-08 1.562500
+ 4.603000e-08 0.837500
+ 4.750000e-08 0.837500
+ 4.753000e-08 1.562500
+ 4.850000e-08 1.562500
+ 4.853000e-08 0.837500
+ 4.900000e-08 0.837500
+ 4.903000e-08 1.562500
+ 4.950000e-08 1.562500
+ 4.953000e-08 0.837500
+ 5.050000e-08 0.837500
+ 5.053000e-08 1.562500
+ 5.100000e-08 1.562500
+ 5.103000e-08 0.837500
+ 5.150000e-08 0.837500
+ 5.153000e-08 1.562500
+ 5.300000e-08 1.562500
+ 5.303000e-08 0.837500
+ 5.350000e-08 0.837500
+ 5.353000e-08 1.562500
+ 5.500000e-08 1.562500
+ 5.503000e-08 0.837500
+ 5.600000e-08 0.837500
+ 5.603000e-08 1.562500
+ 5.700000e-08 1.562500
+ 5.703000e-08 0.837500
+ 5.800000e-08 0.837500
+ 5.803000e-08 1.562500
+ 5.850000e-08 1.562500
+ 5.853000e-08 0.837500
+ 5.900000e-08 0.837500
+ 5.903000e-08 1.562500
+ 5.950000e-08 1.562500
+ 5.953000e-08 0.837500
+ 6.000000e-08 0.837500
+ 6.003000e-08 1.562500
+ 6.050000e-08 1.562500
+ 6.053000e-08 0.837500
+ 6.100000e-08 0.837500
+ 6.103000e-08 1.562500
+ 6.450000e-08 1.562500
+ 6.453000e-08 0.837500
+ 6.750000e-08 0.837500
+ 6.753000e-08 1.562500
+ 6.800000e-08 1.562500
+ 6.803000e-08 0.837500
+ 7.050000e-08 0.837500
+ 7.053000e-08 1.562500
+ 7.150000e-08 1.562500
+ 7.153000e-08 0.837500
+ 7.350000e-08 0.837500
+ 7.353000e-08 1.562500
+ 7.400000e-08 1.562500
+ 7.403000e-08 0.837500
+ 7.450000e-08 0.837500
+ 7.453000e-08 1.562500
+ 7.500000e-08 1.562500
+ 7.503000e-08 0.837500
+ 7.650000e-08 0.837500
+ 7.653000e-08 1.562500
+ 7.850000e-08 1.562500
+ 7.853000e-08 0.837500
+ 7.950000e-08 0.837500
+ 7.953000e-08 1.562500
+ 8.000000e-08 1.562500
+ 8.003000e-08 0.837500
+ 8.150000e-08 0.837500
+ 8.153000e-08 1.562500
+ 8.200000e-08 1.562500
+ 8.203000e-08 0.837500
+ 8.250000e-08 0.837500
+ 8.253000e-08 1.562500
+ 8.350000e-08 1.562500
+ 8.353000e-08 0.837500
+ 8.450000e-08 0.837500
+ 8.453000e-08 1.562500
+ 8.600000e-08 1.562500
+ 8.603000e-08 0.837500
+ 8.650000e-08 0.837500
+ 8.653000e-08 1.562500
+ 8.700000e-08 1.562500
+ 8.703000e-08 0.837500
+ 8.750000e-08 0.837500
+ 8.753000e-08 1.562500
+ 8.800000e-08 1.562500
+ 8.803000e-08 0.837500
+ 8.900000e-08 0.837500
+ 8.903000e-08 1.562500
+ 9.150000e-08 1.562500
+ 9.153000e-08 0.837500
+ 9.200000e-08 0.837500
+ 9.203000e-08 1.562500
+ 9.250000e-08 1.562500
+ 9.253000e-08 0.837500
+ 9.450000e-08 0.837500
+ 9.453000e-08 1.562500
+ 9.600000e-08 1.562500
+ 9.603000e-08 0.837500
+ 9.750000e-08 0.837500
+ 9.753000e-08 1.562500
+ 9.800000e-08 1.562500
+ 9.803000e-08 0.837500
+ 9.900000e-08 0.837500
+ 9.903000e-08 1.562500
+ 9.950000e-08 1.562500
+ 9.953000e-08 0.837500
+ 1.005000e-07 0.837500
+ 1.005300e-07 1.562500
+ 1.015000e-07 1.562500
+ 1.015300e-07 0.837500
+ 1.020000e-07 0.837500
+ 1.020300e-07 1.562500
+ 1.030000e-07 1.562500
+ 1.030300e-07 0.837500
+ 1.035000e-07 0.837500
+ 1.035300e-07 1.562500
+ 1.040000e-07 1.562500
+ 1.040300e-07 0.837500
+ 1.045000e-07 0.837500
+ 1.045300e-07 1.562500
+ 1.055000e-07 1.562500
+ 1.055300e-07 0.837500
+ 1.060000e-07 0.837500
+ 1.060300e-07 1.562500
+ 1.080000e-07 1.562500
+ 1.080300e-07 0.837500
+ 1.085000e-07 0.837500
+ 1.085300e-07 1.562500
+ 1.095000e-07 1.562500
+ 1.095300e-07 0.837500
+ 1.110000e-07 0.837500
+ 1.110300e-07 1.562500
+ 1.120000e-07 1.562500
+ 1.120300e-07 0.837500
+ 1.125000e-07 0.837500
+ 1.125300e-07 1.562500
+ 1.130000e-07 1.562500
+ 1.130300e-07 0.837500
+ 1.140000e-07 0.837500
+ 1.140300e-07 1.562500
+ 1.145000e-07 1.562500
+ 1.145300e-07 0.837500
+ 1.150000e-07 0.837500
+ 1.150300e-07 1.562500
+ 1.165000e-07 1.562500
+ 1.165300e-07 0.837500
+ 1.170000e-07 0.837500
+ 1.170300e-07 1.562500
+ 1.185000e-07 1.562500
+ 1.185300e-07 0.837500
+ 1.195000e-07 0.837500
+ 1.195300e-07 1.562500
+ 1.205000e-07 1.562500
+ 1.205300e-07 0.837500
+ 1.215000e-07 0.837500
+ 1.215300e-07 1.562500
+ 1.220000e-07 1.562500
+ 1.220300e-07 0.837500
+ 1.225000e-07 0.837500
+ 1.225300e-07 1.562500
+ 1.230000e-07 1.562500
+ 1.230300e-07 0.837500
+ 1.235000e-07 0.837500
+ 1.235300e-07 1.562500
+ 1.240000e-07 1.562500
+ 1.240300e-07 0.837500
+ 1.245000e-07 0.837500
+ 1.245300e-07 1.562500
+ 1.280000e-07 1.562500
+ 1.280300e-07 0.837500
+ 1.290000e-07 0.837500 )
Vtxn sn 0 AC -0.5 PWL(
+ 0.000000e+00 1.562500
+ 4.000000e-09 1.562500
+ 4.030000e-09 0.837500
+ 4.500000e-09 0.837500
+ 4.530000e-09 1.562500
+ 7.000000e-09 1.562500
+ 7.030000e-09 0.837500
+ 8.000000e-09 0.837500
+ 8.030000e-09 1.562500
+ 1.000000e-08 1.562500
+ 1.003000e-08 0.837500
+ 1.050000e-08 0.837500
+ 1.053000e-08 1.562500
+ 1.100000e-08 1.562500
+ 1.103000e-08 0.837500
+ 1.150000e-08 0.837500
+ 1.153000e-08 1.562500
+ 1.300000e-08 1.562500
+ 1.303000e-08 0.837500
+ 1.500000e-08 0.837500
+ 1.503000e-08 1.562500
+ 1.600000e-08 1.562500
+ 1.603000e-08 0.837500
+ 1.650000e-08 0.837500
+ 1.653000e-08 1.562500
+ 1.800000e-08 1.562500
+ 1.803000e-08 0.837500
+ 1.850000e-08 0.837500
+ 1.853000e-08 1.562500
+ 1.900000e-08 1.562500
+ 1.903000e-08 0.837500
+ 2.000000e-08 0.837500
+ 2.003000e-08 1.562500
+ 2.100000e-08 1.562500
+ 2.103000e-08 0.837500
+ 2.250000e-08 0.837500
+ 2.253000e-08 1.562500
+ 2.300000e-08 1.562500
+ 2.303000e-08 0.837500
+ 2.350000e-08 0.837500
+ 2.353000e-08 1.562500
+ 2.400000e-08 1.562500
+ 2.403000e-08 0.837500
+ 2.450000e-08 0.837500
+ 2.453000e-08 1.562500
+ 2.550000e-08 1.562500
+ 2.553000e-08 0.837500
+ 2.800000e-08 0.837500
+ 2.803000e-08 1.562500
+ 2.850000e-08 1.562500
+ 2.853000e-08 0.837500
+ 2.900000e-08 0.837500
+ 2.903000e-08 1.562500
+ 3.100000e-08 1.562500
+ 3.103000e-08 0.837500
+ 3.250000e-08 0.837500
+ 3.253000e-08 1.562500
+ 3.400000e-08 1.562500
+ 3.403000e-08 0.837500
+ 3.450000e-08 0.837500
+ 3.453000e-08 1.562500
+ 3.550000e-08 1.562500
+ 3.553000e-08 0.837500
+ 3.600000e-08 0.837500
+ 3.603000e-08 1.562500
+ 3.700000e-08 1.562500
+ 3.703000e-08 0.837500
+ 3.800000e-08 0.837500
+ 3.803000e-08 1.562500
+ 3.850000e-08 1.562500
+ 3.853000e-08 0.837500
+ 3.950000e-08 0.837500
+ 3.953000e-08 1.562500
+ 4.000000e-08 1.562500
+ 4.003000e-08 0.837500
+ 4.050000e-08 0.837500
+ 4.053000e-08 1.562500
+ 4.100000e-08 1.562500
+ 4.103000e-08 0.837500
+ 4.200000e-08 0.837500
+ 4.203000e-08 1.562500
+ 4.250000e-08 1.562500
+ 4.253000e-08 0.837500
+ 4.450000e-08 0.837500
+ 4.453000e-08 1.562500
+ 4.500000e-08 1.562500
+ 4.503000e-08 0.837500
+ 4.600000e-08 0.837500
+ 4.603000e-08 1.562500
+ 4.750000e-08 1.562500
+ 4.753000e-08 0.837500
+ 4.850000e-08 0.837500
+ 4.853000e-08 1.562500
+ 4.900000e-08 1.562500
+ 4.903000e-08 0.837500
+ 4.950000e-08 0.837500
+ 4.953000e-08 1.562500
+ 5.050000e-08 1.562500
+ 5.053000e-08 0.837500
+ 5.100000e-08 0.837500
+ 5.103000e-08 1.562500
+ 5.150000e-08 1.562500
+ 5.153000e-08 0.837500
+ 5.300000e-08 0.837500
+ 5.303000e-08 1.562500
+ 5.350000e-08 1.562500
+ 5.353000e-08 0.837500
+ 5.500000e-08 0.837500
+ 5.503000e-08 1.562500
+ 5.600000e-08 1.562500
+ 5.603000e-08 0.837500
+ 5.700000e-08 0.837500
+ 5.703000e-08 1.562500
+ 5.800000e-08 1.562500
+ 5.803000e-08 0.837500
+ 5.850000e-08 0.837500
+ 5.853000e-08 1.562500
+ 5.900000e-08 1.562500
+ 5.903000e-08 0.837500
+ 5.950000e-08 0.837500
+ 5.953000e-08 1.562500
+ 6.000000e-08 1.562500
+ 6.003000e-08 0.837500
+ 6.050000e-08 0.837500
+ 6.053000e-08 1.562500
+ 6.100000e-08 1.562500
+ 6.103000e-08 0.837500
+ 6.450000e-08 0.837500
+ 6.453000e-08 1.562500
+ 6.750000e-08 1.562500
+ 6.753000e-08 0.837500
+ 6.800000e-08 0.837500
+ 6.803000e-08 1.562500
+ 7.050000e-08 1.562500
+ 7.053000e-08 0.837500
+ 7.150000e-08 0.837500
+ 7.153000e-08 1.562500
+ 7.350000e-08 1.562500
+ 7.353000e-08 0.837500
+ 7.400000e-08 0.837500
+ 7.403000e-08 1.562500
+ 7.450000e-08 1.562500
+ 7.453000e-08 0.837500
+ 7.500000e-08 0.837500
+ 7.503000e-08 1.562500
+ 7.650000e-08 1.562500
+ 7.653000e-08 0.837500
+ 7.850000e-08 0.837500
+ 7.853000e-08 1.562500
+ 7.950000e-08 1.562500
+ 7.953000e-08 0.837500
+ 8.000000e-08 0.837500
+ 8.003000e-08 1.562500
+ 8.150000e-08 1.562500
+ 8.153000e-08 0.837500
+ 8.200000e-08 0.837500
+ 8.203000e-08 1.562500
+ 8.250000e-08 1.562500
+ 8.253000e-08 0.837500
+ 8.350000e-08 0.837500
+ 8.353000e-08 1.562500
+ 8.450000e-08 1.562500
+ 8.453000e-08 0.837500
+ 8.600000e-08 0.837500
+ 8.603000e-08 1.562500
+ 8.650000e-08 1.562500
+ 8.653000e-08 0.837500
+ 8.700000e-08 0.837500
+ 8.703000e-08 1.562500
+ 8.750000e-08 1.562500
+ 8.753000e-08 0.837500
+ 8.800000e-08 0.837500
+ 8.803000e-08 1.562500
+ 8.900000e-08 1.562500
+ 8.903000e-08 0.837500
+ 9.150000e-08 0.837500
+ 9.153000e-08 1.562500
+ 9.200000e-08 1.562500
+ 9.203000e-08 0.837500
+ 9.250000e-08 0.837500
+ 9.253000e-08 1.562500
+ 9.450000e-08 1.562500
+ 9.453000e-08 0.837500
+ 9.600000e-08 0.837500
+ 9.603000e-08 1.562500
+ 9.750000e-08 1.562500
+ 9.753000e-08 0.837500
+ 9.800000e-08 0.837500
+ 9.803000e-08 1.562500
+ 9.900000e-08 1.562500
+ 9.903000e-08 0.837500
+ 9.950000e-08 0.837500
+ 9.953000e-08 1.562500
+ 1.005000e-07 1.562500
+ 1.005300e-07 0.837500
+ 1.015000e-07 0.837500
+ 1.015300e-07 1.562500
+ 1.020000e-07 1.562500
+ 1.020300e-07 0.837500
+ 1.030000e-07 0.837500
+ 1.030300e-07 1.562500
+ 1.035000e-07 1.562500
+ 1.035300e-07 0.837500
+ 1.040000e-07 0.837500
+ 1.040300e-07 1.562500
+ 1.045000e-07 1.562500
+ 1.045300e-07 0.837500
+ 1.055000e-07 0.837500
+ 1.055300e-07 1.562500
+ 1.060000e-07 1.562500
+ 1.060300e-07 0.837500
+ 1.080000e-07 0.837500
+ 1.080300e-07 1.562500
+ 1.085000e-07 1.562500
+ 1.085300e-07 0.837500
+ 1.095000e-07 0.837500
+ 1.095300e-07 1.562500
+ 1.110000e-07 1.562500
+ 1.110300e-07 0.837500
+ 1.120000e-07 0.837500
+ 1.120300e-07 1.562500
+ 1.125000e-07 1.562500
+ 1.125300e-07 0.837500
+ 1.130000e-07 0.837500
+ 1.130300e-07 1.562500
+ 1.140000e-07 1.562500
+ 1.140300e-07 0.837500
+ 1.145000e-07 0.837500
+ 1.145300e-07 1.562500
+ 1.150000e-07 1.562500
+ 1.150300e-07 0.837500
+ 1.165000e-07 0.837500
+ 1.165300e-07 1.562500
+ 1.170000e-07 1.562500
+ 1.170300e-07 0.837500
+ 1.185000e-07 0.837500
+ 1.185300e-07 1.562500
+ 1.195000e-07 1.562500
+ 1.195300e-07 0.837500
+ 1.205000e-07 0.837500
+ 1.205300e-07 1.562500
+ 1.215000e-07 1.562500
+ 1.215300e-07 0.837500
+ 1.220000e-07 0.837500
+ 1.220300e-07 1.562500
+ 1.225000e-07 1.562500
+ 1.225300e-07 0.837500
+ 1.230000e-07 0.837500
+ 1.230300e-07 1.562500
+ 1.235000e-07 1.562500
+ 1.235300e-07 0.837500
+ 1.240000e-07 0.837500
+ 1.240300e-07 1.562500
+ 1.245000e-07 1.562500
+ 1.245300e-07 0.837500
+ 1.280000e-07 0.837500
+ 1.280300e-07 1.562500
+ 1.290000e-07 1.562500 )
Rtxp sp TXP 50
Rtxn sn TXN 50
.ends tx

Xtx txp txn tx
* ---- channel
Xch txp txn rxp rxn channel

* ---- the blocks
Xterm rxp rxn vtt vdd 0 rx_term
Xbuf rxp rxn outp outn ibin vddb 0 rx_inbuf
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
Xsrc ibias ibias_src
Xdecap vdd 0 decap
* rotator IB stand-ins: three w=2 l=0.5 diodes each, as a rotator's
Xd0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sampler-input load per side: eight sa_sampler input gates (nfet_01v8 8/0.3), channel inverted, and
* 200 um of wire (0.15 fF/um)
Xlp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xln 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwp outp 0 30f
Cwn outn 0 30f

* ---- small-signal copy: ideal drive at the pads' 1.2 V common mode, the same load
Vi2p i2p 0 DC 1.2 AC 0.5
Vi2n i2n 0 DC 1.2 AC -0.5
Ib2 vdd2 ib2 50u
Xb2 i2p i2n o2p o2n ib2 vdd2 0 rx_inbuf
Xl2p 0 o2p 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xl2n 0 o2n 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw2p o2p 0 30f
Cw2n o2n 0 30f

* ---- one decap unit on its own ideal source, for its capacitance and series resistance (.ac)
Vdc2 dcp 0 DC {vdd} AC 1
Xdc2 dcp 0 decap

* ---- DC termination value: a second rx_term between 1.3 V and 1.1 V
Vtp tp 0 DC 1.3
Vtn tn 0 DC 1.1
Xt2 tp tn vtt2 vdd 0 rx_term

.control
set noaskquit
compose b0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
compose b1 values 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose b2 values 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
compose b3 values 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
compose b4 values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
compose b5 values 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
compose b6 values 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
compose b7 values 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
let bits = vector(256)
let q = 0
while q < 32
  let bits[q] = b0[q]
  let bits[q+32] = b1[q]
  let bits[q+64] = b2[q]
  let bits[q+96] = b3[q]
  let bits[q+128] = b4[q]
  let bits[q+160] = b5[q]
  let bits[q+192] = b6[q]
  let bits[q+224] = b7[q]
  let q = q + 1
end
tran 5p 130n 0 2p
* DC termination (pad to pad)
meas tran itp find i(vtp) at=10n
let rdiff_dc_ohm = 0.2/abs(itp)
let rdc_return_db = 20*log10(abs(rdiff_dc_ohm - 100)/(rdiff_dc_ohm + 100))
print rdiff_dc_ohm rdc_return_db
* supply currents (mean over 10..130 ns)
meas tran ibuf avg i(vddb) from=10n to=130n
meas tran irest avg i(vdd) from=10n to=130n
let idd_inbuf_ma = -1000*ibuf
let idd_bias_ma = -1000*irest
print idd_inbuf_ma idd_bias_ma
* output: common mode and swing
let vod = v(outp) - v(outn)
let vid = v(rxp) - v(rxn)
let vocm = (v(outp) + v(outn))/2
meas tran vcmavg avg vocm from=10n to=130n
meas tran vcmmin min vocm from=10n to=130n
meas tran vcmmax max vocm from=10n to=130n
let out_cm_v = vcmavg
meas tran vddv find v(vddb) at=10n
let out_cm_below_vdd_v = vddv - vcmavg
let out_cm_ripple_mv = 1000*(vcmmax - vcmmin)
print out_cm_v out_cm_below_vdd_v out_cm_ripple_mv
* headroom of the tail mirror: its drain (the pair's common source) at its lowest, and the IB pin
meas tran vtmin min v(xbuf.tail) from=10n to=130n
meas tran vib avg v(ibin) from=10n to=130n
let tail_min_v = vtmin
let ib_pin_v = vib
print tail_min_v ib_pin_v
* the run of seven ones is bits 247..253, the run of six zeros bits 127..132 (bit n from 1 ns + n*0.5 ns)
meas tran vodhi max vod from=124.5n to=128.2n
meas tran vodlo min vod from=64.5n to=67.7n
meas tran vidhi max vid from=124.5n to=128.2n
let out_swing_pos_v = vodhi
let out_swing_neg_v = vodlo
let in_pad_pos_v = vidhi
print out_swing_pos_v out_swing_neg_v in_pad_pos_v
* delay pad crossing to output crossing (first rising differential crossing after 80 ns)
meas tran tin when vid=0 rise=1 td=80n
meas tran tout when vod=0 rise=1 td=80n
meas tran tin2 when vid=0 fall=1 td=90n
meas tran tout2 when vod=0 fall=1 td=90n
let delay_rise_ps = 1e12*(tout - tin)
let delay_fall_ps = 1e12*(tout2 - tin2)
print delay_rise_ps delay_fall_ps
* eye: fold on the known bits. Sample at 1 ns + k*UI + j*5 ps (j = 0..199: 0 to 2 UI after bit k starts,
* which holds the channel and buffer delay); for each j the opening is the least sample of the ones less the
* greatest of the zeros, over bits k = 10..245.
linearize vod vid
let nj = 200
let eyeo = vector(nj)
let eyei = vector(nj)
let j = 0
while j < nj
  let mn1 = 10
  let mx0 = -10
  let mn1i = 10
  let mx0i = -10
  let k = 10
  while k < 246
    let ix = 200 + k*100 + j
    let so = vod[ix]
    let si = vid[ix]
    if bits[k] > 0.5
      if so < mn1
        let mn1 = so
      end
      if si < mn1i
        let mn1i = si
      end
    else
      if so > mx0
        let mx0 = so
      end
      if si > mx0i
        let mx0i = si
      end
    end
    let k = k + 1
  end
  let eyeo[j] = mn1 - mx0
  let eyei[j] = mn1i - mx0i
  let j = j + 1
end
let eye_out_mv = 1000*vecmax(eyeo)
let eye_pad_mv = 1000*vecmax(eyei)
* horizontal: the share of the UI where the eye is open by more than 20 mV (the samplers' resolution row)
let wo = 0
let wi = 0
let jbest = 0
let j = 0
while j < nj
  if eyeo[j] > 0.02
    let wo = wo + 1
  end
  if eyei[j] > 0.02
    let wi = wi + 1
  end
  if eyeo[j] >= vecmax(eyeo)
    let jbest = j
  end
  let j = j + 1
end
let eye_out_width_ui = wo/100
let eye_pad_width_ui = wi/100
let eye_out_centre_ps = 5*jbest

print eye_out_mv eye_out_width_ui eye_pad_mv eye_pad_width_ui eye_out_centre_ps
* ---- small signal
ac dec 40 1e7 2e10
let g2 = db(v(o2p) - v(o2n))
let gch = db(v(rxp) - v(rxn))
meas ac g2dc find g2 at=1e7
meas ac gch0 find gch at=1e7
meas ac gch1 find gch at=1e9
let chan_loss_1g_db = gch0 - gch1
let lvl = g2dc - 3
meas ac f3 when g2=$&lvl
let ic2 = imag(i(vi2p))
meas ac ic2f find ic2 at=1e8
let cin_ff = 1e15*abs(ic2f)/(2*pi*1e8*0.5)
let gain_db = g2dc
let bw_ghz = f3/1e9
print chan_loss_1g_db gain_db bw_ghz cin_ff
let zdc = -1/i(vdc2)
let cdc = -1/(2*pi*frequency*imag(zdc))
let rdc = real(zdc)
meas ac cdc10 find cdc at=1e7
meas ac rdc1g find rdc at=1e9
meas ac rdc130 find rdc at=1.3e8
let decap_pf = 1e12*cdc10
let decap_esr_ohm = rdc1g
let decap_r130_ohm = rdc130
print decap_pf decap_esr_ohm decap_r130_ohm
.endc
.end
