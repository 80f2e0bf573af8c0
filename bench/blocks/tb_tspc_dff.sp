* tb_tspc_dff: bench of tspc_dff (retiming / demux / divide-by-2 flop) and cmos_inv
*
* Written by a small generator script (not kept: the deck itself is the source; the per-point lines of
* section 2 and 3 are regular, edit them by pattern). Conventions:
* - Clocks: ideal PULSE with 50 ps 20-80 % edges (83 ps 0-100 %), each reaching its flop through 100 ohm
*   (stand-in for the CMOS clk_buf output); 500 MHz clocks rise (50 %) at 1 ns + k*2 ns.
* - Data: ideal PWL with 50 ps 20-80 % edges through 200 ohm (stand-in for a sa_sampler SR-latch output),
*   or from a cmos_inv, or from another tspc_dff.
* - Loads: every Q measured drives one tspc_dff D (the next stage, a real cell) plus Cw 4.5 fF for 30 um of
*   met1/met2 at 0.15 fF/um, as interfaces.md gives for the retiming path.
* Sections: (1) clock-to-Q and supply current at 500 MHz, (2) setup/hold window, (3) four-flop shift chain,
* (4) divide-by-2 from power-up driving a 16-flop clock load, (5) holding at 250 MHz, (6) input capacitance.
* Figures: clk_q_rise_ps clk_q_fall_ps (section 1), setup_ps hold_ps (worse of rising and falling D, 10 ps steps;
* a negative setup means D may move after the clock's 50 % point), chain_errors (of chain_bits), div2_ok
* (1 = both dividers, one from the DC operating point, one from a supply ramp, divide by 2 with full swing,
* no .ic), q_droop_mv / hold_ok (section 5; read at the slow corner), clk_cin_ff d_cin_ff, and supply
* currents i_dff_500m_ua (D toggling every cycle), i_dff_idle_ua (D static), i_div2_ua, i_inv_ua.
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}   $ supply of the section-1 flop alone (current figure)
Vidl vidl 0 {vdd}   $ supply of a section-1 flop with D static (clock-only current)
Vinv vinv 0 {vdd}   $ supply of the divide-by-2 feedback cmos_inv alone
Vdiv vdiv 0 {vdd}   $ supply of the divide-by-2 flop alone

* ---------- (1) clock-to-Q at 500 MHz, D toggling every cycle, driven by a cmos_inv ----------
Vck1 ck1i 0 PULSE(0 {vdd} 958.3p 83.33p 83.33p 916.7p 2000p)
Rck1 ck1i ck1 100
Vd1 d1ai 0 PWL(0p {vdd} 1958p {vdd} 2042p 0 3958p 0 4042p {vdd} 5958p {vdd} 6042p 0 7958p 0 8042p {vdd} 9958p {vdd} 1.004e+04p 0 1.196e+04p 0 1.204e+04p {vdd} 1.396e+04p {vdd} 1.404e+04p 0 1.596e+04p 0 1.604e+04p {vdd} 1.796e+04p {vdd} 1.804e+04p 0 1.996e+04p 0 2.004e+04p {vdd})   $ inverted by XDI1: D = 0 1 0 1 ...
Rd1 d1ai d1a 100
XDI1 d1a d1 vdd 0 cmos_inv
XDUT1 d1 ck1 q1 vdut 0 tspc_dff
XLD1 q1 ck1 q1n vdd 0 tspc_dff   $ next stage: one tspc_dff D
Cw1 q1 0 4.5f   $ 30 um of met1/met2 wire at 0.15 fF/um
Rck1b ck1i ck1b 100
XIDL d1s ck1b q1s vidl 0 tspc_dff   $ D static low: clock-only current
Vd1s d1s 0 0
XLD1s q1s ck1b q1sn vdd 0 tspc_dff
Cw1s q1s 0 4.5f   $ 30 um wire
.meas tran tcq_r TRIG v(ck1) VAL='vdd/2' RISE=4 TARG v(q1) VAL='vdd/2' RISE=2
.meas tran tcq_f TRIG v(ck1) VAL='vdd/2' RISE=5 TARG v(q1) VAL='vdd/2' FALL=2
.meas tran clk_q_rise_ps param='tcq_r*1e12'
.meas tran clk_q_fall_ps param='tcq_f*1e12'
.meas tran tq1r TRIG v(q1) VAL='0.2*vdd' RISE=2 TARG v(q1) VAL='0.8*vdd' RISE=2
.meas tran tq1f TRIG v(q1) VAL='0.8*vdd' FALL=2 TARG v(q1) VAL='0.2*vdd' FALL=2
.meas tran tck1r TRIG v(ck1) VAL='0.2*vdd' RISE=4 TARG v(ck1) VAL='0.8*vdd' RISE=4
.meas tran q_rise_2080_ps param='tq1r*1e12'
.meas tran q_fall_2080_ps param='tq1f*1e12'
.meas tran clk_rise_2080_ps param='tck1r*1e12'
.meas tran i_dut_avg AVG i(Vdut) FROM=11n TO=15n
.meas tran i_idl_avg AVG i(Vidl) FROM=11n TO=15n
.meas tran qs_glitch_max MAX v(q1s) FROM=2n TO=15n      $ Q low held with D=0: TSPC glitch would show here

* ---------- (2) setup / hold: one flop per data-edge offset, each with its own 100 ohm clock feed ----------
* D changes at 3 ns + delta (50 % point); the clock rises at 1, 3, 5 ns. Q is read at 3.4 ns and 4.6 ns.
* 'new' if both reads show the new value (within 20 % of a rail), 'old' if both show the old value.
* Setup = -(most positive delta in the unbroken run of 'new' from the negative end); hold = least delta in
* the unbroken run of 'old' from the positive end.
Vck2 ck2i 0 PULSE(0 {vdd} 958.3p 83.33p 83.33p 916.7p 2000p)
Vdr0 dr0i 0 PWL(0 0 2818p 0 2902p {vdd})   $ delta -140 ps
Rdr0 dr0i dr0 200
Rcr0 ck2i cr0 100
XSr0 dr0 cr0 qr0 vdd 0 tspc_dff
XLr0 qr0 cr0 qlr0 vdd 0 tspc_dff
Cwr0 qr0 0 4.5f   $ 30 um wire
Vdr1 dr1i 0 PWL(0 0 2828p 0 2912p {vdd})   $ delta -130 ps
Rdr1 dr1i dr1 200
Rcr1 ck2i cr1 100
XSr1 dr1 cr1 qr1 vdd 0 tspc_dff
XLr1 qr1 cr1 qlr1 vdd 0 tspc_dff
Cwr1 qr1 0 4.5f   $ 30 um wire
Vdr2 dr2i 0 PWL(0 0 2838p 0 2922p {vdd})   $ delta -120 ps
Rdr2 dr2i dr2 200
Rcr2 ck2i cr2 100
XSr2 dr2 cr2 qr2 vdd 0 tspc_dff
XLr2 qr2 cr2 qlr2 vdd 0 tspc_dff
Cwr2 qr2 0 4.5f   $ 30 um wire
Vdr3 dr3i 0 PWL(0 0 2848p 0 2932p {vdd})   $ delta -110 ps
Rdr3 dr3i dr3 200
Rcr3 ck2i cr3 100
XSr3 dr3 cr3 qr3 vdd 0 tspc_dff
XLr3 qr3 cr3 qlr3 vdd 0 tspc_dff
Cwr3 qr3 0 4.5f   $ 30 um wire
Vdr4 dr4i 0 PWL(0 0 2858p 0 2942p {vdd})   $ delta -100 ps
Rdr4 dr4i dr4 200
Rcr4 ck2i cr4 100
XSr4 dr4 cr4 qr4 vdd 0 tspc_dff
XLr4 qr4 cr4 qlr4 vdd 0 tspc_dff
Cwr4 qr4 0 4.5f   $ 30 um wire
Vdr5 dr5i 0 PWL(0 0 2868p 0 2952p {vdd})   $ delta -90 ps
Rdr5 dr5i dr5 200
Rcr5 ck2i cr5 100
XSr5 dr5 cr5 qr5 vdd 0 tspc_dff
XLr5 qr5 cr5 qlr5 vdd 0 tspc_dff
Cwr5 qr5 0 4.5f   $ 30 um wire
Vdr6 dr6i 0 PWL(0 0 2878p 0 2962p {vdd})   $ delta -80 ps
Rdr6 dr6i dr6 200
Rcr6 ck2i cr6 100
XSr6 dr6 cr6 qr6 vdd 0 tspc_dff
XLr6 qr6 cr6 qlr6 vdd 0 tspc_dff
Cwr6 qr6 0 4.5f   $ 30 um wire
Vdr7 dr7i 0 PWL(0 0 2888p 0 2972p {vdd})   $ delta -70 ps
Rdr7 dr7i dr7 200
Rcr7 ck2i cr7 100
XSr7 dr7 cr7 qr7 vdd 0 tspc_dff
XLr7 qr7 cr7 qlr7 vdd 0 tspc_dff
Cwr7 qr7 0 4.5f   $ 30 um wire
Vdr8 dr8i 0 PWL(0 0 2898p 0 2982p {vdd})   $ delta -60 ps
Rdr8 dr8i dr8 200
Rcr8 ck2i cr8 100
XSr8 dr8 cr8 qr8 vdd 0 tspc_dff
XLr8 qr8 cr8 qlr8 vdd 0 tspc_dff
Cwr8 qr8 0 4.5f   $ 30 um wire
Vdr9 dr9i 0 PWL(0 0 2908p 0 2992p {vdd})   $ delta -50 ps
Rdr9 dr9i dr9 200
Rcr9 ck2i cr9 100
XSr9 dr9 cr9 qr9 vdd 0 tspc_dff
XLr9 qr9 cr9 qlr9 vdd 0 tspc_dff
Cwr9 qr9 0 4.5f   $ 30 um wire
Vdr10 dr10i 0 PWL(0 0 2918p 0 3002p {vdd})   $ delta -40 ps
Rdr10 dr10i dr10 200
Rcr10 ck2i cr10 100
XSr10 dr10 cr10 qr10 vdd 0 tspc_dff
XLr10 qr10 cr10 qlr10 vdd 0 tspc_dff
Cwr10 qr10 0 4.5f   $ 30 um wire
Vdr11 dr11i 0 PWL(0 0 2928p 0 3012p {vdd})   $ delta -30 ps
Rdr11 dr11i dr11 200
Rcr11 ck2i cr11 100
XSr11 dr11 cr11 qr11 vdd 0 tspc_dff
XLr11 qr11 cr11 qlr11 vdd 0 tspc_dff
Cwr11 qr11 0 4.5f   $ 30 um wire
Vdr12 dr12i 0 PWL(0 0 2938p 0 3022p {vdd})   $ delta -20 ps
Rdr12 dr12i dr12 200
Rcr12 ck2i cr12 100
XSr12 dr12 cr12 qr12 vdd 0 tspc_dff
XLr12 qr12 cr12 qlr12 vdd 0 tspc_dff
Cwr12 qr12 0 4.5f   $ 30 um wire
Vdr13 dr13i 0 PWL(0 0 2948p 0 3032p {vdd})   $ delta -10 ps
Rdr13 dr13i dr13 200
Rcr13 ck2i cr13 100
XSr13 dr13 cr13 qr13 vdd 0 tspc_dff
XLr13 qr13 cr13 qlr13 vdd 0 tspc_dff
Cwr13 qr13 0 4.5f   $ 30 um wire
Vdr14 dr14i 0 PWL(0 0 2958p 0 3042p {vdd})   $ delta 0 ps
Rdr14 dr14i dr14 200
Rcr14 ck2i cr14 100
XSr14 dr14 cr14 qr14 vdd 0 tspc_dff
XLr14 qr14 cr14 qlr14 vdd 0 tspc_dff
Cwr14 qr14 0 4.5f   $ 30 um wire
Vdr15 dr15i 0 PWL(0 0 2968p 0 3052p {vdd})   $ delta 10 ps
Rdr15 dr15i dr15 200
Rcr15 ck2i cr15 100
XSr15 dr15 cr15 qr15 vdd 0 tspc_dff
XLr15 qr15 cr15 qlr15 vdd 0 tspc_dff
Cwr15 qr15 0 4.5f   $ 30 um wire
Vdr16 dr16i 0 PWL(0 0 2978p 0 3062p {vdd})   $ delta 20 ps
Rdr16 dr16i dr16 200
Rcr16 ck2i cr16 100
XSr16 dr16 cr16 qr16 vdd 0 tspc_dff
XLr16 qr16 cr16 qlr16 vdd 0 tspc_dff
Cwr16 qr16 0 4.5f   $ 30 um wire
Vdr17 dr17i 0 PWL(0 0 2988p 0 3072p {vdd})   $ delta 30 ps
Rdr17 dr17i dr17 200
Rcr17 ck2i cr17 100
XSr17 dr17 cr17 qr17 vdd 0 tspc_dff
XLr17 qr17 cr17 qlr17 vdd 0 tspc_dff
Cwr17 qr17 0 4.5f   $ 30 um wire
Vdr18 dr18i 0 PWL(0 0 2998p 0 3082p {vdd})   $ delta 40 ps
Rdr18 dr18i dr18 200
Rcr18 ck2i cr18 100
XSr18 dr18 cr18 qr18 vdd 0 tspc_dff
XLr18 qr18 cr18 qlr18 vdd 0 tspc_dff
Cwr18 qr18 0 4.5f   $ 30 um wire
Vdr19 dr19i 0 PWL(0 0 3008p 0 3092p {vdd})   $ delta 50 ps
Rdr19 dr19i dr19 200
Rcr19 ck2i cr19 100
XSr19 dr19 cr19 qr19 vdd 0 tspc_dff
XLr19 qr19 cr19 qlr19 vdd 0 tspc_dff
Cwr19 qr19 0 4.5f   $ 30 um wire
Vdr20 dr20i 0 PWL(0 0 3018p 0 3102p {vdd})   $ delta 60 ps
Rdr20 dr20i dr20 200
Rcr20 ck2i cr20 100
XSr20 dr20 cr20 qr20 vdd 0 tspc_dff
XLr20 qr20 cr20 qlr20 vdd 0 tspc_dff
Cwr20 qr20 0 4.5f   $ 30 um wire
Vdf0 df0i 0 PWL(0 {vdd} 2818p {vdd} 2902p 0)   $ delta -140 ps
Rdf0 df0i df0 200
Rcf0 ck2i cf0 100
XSf0 df0 cf0 qf0 vdd 0 tspc_dff
XLf0 qf0 cf0 qlf0 vdd 0 tspc_dff
Cwf0 qf0 0 4.5f   $ 30 um wire
Vdf1 df1i 0 PWL(0 {vdd} 2828p {vdd} 2912p 0)   $ delta -130 ps
Rdf1 df1i df1 200
Rcf1 ck2i cf1 100
XSf1 df1 cf1 qf1 vdd 0 tspc_dff
XLf1 qf1 cf1 qlf1 vdd 0 tspc_dff
Cwf1 qf1 0 4.5f   $ 30 um wire
Vdf2 df2i 0 PWL(0 {vdd} 2838p {vdd} 2922p 0)   $ delta -120 ps
Rdf2 df2i df2 200
Rcf2 ck2i cf2 100
XSf2 df2 cf2 qf2 vdd 0 tspc_dff
XLf2 qf2 cf2 qlf2 vdd 0 tspc_dff
Cwf2 qf2 0 4.5f   $ 30 um wire
Vdf3 df3i 0 PWL(0 {vdd} 2848p {vdd} 2932p 0)   $ delta -110 ps
Rdf3 df3i df3 200
Rcf3 ck2i cf3 100
XSf3 df3 cf3 qf3 vdd 0 tspc_dff
XLf3 qf3 cf3 qlf3 vdd 0 tspc_dff
Cwf3 qf3 0 4.5f   $ 30 um wire
Vdf4 df4i 0 PWL(0 {vdd} 2858p {vdd} 2942p 0)   $ delta -100 ps
Rdf4 df4i df4 200
Rcf4 ck2i cf4 100
XSf4 df4 cf4 qf4 vdd 0 tspc_dff
XLf4 qf4 cf4 qlf4 vdd 0 tspc_dff
Cwf4 qf4 0 4.5f   $ 30 um wire
Vdf5 df5i 0 PWL(0 {vdd} 2868p {vdd} 2952p 0)   $ delta -90 ps
Rdf5 df5i df5 200
Rcf5 ck2i cf5 100
XSf5 df5 cf5 qf5 vdd 0 tspc_dff
XLf5 qf5 cf5 qlf5 vdd 0 tspc_dff
Cwf5 qf5 0 4.5f   $ 30 um wire
Vdf6 df6i 0 PWL(0 {vdd} 2878p {vdd} 2962p 0)   $ delta -80 ps
Rdf6 df6i df6 200
Rcf6 ck2i cf6 100
XSf6 df6 cf6 qf6 vdd 0 tspc_dff
XLf6 qf6 cf6 qlf6 vdd 0 tspc_dff
Cwf6 qf6 0 4.5f   $ 30 um wire
Vdf7 df7i 0 PWL(0 {vdd} 2888p {vdd} 2972p 0)   $ delta -70 ps
Rdf7 df7i df7 200
Rcf7 ck2i cf7 100
XSf7 df7 cf7 qf7 vdd 0 tspc_dff
XLf7 qf7 cf7 qlf7 vdd 0 tspc_dff
Cwf7 qf7 0 4.5f   $ 30 um wire
Vdf8 df8i 0 PWL(0 {vdd} 2898p {vdd} 2982p 0)   $ delta -60 ps
Rdf8 df8i df8 200
Rcf8 ck2i cf8 100
XSf8 df8 cf8 qf8 vdd 0 tspc_dff
XLf8 qf8 cf8 qlf8 vdd 0 tspc_dff
Cwf8 qf8 0 4.5f   $ 30 um wire
Vdf9 df9i 0 PWL(0 {vdd} 2908p {vdd} 2992p 0)   $ delta -50 ps
Rdf9 df9i df9 200
Rcf9 ck2i cf9 100
XSf9 df9 cf9 qf9 vdd 0 tspc_dff
XLf9 qf9 cf9 qlf9 vdd 0 tspc_dff
Cwf9 qf9 0 4.5f   $ 30 um wire
Vdf10 df10i 0 PWL(0 {vdd} 2918p {vdd} 3002p 0)   $ delta -40 ps
Rdf10 df10i df10 200
Rcf10 ck2i cf10 100
XSf10 df10 cf10 qf10 vdd 0 tspc_dff
XLf10 qf10 cf10 qlf10 vdd 0 tspc_dff
Cwf10 qf10 0 4.5f   $ 30 um wire
Vdf11 df11i 0 PWL(0 {vdd} 2928p {vdd} 3012p 0)   $ delta -30 ps
Rdf11 df11i df11 200
Rcf11 ck2i cf11 100
XSf11 df11 cf11 qf11 vdd 0 tspc_dff
XLf11 qf11 cf11 qlf11 vdd 0 tspc_dff
Cwf11 qf11 0 4.5f   $ 30 um wire
Vdf12 df12i 0 PWL(0 {vdd} 2938p {vdd} 3022p 0)   $ delta -20 ps
Rdf12 df12i df12 200
Rcf12 ck2i cf12 100
XSf12 df12 cf12 qf12 vdd 0 tspc_dff
XLf12 qf12 cf12 qlf12 vdd 0 tspc_dff
Cwf12 qf12 0 4.5f   $ 30 um wire
Vdf13 df13i 0 PWL(0 {vdd} 2948p {vdd} 3032p 0)   $ delta -10 ps
Rdf13 df13i df13 200
Rcf13 ck2i cf13 100
XSf13 df13 cf13 qf13 vdd 0 tspc_dff
XLf13 qf13 cf13 qlf13 vdd 0 tspc_dff
Cwf13 qf13 0 4.5f   $ 30 um wire
Vdf14 df14i 0 PWL(0 {vdd} 2958p {vdd} 3042p 0)   $ delta 0 ps
Rdf14 df14i df14 200
Rcf14 ck2i cf14 100
XSf14 df14 cf14 qf14 vdd 0 tspc_dff
XLf14 qf14 cf14 qlf14 vdd 0 tspc_dff
Cwf14 qf14 0 4.5f   $ 30 um wire
Vdf15 df15i 0 PWL(0 {vdd} 2968p {vdd} 3052p 0)   $ delta 10 ps
Rdf15 df15i df15 200
Rcf15 ck2i cf15 100
XSf15 df15 cf15 qf15 vdd 0 tspc_dff
XLf15 qf15 cf15 qlf15 vdd 0 tspc_dff
Cwf15 qf15 0 4.5f   $ 30 um wire
Vdf16 df16i 0 PWL(0 {vdd} 2978p {vdd} 3062p 0)   $ delta 20 ps
Rdf16 df16i df16 200
Rcf16 ck2i cf16 100
XSf16 df16 cf16 qf16 vdd 0 tspc_dff
XLf16 qf16 cf16 qlf16 vdd 0 tspc_dff
Cwf16 qf16 0 4.5f   $ 30 um wire
Vdf17 df17i 0 PWL(0 {vdd} 2988p {vdd} 3072p 0)   $ delta 30 ps
Rdf17 df17i df17 200
Rcf17 ck2i cf17 100
XSf17 df17 cf17 qf17 vdd 0 tspc_dff
XLf17 qf17 cf17 qlf17 vdd 0 tspc_dff
Cwf17 qf17 0 4.5f   $ 30 um wire
Vdf18 df18i 0 PWL(0 {vdd} 2998p {vdd} 3082p 0)   $ delta 40 ps
Rdf18 df18i df18 200
Rcf18 ck2i cf18 100
XSf18 df18 cf18 qf18 vdd 0 tspc_dff
XLf18 qf18 cf18 qlf18 vdd 0 tspc_dff
Cwf18 qf18 0 4.5f   $ 30 um wire
Vdf19 df19i 0 PWL(0 {vdd} 3008p {vdd} 3092p 0)   $ delta 50 ps
Rdf19 df19i df19 200
Rcf19 ck2i cf19 100
XSf19 df19 cf19 qf19 vdd 0 tspc_dff
XLf19 qf19 cf19 qlf19 vdd 0 tspc_dff
Cwf19 qf19 0 4.5f   $ 30 um wire
Vdf20 df20i 0 PWL(0 {vdd} 3018p {vdd} 3102p 0)   $ delta 60 ps
Rdf20 df20i df20 200
Rcf20 ck2i cf20 100
XSf20 df20 cf20 qf20 vdd 0 tspc_dff
XLf20 qf20 cf20 qlf20 vdd 0 tspc_dff
Cwf20 qf20 0 4.5f   $ 30 um wire
.meas tran ar0 FIND v(qr0) AT=3.4n
.meas tran br0 FIND v(qr0) AT=4.6n
.meas tran nwr0 param='(ar0 > 0.8*vdd && br0 > 0.8*vdd) ? 1 : 0'
.meas tran odr0 param='(ar0 < 0.2*vdd && br0 < 0.2*vdd) ? 1 : 0'
.meas tran ar1 FIND v(qr1) AT=3.4n
.meas tran br1 FIND v(qr1) AT=4.6n
.meas tran nwr1 param='(ar1 > 0.8*vdd && br1 > 0.8*vdd) ? 1 : 0'
.meas tran odr1 param='(ar1 < 0.2*vdd && br1 < 0.2*vdd) ? 1 : 0'
.meas tran ar2 FIND v(qr2) AT=3.4n
.meas tran br2 FIND v(qr2) AT=4.6n
.meas tran nwr2 param='(ar2 > 0.8*vdd && br2 > 0.8*vdd) ? 1 : 0'
.meas tran odr2 param='(ar2 < 0.2*vdd && br2 < 0.2*vdd) ? 1 : 0'
.meas tran ar3 FIND v(qr3) AT=3.4n
.meas tran br3 FIND v(qr3) AT=4.6n
.meas tran nwr3 param='(ar3 > 0.8*vdd && br3 > 0.8*vdd) ? 1 : 0'
.meas tran odr3 param='(ar3 < 0.2*vdd && br3 < 0.2*vdd) ? 1 : 0'
.meas tran ar4 FIND v(qr4) AT=3.4n
.meas tran br4 FIND v(qr4) AT=4.6n
.meas tran nwr4 param='(ar4 > 0.8*vdd && br4 > 0.8*vdd) ? 1 : 0'
.meas tran odr4 param='(ar4 < 0.2*vdd && br4 < 0.2*vdd) ? 1 : 0'
.meas tran ar5 FIND v(qr5) AT=3.4n
.meas tran br5 FIND v(qr5) AT=4.6n
.meas tran nwr5 param='(ar5 > 0.8*vdd && br5 > 0.8*vdd) ? 1 : 0'
.meas tran odr5 param='(ar5 < 0.2*vdd && br5 < 0.2*vdd) ? 1 : 0'
.meas tran ar6 FIND v(qr6) AT=3.4n
.meas tran br6 FIND v(qr6) AT=4.6n
.meas tran nwr6 param='(ar6 > 0.8*vdd && br6 > 0.8*vdd) ? 1 : 0'
.meas tran odr6 param='(ar6 < 0.2*vdd && br6 < 0.2*vdd) ? 1 : 0'
.meas tran ar7 FIND v(qr7) AT=3.4n
.meas tran br7 FIND v(qr7) AT=4.6n
.meas tran nwr7 param='(ar7 > 0.8*vdd && br7 > 0.8*vdd) ? 1 : 0'
.meas tran odr7 param='(ar7 < 0.2*vdd && br7 < 0.2*vdd) ? 1 : 0'
.meas tran ar8 FIND v(qr8) AT=3.4n
.meas tran br8 FIND v(qr8) AT=4.6n
.meas tran nwr8 param='(ar8 > 0.8*vdd && br8 > 0.8*vdd) ? 1 : 0'
.meas tran odr8 param='(ar8 < 0.2*vdd && br8 < 0.2*vdd) ? 1 : 0'
.meas tran ar9 FIND v(qr9) AT=3.4n
.meas tran br9 FIND v(qr9) AT=4.6n
.meas tran nwr9 param='(ar9 > 0.8*vdd && br9 > 0.8*vdd) ? 1 : 0'
.meas tran odr9 param='(ar9 < 0.2*vdd && br9 < 0.2*vdd) ? 1 : 0'
.meas tran ar10 FIND v(qr10) AT=3.4n
.meas tran br10 FIND v(qr10) AT=4.6n
.meas tran nwr10 param='(ar10 > 0.8*vdd && br10 > 0.8*vdd) ? 1 : 0'
.meas tran odr10 param='(ar10 < 0.2*vdd && br10 < 0.2*vdd) ? 1 : 0'
.meas tran ar11 FIND v(qr11) AT=3.4n
.meas tran br11 FIND v(qr11) AT=4.6n
.meas tran nwr11 param='(ar11 > 0.8*vdd && br11 > 0.8*vdd) ? 1 : 0'
.meas tran odr11 param='(ar11 < 0.2*vdd && br11 < 0.2*vdd) ? 1 : 0'
.meas tran ar12 FIND v(qr12) AT=3.4n
.meas tran br12 FIND v(qr12) AT=4.6n
.meas tran nwr12 param='(ar12 > 0.8*vdd && br12 > 0.8*vdd) ? 1 : 0'
.meas tran odr12 param='(ar12 < 0.2*vdd && br12 < 0.2*vdd) ? 1 : 0'
.meas tran ar13 FIND v(qr13) AT=3.4n
.meas tran br13 FIND v(qr13) AT=4.6n
.meas tran nwr13 param='(ar13 > 0.8*vdd && br13 > 0.8*vdd) ? 1 : 0'
.meas tran odr13 param='(ar13 < 0.2*vdd && br13 < 0.2*vdd) ? 1 : 0'
.meas tran ar14 FIND v(qr14) AT=3.4n
.meas tran br14 FIND v(qr14) AT=4.6n
.meas tran nwr14 param='(ar14 > 0.8*vdd && br14 > 0.8*vdd) ? 1 : 0'
.meas tran odr14 param='(ar14 < 0.2*vdd && br14 < 0.2*vdd) ? 1 : 0'
.meas tran ar15 FIND v(qr15) AT=3.4n
.meas tran br15 FIND v(qr15) AT=4.6n
.meas tran nwr15 param='(ar15 > 0.8*vdd && br15 > 0.8*vdd) ? 1 : 0'
.meas tran odr15 param='(ar15 < 0.2*vdd && br15 < 0.2*vdd) ? 1 : 0'
.meas tran ar16 FIND v(qr16) AT=3.4n
.meas tran br16 FIND v(qr16) AT=4.6n
.meas tran nwr16 param='(ar16 > 0.8*vdd && br16 > 0.8*vdd) ? 1 : 0'
.meas tran odr16 param='(ar16 < 0.2*vdd && br16 < 0.2*vdd) ? 1 : 0'
.meas tran ar17 FIND v(qr17) AT=3.4n
.meas tran br17 FIND v(qr17) AT=4.6n
.meas tran nwr17 param='(ar17 > 0.8*vdd && br17 > 0.8*vdd) ? 1 : 0'
.meas tran odr17 param='(ar17 < 0.2*vdd && br17 < 0.2*vdd) ? 1 : 0'
.meas tran ar18 FIND v(qr18) AT=3.4n
.meas tran br18 FIND v(qr18) AT=4.6n
.meas tran nwr18 param='(ar18 > 0.8*vdd && br18 > 0.8*vdd) ? 1 : 0'
.meas tran odr18 param='(ar18 < 0.2*vdd && br18 < 0.2*vdd) ? 1 : 0'
.meas tran ar19 FIND v(qr19) AT=3.4n
.meas tran br19 FIND v(qr19) AT=4.6n
.meas tran nwr19 param='(ar19 > 0.8*vdd && br19 > 0.8*vdd) ? 1 : 0'
.meas tran odr19 param='(ar19 < 0.2*vdd && br19 < 0.2*vdd) ? 1 : 0'
.meas tran ar20 FIND v(qr20) AT=3.4n
.meas tran br20 FIND v(qr20) AT=4.6n
.meas tran nwr20 param='(ar20 > 0.8*vdd && br20 > 0.8*vdd) ? 1 : 0'
.meas tran odr20 param='(ar20 < 0.2*vdd && br20 < 0.2*vdd) ? 1 : 0'
.meas tran pnr0 param='nwr0'
.meas tran pnr1 param='pnr0*nwr1'
.meas tran pnr2 param='pnr1*nwr2'
.meas tran pnr3 param='pnr2*nwr3'
.meas tran pnr4 param='pnr3*nwr4'
.meas tran pnr5 param='pnr4*nwr5'
.meas tran pnr6 param='pnr5*nwr6'
.meas tran pnr7 param='pnr6*nwr7'
.meas tran pnr8 param='pnr7*nwr8'
.meas tran pnr9 param='pnr8*nwr9'
.meas tran pnr10 param='pnr9*nwr10'
.meas tran pnr11 param='pnr10*nwr11'
.meas tran pnr12 param='pnr11*nwr12'
.meas tran pnr13 param='pnr12*nwr13'
.meas tran pnr14 param='pnr13*nwr14'
.meas tran pnr15 param='pnr14*nwr15'
.meas tran pnr16 param='pnr15*nwr16'
.meas tran pnr17 param='pnr16*nwr17'
.meas tran pnr18 param='pnr17*nwr18'
.meas tran pnr19 param='pnr18*nwr19'
.meas tran pnr20 param='pnr19*nwr20'
.meas tran por20 param='odr20'
.meas tran por19 param='por20*odr19'
.meas tran por18 param='por19*odr18'
.meas tran por17 param='por18*odr17'
.meas tran por16 param='por17*odr16'
.meas tran por15 param='por16*odr15'
.meas tran por14 param='por15*odr14'
.meas tran por13 param='por14*odr13'
.meas tran por12 param='por13*odr12'
.meas tran por11 param='por12*odr11'
.meas tran por10 param='por11*odr10'
.meas tran por9 param='por10*odr9'
.meas tran por8 param='por9*odr8'
.meas tran por7 param='por8*odr7'
.meas tran por6 param='por7*odr6'
.meas tran por5 param='por6*odr5'
.meas tran por4 param='por5*odr4'
.meas tran por3 param='por4*odr3'
.meas tran por2 param='por3*odr2'
.meas tran por1 param='por2*odr1'
.meas tran por0 param='por1*odr0'
.meas tran knr param='pnr0+pnr1+pnr2+pnr3+pnr4+pnr5+pnr6+pnr7+pnr8+pnr9+pnr10+pnr11+pnr12+pnr13+pnr14+pnr15+pnr16+pnr17+pnr18+pnr19+pnr20'
.meas tran kor param='por0+por1+por2+por3+por4+por5+por6+por7+por8+por9+por10+por11+por12+por13+por14+por15+por16+por17+por18+por19+por20'
.meas tran setup_r_ps param='knr > 0 ? (0 - (-140 + 10*(knr-1))) : 999'
.meas tran hold_r_ps param='kor > 0 ? (60 - 10*(kor-1)) : 999'
.meas tran aperture_r_ps param='setup_r_ps + hold_r_ps'   $ width of the window that is neither (<= step: clean)
.meas tran af0 FIND v(qf0) AT=3.4n
.meas tran bf0 FIND v(qf0) AT=4.6n
.meas tran nwf0 param='(af0 < 0.2*vdd && bf0 < 0.2*vdd) ? 1 : 0'
.meas tran odf0 param='(af0 > 0.8*vdd && bf0 > 0.8*vdd) ? 1 : 0'
.meas tran af1 FIND v(qf1) AT=3.4n
.meas tran bf1 FIND v(qf1) AT=4.6n
.meas tran nwf1 param='(af1 < 0.2*vdd && bf1 < 0.2*vdd) ? 1 : 0'
.meas tran odf1 param='(af1 > 0.8*vdd && bf1 > 0.8*vdd) ? 1 : 0'
.meas tran af2 FIND v(qf2) AT=3.4n
.meas tran bf2 FIND v(qf2) AT=4.6n
.meas tran nwf2 param='(af2 < 0.2*vdd && bf2 < 0.2*vdd) ? 1 : 0'
.meas tran odf2 param='(af2 > 0.8*vdd && bf2 > 0.8*vdd) ? 1 : 0'
.meas tran af3 FIND v(qf3) AT=3.4n
.meas tran bf3 FIND v(qf3) AT=4.6n
.meas tran nwf3 param='(af3 < 0.2*vdd && bf3 < 0.2*vdd) ? 1 : 0'
.meas tran odf3 param='(af3 > 0.8*vdd && bf3 > 0.8*vdd) ? 1 : 0'
.meas tran af4 FIND v(qf4) AT=3.4n
.meas tran bf4 FIND v(qf4) AT=4.6n
.meas tran nwf4 param='(af4 < 0.2*vdd && bf4 < 0.2*vdd) ? 1 : 0'
.meas tran odf4 param='(af4 > 0.8*vdd && bf4 > 0.8*vdd) ? 1 : 0'
.meas tran af5 FIND v(qf5) AT=3.4n
.meas tran bf5 FIND v(qf5) AT=4.6n
.meas tran nwf5 param='(af5 < 0.2*vdd && bf5 < 0.2*vdd) ? 1 : 0'
.meas tran odf5 param='(af5 > 0.8*vdd && bf5 > 0.8*vdd) ? 1 : 0'
.meas tran af6 FIND v(qf6) AT=3.4n
.meas tran bf6 FIND v(qf6) AT=4.6n
.meas tran nwf6 param='(af6 < 0.2*vdd && bf6 < 0.2*vdd) ? 1 : 0'
.meas tran odf6 param='(af6 > 0.8*vdd && bf6 > 0.8*vdd) ? 1 : 0'
.meas tran af7 FIND v(qf7) AT=3.4n
.meas tran bf7 FIND v(qf7) AT=4.6n
.meas tran nwf7 param='(af7 < 0.2*vdd && bf7 < 0.2*vdd) ? 1 : 0'
.meas tran odf7 param='(af7 > 0.8*vdd && bf7 > 0.8*vdd) ? 1 : 0'
.meas tran af8 FIND v(qf8) AT=3.4n
.meas tran bf8 FIND v(qf8) AT=4.6n
.meas tran nwf8 param='(af8 < 0.2*vdd && bf8 < 0.2*vdd) ? 1 : 0'
.meas tran odf8 param='(af8 > 0.8*vdd && bf8 > 0.8*vdd) ? 1 : 0'
.meas tran af9 FIND v(qf9) AT=3.4n
.meas tran bf9 FIND v(qf9) AT=4.6n
.meas tran nwf9 param='(af9 < 0.2*vdd && bf9 < 0.2*vdd) ? 1 : 0'
.meas tran odf9 param='(af9 > 0.8*vdd && bf9 > 0.8*vdd) ? 1 : 0'
.meas tran af10 FIND v(qf10) AT=3.4n
.meas tran bf10 FIND v(qf10) AT=4.6n
.meas tran nwf10 param='(af10 < 0.2*vdd && bf10 < 0.2*vdd) ? 1 : 0'
.meas tran odf10 param='(af10 > 0.8*vdd && bf10 > 0.8*vdd) ? 1 : 0'
.meas tran af11 FIND v(qf11) AT=3.4n
.meas tran bf11 FIND v(qf11) AT=4.6n
.meas tran nwf11 param='(af11 < 0.2*vdd && bf11 < 0.2*vdd) ? 1 : 0'
.meas tran odf11 param='(af11 > 0.8*vdd && bf11 > 0.8*vdd) ? 1 : 0'
.meas tran af12 FIND v(qf12) AT=3.4n
.meas tran bf12 FIND v(qf12) AT=4.6n
.meas tran nwf12 param='(af12 < 0.2*vdd && bf12 < 0.2*vdd) ? 1 : 0'
.meas tran odf12 param='(af12 > 0.8*vdd && bf12 > 0.8*vdd) ? 1 : 0'
.meas tran af13 FIND v(qf13) AT=3.4n
.meas tran bf13 FIND v(qf13) AT=4.6n
.meas tran nwf13 param='(af13 < 0.2*vdd && bf13 < 0.2*vdd) ? 1 : 0'
.meas tran odf13 param='(af13 > 0.8*vdd && bf13 > 0.8*vdd) ? 1 : 0'
.meas tran af14 FIND v(qf14) AT=3.4n
.meas tran bf14 FIND v(qf14) AT=4.6n
.meas tran nwf14 param='(af14 < 0.2*vdd && bf14 < 0.2*vdd) ? 1 : 0'
.meas tran odf14 param='(af14 > 0.8*vdd && bf14 > 0.8*vdd) ? 1 : 0'
.meas tran af15 FIND v(qf15) AT=3.4n
.meas tran bf15 FIND v(qf15) AT=4.6n
.meas tran nwf15 param='(af15 < 0.2*vdd && bf15 < 0.2*vdd) ? 1 : 0'
.meas tran odf15 param='(af15 > 0.8*vdd && bf15 > 0.8*vdd) ? 1 : 0'
.meas tran af16 FIND v(qf16) AT=3.4n
.meas tran bf16 FIND v(qf16) AT=4.6n
.meas tran nwf16 param='(af16 < 0.2*vdd && bf16 < 0.2*vdd) ? 1 : 0'
.meas tran odf16 param='(af16 > 0.8*vdd && bf16 > 0.8*vdd) ? 1 : 0'
.meas tran af17 FIND v(qf17) AT=3.4n
.meas tran bf17 FIND v(qf17) AT=4.6n
.meas tran nwf17 param='(af17 < 0.2*vdd && bf17 < 0.2*vdd) ? 1 : 0'
.meas tran odf17 param='(af17 > 0.8*vdd && bf17 > 0.8*vdd) ? 1 : 0'
.meas tran af18 FIND v(qf18) AT=3.4n
.meas tran bf18 FIND v(qf18) AT=4.6n
.meas tran nwf18 param='(af18 < 0.2*vdd && bf18 < 0.2*vdd) ? 1 : 0'
.meas tran odf18 param='(af18 > 0.8*vdd && bf18 > 0.8*vdd) ? 1 : 0'
.meas tran af19 FIND v(qf19) AT=3.4n
.meas tran bf19 FIND v(qf19) AT=4.6n
.meas tran nwf19 param='(af19 < 0.2*vdd && bf19 < 0.2*vdd) ? 1 : 0'
.meas tran odf19 param='(af19 > 0.8*vdd && bf19 > 0.8*vdd) ? 1 : 0'
.meas tran af20 FIND v(qf20) AT=3.4n
.meas tran bf20 FIND v(qf20) AT=4.6n
.meas tran nwf20 param='(af20 < 0.2*vdd && bf20 < 0.2*vdd) ? 1 : 0'
.meas tran odf20 param='(af20 > 0.8*vdd && bf20 > 0.8*vdd) ? 1 : 0'
.meas tran pnf0 param='nwf0'
.meas tran pnf1 param='pnf0*nwf1'
.meas tran pnf2 param='pnf1*nwf2'
.meas tran pnf3 param='pnf2*nwf3'
.meas tran pnf4 param='pnf3*nwf4'
.meas tran pnf5 param='pnf4*nwf5'
.meas tran pnf6 param='pnf5*nwf6'
.meas tran pnf7 param='pnf6*nwf7'
.meas tran pnf8 param='pnf7*nwf8'
.meas tran pnf9 param='pnf8*nwf9'
.meas tran pnf10 param='pnf9*nwf10'
.meas tran pnf11 param='pnf10*nwf11'
.meas tran pnf12 param='pnf11*nwf12'
.meas tran pnf13 param='pnf12*nwf13'
.meas tran pnf14 param='pnf13*nwf14'
.meas tran pnf15 param='pnf14*nwf15'
.meas tran pnf16 param='pnf15*nwf16'
.meas tran pnf17 param='pnf16*nwf17'
.meas tran pnf18 param='pnf17*nwf18'
.meas tran pnf19 param='pnf18*nwf19'
.meas tran pnf20 param='pnf19*nwf20'
.meas tran pof20 param='odf20'
.meas tran pof19 param='pof20*odf19'
.meas tran pof18 param='pof19*odf18'
.meas tran pof17 param='pof18*odf17'
.meas tran pof16 param='pof17*odf16'
.meas tran pof15 param='pof16*odf15'
.meas tran pof14 param='pof15*odf14'
.meas tran pof13 param='pof14*odf13'
.meas tran pof12 param='pof13*odf12'
.meas tran pof11 param='pof12*odf11'
.meas tran pof10 param='pof11*odf10'
.meas tran pof9 param='pof10*odf9'
.meas tran pof8 param='pof9*odf8'
.meas tran pof7 param='pof8*odf7'
.meas tran pof6 param='pof7*odf6'
.meas tran pof5 param='pof6*odf5'
.meas tran pof4 param='pof5*odf4'
.meas tran pof3 param='pof4*odf3'
.meas tran pof2 param='pof3*odf2'
.meas tran pof1 param='pof2*odf1'
.meas tran pof0 param='pof1*odf0'
.meas tran knf param='pnf0+pnf1+pnf2+pnf3+pnf4+pnf5+pnf6+pnf7+pnf8+pnf9+pnf10+pnf11+pnf12+pnf13+pnf14+pnf15+pnf16+pnf17+pnf18+pnf19+pnf20'
.meas tran kof param='pof0+pof1+pof2+pof3+pof4+pof5+pof6+pof7+pof8+pof9+pof10+pof11+pof12+pof13+pof14+pof15+pof16+pof17+pof18+pof19+pof20'
.meas tran setup_f_ps param='knf > 0 ? (0 - (-140 + 10*(knf-1))) : 999'
.meas tran hold_f_ps param='kof > 0 ? (60 - 10*(kof-1)) : 999'
.meas tran aperture_f_ps param='setup_f_ps + hold_f_ps'   $ width of the window that is neither (<= step: clean)
.meas tran setup_ps param='max(setup_r_ps, setup_f_ps)'
.meas tran hold_ps param='max(hold_r_ps, hold_f_ps)'
.meas tran tdchk TRIG v(ck2i) VAL='vdd/2' RISE=2 TARG v(dr0) VAL='vdd/2' RISE=1
.meas tran d_edge_check_ps param='tdchk*1e12'   $ should be delta[0] = -140

* ---------- (3) shift chain of four flops at 500 MHz ----------
Vck3 ck3i 0 PULSE(0 {vdd} 958.3p 83.33p 83.33p 916.7p 2000p)
Vd3 d3i 0 PWL(0p 0 1958p 0 2042p {vdd} 5958p {vdd} 6042p 0 7958p 0 8042p {vdd} 9958p {vdd} 1.004e+04p 0)   $ pattern 01101000, one bit per 2 ns cycle
Rd3 d3i c3d0 200
Rck30 ck3i ck30 100
XC0 c3d0 ck30 c3d1 vdd 0 tspc_dff
Cw30 c3d1 0 4.5f   $ 30 um wire to the next flop
Rck31 ck3i ck31 100
XC1 c3d1 ck31 c3d2 vdd 0 tspc_dff
Cw31 c3d2 0 4.5f   $ 30 um wire to the next flop
Rck32 ck3i ck32 100
XC2 c3d2 ck32 c3d3 vdd 0 tspc_dff
Cw32 c3d3 0 4.5f   $ 30 um wire to the next flop
Rck33 ck3i ck33 100
XC3 c3d3 ck33 c3d4 vdd 0 tspc_dff
Cw33 c3d4 0 4.5f   $ 30 um wire to the next flop
Rck34 ck3i ck34 100
XC4L c3d4 ck34 c3q5 vdd 0 tspc_dff   $ load of the last flop: one tspc_dff D
.meas tran ch0 FIND v(c3d4) AT=7.9n
.meas tran che0 param='(ch0 > 0.2*vdd) ? 1 : 0'
.meas tran ch1 FIND v(c3d4) AT=9.9n
.meas tran che1 param='(ch1 < 0.8*vdd) ? 1 : 0'
.meas tran ch2 FIND v(c3d4) AT=11.9n
.meas tran che2 param='(ch2 < 0.8*vdd) ? 1 : 0'
.meas tran ch3 FIND v(c3d4) AT=13.9n
.meas tran che3 param='(ch3 > 0.2*vdd) ? 1 : 0'
.meas tran ch4 FIND v(c3d4) AT=15.9n
.meas tran che4 param='(ch4 < 0.8*vdd) ? 1 : 0'
.meas tran ch5 FIND v(c3d4) AT=17.9n
.meas tran che5 param='(ch5 > 0.2*vdd) ? 1 : 0'
.meas tran ch6 FIND v(c3d4) AT=19.9n
.meas tran che6 param='(ch6 > 0.2*vdd) ? 1 : 0'
.meas tran ch7 FIND v(c3d4) AT=21.9n
.meas tran che7 param='(ch7 > 0.2*vdd) ? 1 : 0'
.meas tran chain_errors param='che0+che1+che2+che3+che4+che5+che6+che7'
.meas tran chain_bits param='8'

* ---------- (4) divide-by-2 at 500 MHz, from the DC operating point (no .ic), and from a supply ramp ----------
Vck4 ck4i 0 PULSE(0 {vdd} 958.3p 83.33p 83.33p 916.7p 2000p)
Rck4 ck4i ck4 100
XDV dvd ck4 dvq vdiv 0 tspc_dff
XDVI dvq dvd vinv 0 cmos_inv
Cw4 dvd 0 4.5f   $ 30 um wire from the inverter back to D
* clk_buf stand-in (kit transistors, two inverters) driving 16 tspc_dff CLK inputs + 200 um of wire
XB1P b1 dvq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1N b1 dvq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P ck250 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
XB2N ck250 b1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4
Cw4b ck250 0 30f   $ 200 um of clock wire to the 16 output flops
XO0 vdd ck250 o0 vdd 0 tspc_dff
Cwo0 o0 0 10f   $ logic input
XO1 0 ck250 o1 vdd 0 tspc_dff
Cwo1 o1 0 10f   $ logic input
XO2 vdd ck250 o2 vdd 0 tspc_dff
Cwo2 o2 0 10f   $ logic input
XO3 0 ck250 o3 vdd 0 tspc_dff
Cwo3 o3 0 10f   $ logic input
XO4 vdd ck250 o4 vdd 0 tspc_dff
Cwo4 o4 0 10f   $ logic input
XO5 0 ck250 o5 vdd 0 tspc_dff
Cwo5 o5 0 10f   $ logic input
XO6 vdd ck250 o6 vdd 0 tspc_dff
Cwo6 o6 0 10f   $ logic input
XO7 0 ck250 o7 vdd 0 tspc_dff
Cwo7 o7 0 10f   $ logic input
XO8 vdd ck250 o8 vdd 0 tspc_dff
Cwo8 o8 0 10f   $ logic input
XO9 0 ck250 o9 vdd 0 tspc_dff
Cwo9 o9 0 10f   $ logic input
XO10 vdd ck250 o10 vdd 0 tspc_dff
Cwo10 o10 0 10f   $ logic input
XO11 0 ck250 o11 vdd 0 tspc_dff
Cwo11 o11 0 10f   $ logic input
XO12 vdd ck250 o12 vdd 0 tspc_dff
Cwo12 o12 0 10f   $ logic input
XO13 0 ck250 o13 vdd 0 tspc_dff
Cwo13 o13 0 10f   $ logic input
XO14 vdd ck250 o14 vdd 0 tspc_dff
Cwo14 o14 0 10f   $ logic input
XO15 0 ck250 o15 vdd 0 tspc_dff
Cwo15 o15 0 10f   $ logic input
.meas tran dv_t1 WHEN v(dvq)='vdd/2' RISE=2
.meas tran dv_t2 WHEN v(dvq)='vdd/2' RISE=4
.meas tran dv_period_ns param='(dv_t2-dv_t1)/2*1e9'
.meas tran dv_min MIN v(dvq) FROM=14n TO=22n
.meas tran dv_max MAX v(dvq) FROM=14n TO=22n
.meas tran ck250_min MIN v(ck250) FROM=14n TO=22n
.meas tran ck250_max MAX v(ck250) FROM=14n TO=22n
.meas tran o0_min MIN v(o0) FROM=14n TO=22n
.meas tran o1_max MAX v(o1) FROM=14n TO=22n
.meas tran div2_a_ok param='(abs(dv_period_ns-4) < 0.05 && dv_min < 0.1*vdd && dv_max > 0.9*vdd && o0_min > 0.9*vdd && o1_max < 0.1*vdd) ? 1 : 0'
* second divider whose own supply ramps from 0 to vdd in 1 ns while the clock runs (power-up)
Vramp vramp 0 PWL(0 0 1n {vdd})
Rramp vramp vdr 1   $ supply rail
Rck4r ck4i ck4r 100
XDVR dvrd ck4r dvrq vdr 0 tspc_dff
XDVRI dvrq dvrd vdr 0 cmos_inv
Cw4r dvrd 0 4.5f   $ 30 um wire
XLDR dvrq ck4r dvrl vdd 0 tspc_dff   $ load: one tspc_dff D (stands for the clk_buf input)
Cw4r2 dvrq 0 4.5f   $ 30 um wire
.meas tran dvr_t1 WHEN v(dvrq)='vdd/2' RISE=2
.meas tran dvr_t2 WHEN v(dvrq)='vdd/2' RISE=4
.meas tran dvr_period_ns param='(dvr_t2-dvr_t1)/2*1e9'
.meas tran dvr_min MIN v(dvrq) FROM=14n TO=22n
.meas tran dvr_max MAX v(dvrq) FROM=14n TO=22n
.meas tran div2_b_ok param='(abs(dvr_period_ns-4) < 0.05 && dvr_min < 0.1*vdd && dvr_max > 0.9*vdd) ? 1 : 0'
.meas tran div2_ok param='div2_a_ok*div2_b_ok'
.meas tran tdvq WHEN v(dvq)='vdd/2' CROSS=1 TD=15n
.meas tran div2_clk_q_ps param='(tdvq-15n)*1e12'   $ clock (50 %) rises at 15 ns
.meas tran i_div_flop_avg AVG i(Vdiv) FROM=14n TO=22n
.meas tran i_div_inv_avg AVG i(Vinv) FROM=14n TO=22n

* ---------- (5) holding at 250 MHz (2 ns phases): D held 1, D held 0, and D falling just after the edge ----------
Vck5 ck5i 0 PULSE(0 {vdd} 1958p 83.33p 83.33p 1917p 4000p)
Rck50 ck5i ck50 100
Vd50 d50i 0 {vdd}
Rd50 d50i d50 200
XH0 d50 ck50 h0 vdd 0 tspc_dff
XHL0 h0 ck50 hl0 vdd 0 tspc_dff
Cw50 h0 0 4.5f   $ 30 um wire
Rck51 ck5i ck51 100
Vd51 d51i 0 0
Rd51 d51i d51 200
XH1 d51 ck51 h1 vdd 0 tspc_dff
XHL1 h1 ck51 hl1 vdd 0 tspc_dff
Cw51 h1 0 4.5f   $ 30 um wire
Rck52 ck5i ck52 100
Vd52 d52i 0 PWL(0 {vdd} 2258p {vdd} 2342p 0 5658p 0 5742p {vdd} 6258p {vdd} 6342p 0 9658p 0 9742p {vdd} 1.026e+04p {vdd} 1.034e+04p 0 1.366e+04p 0 1.374e+04p {vdd} 1.426e+04p {vdd} 1.434e+04p 0 1.766e+04p 0 1.774e+04p {vdd} 1.826e+04p {vdd} 1.834e+04p 0 2.166e+04p 0 2.174e+04p {vdd})
Rd52 d52i d52 200
XH2 d52 ck52 h2 vdd 0 tspc_dff
XHL2 h2 ck52 hl2 vdd 0 tspc_dff
Cw52 h2 0 4.5f   $ 30 um wire
.meas tran h0_min MIN v(h0) FROM=14.5n TO=18.5n
.meas tran h1_max MAX v(h1) FROM=14.5n TO=18.5n
.meas tran h2_min MIN v(h2) FROM=14.5n TO=18.5n
.meas tran qb0_max MAX v(xh0.qb) FROM=16.2n TO=18n   $ QB low, floating in the low phase
.meas tran qb1_min MIN v(xh1.qb) FROM=16.2n TO=18n   $ QB high, floating in the low phase
.meas tran y0_min MIN v(xh0.y) FROM=14.2n TO=16n     $ Y high, floating in the high phase
.meas tran x2_max MAX v(xh2.x) FROM=14.5n TO=16n     $ X low, floating in the high phase with D = 0
.meas tran q_droop_mv param='max(max(vdd-h0_min, h1_max), vdd-h2_min)*1000'
.meas tran qb_droop_mv param='max(qb0_max, vdd-qb1_min)*1000'
.meas tran y_droop_mv param='(vdd-y0_min)*1000'
.meas tran x_rise_mv param='x2_max*1000'
.meas tran hold_ok param='(q_droop_mv < 0.1*vdd*1000) ? 1 : 0'

* ---------- (6) input capacitance: charge the clock (or D) source delivers over one edge / vdd ----------
Vck6 ck6 0 PULSE(0 {vdd} 958.3p 83.33p 83.33p 916.7p 2000p)
Rck6 ck6 ck6a 100
XCIN 0 ck6a q6 vdd 0 tspc_dff
XCINL q6 ck6a q6l vdd 0 tspc_dff
Vck6d ck6d 0 PULSE(0 {vdd} 1.458n 83.33p 83.33p 1.9167n 4n)   $ D edges mid-way in the clock low phase
Rck6d ck6d ck6e 100
Vck6c ck6c 0 PULSE(0 {vdd} 0.958n 83.33p 83.33p 0.9167n 2n)
Rck6c ck6c ck6f 100
XDIN ck6e ck6f q6d vdd 0 tspc_dff
XDINL q6d ck6f q6dl vdd 0 tspc_dff
Cw6 q6d 0 4.5f   $ 30 um wire
.meas tran qck_r INTEG i(Vck6) FROM=10.85n TO=11.3n
.meas tran qck_f INTEG i(Vck6) FROM=11.85n TO=12.3n
.meas tran clk_cin_ff param='(abs(qck_r)+abs(qck_f))/2/vdd*1e15'
.meas tran qd_r INTEG i(Vck6d) FROM=9.35n TO=9.8n
.meas tran qd_f INTEG i(Vck6d) FROM=11.35n TO=11.8n
.meas tran d_cin_ff param='(abs(qd_r)+abs(qd_f))/2/vdd*1e15'

* ---------- figures ----------
.meas tran i_dff_500m_ua param='-i_dut_avg*1e6'   $ one flop, D toggling every cycle, driving its load
.meas tran i_dff_idle_ua param='-i_idl_avg*1e6'   $ one flop, D static, clock running at 500 MHz
.meas tran i_div2_ua param='-(i_div_flop_avg+i_div_inv_avg)*1e6'   $ divide-by-2 flop + inverter
.meas tran i_inv_ua param='-i_div_inv_avg*1e6'
.tran 5p 22.5n
.end
