* tb_cml_pi8: the rotator core, two cml_sel4 into cml_pi8, swept over all 64 codes in one transient
*
* Even cml_sel4 on (PH0,PH4),(PH2,PH6) -> EP/EN, odd cml_sel4 on (PH1,PH5),(PH3,PH7) -> OP/ON, into
* cml_pi8, with the rotator's 40 um routes (6 fF a side, as rx/rotator.sp). Output load: the cml2cmos
* stand-in, a CML pair with two nfet_01v8_lvt w=4 l=0.15 gates per side, plus 50 um of wire (7.5 fF a side).
* Phase nets: 45 fF of wire (300 um) plus three more rotators' selector pins (about 5 fF each): 60 fF each.
* Bias: the four IB of the rotator tied (two selectors, the interpolator and a stand-in unit diode for
* cml2cmos), 200 uA from the bench part with rp = 10 Meg (the bias block's PMOS mirror output).
* Code map (docs/interfaces.md): c = 0..63, k = c div 8, m = c mod 8; k even: SE index k/2, SO index k/2,
* W0..W(m-1) = 1; k odd: SO index (k-1)/2, SE index ((k+1)/2) mod 4, W0..W(7-m) = 1.
* Sweep: code c is applied at tchg(c) = 2 ns + DNOM + c x (4 ns + 31.25 ps), all controls at once, CMOS
* 0/VDD through 1 kohm with 50 ps edges (the logic registers them together). Code c's settled period is the
* third after PH0's rise start tref(c) = 5 ns + c x 4 ns; its rising differential zero crossing of
* v(outp) - v(outn) is searched from td(c) = tref(c) + DNOM + c x 31.25 ps - 1 ns, 2 ns after the change,
* and is expected 1 ns after td(c), so a delay error under +-1 ns is found unambiguously.
* Figures: delay_cN = crossing - tref(N) (the output phase, s, measured from PH0's rise start);
*   lsb_ps: least-squares slope over the 64 codes (ideal 31.25 ps); inl_deg: worst |deviation| from that best
*   straight line (least squares), in degrees of the 500 MHz clock (2000 ps = 360 degrees); inl_ideal_deg:
*   worst |deviation| from the ideal 31.25 ps/code line through the mean; dnl_deg: worst |step - 31.25 ps|
*   over the 64 steps including the wrap from code 63 to code 0 (delay_c0 + 2000 ps - delay_c63);
*   vdpp_min: smallest differential peak-to-peak output over the 64 settled periods; tr_c0 / tr_c4: 20-80 %
*   rise of the output at codes 0 and 4 (levels -0.24 / +0.24 V, 20 and 80 % of the nominal 0.8 Vppd);
*   cm_out: mean output common mode over the sweep; vtail_pi_min / vtail_sel_min: lowest drain voltage of
*   interpolator cell 0's and the even selector's tail mirrors in code 0's settled period (headroom: they
*   stay saturated above about 0.25 V); vtail_pi_glitch: the lowest over the whole sweep, the dip while a
*   cell's steering switches hand over (break before make when Wi falls); icore: mean supply current of the
*   two selectors and the interpolator (tails and loads; the 150 uA of their three IB diodes comes from the
*   IB source).
* DNOM = 300 ps (the first guess of the code-0 delay; only the search windows depend on it).
.include bench/parts/phases.sp
.include bench/parts/ibias.sp

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
Cph0 ph0 0 60f
Cph1 ph1 0 60f
Cph2 ph2 0 60f
Cph3 ph3 0 60f
Cph4 ph4 0 60f
Cph5 ph5 0 60f
Cph6 ph6 0 60f
Cph7 ph7 0 60f

* rotator core
Xsele ph0 ph4 ph2 ph6 se0 se1 se2 se3 ep en ib vddc 0 cml_sel4
Xselo ph1 ph5 ph3 ph7 so0 so1 so2 so3 op on ib vddc 0 cml_sel4
Cwep ep 0 6f
Cwen en 0 6f
Cwop op 0 6f
Cwon on 0 6f
Xpi ep en op on w0 w1 w2 w3 w4 w5 w6 w7 outp outn ib vddc 0 cml_pi8
* cml2cmos stand-in: its unit IB diode, and a CML pair with two nfet_01v8_lvt w=4 l=0.15 gates per side
XDc2c ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwoutp outp 0 7.5f
Cwoutn outn 0 7.5f
XL1 dn outp tl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 dp outn tl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
RL1 vdd dn 4k
RL2 vdd dp 4k
ItL tl 0 100u
Xib ib ibias_src i=200u rp=10Meg

* controls: CMOS 0/VDD through 1 kohm, 50 ps edges
Vse0 se0s 0 PWL(0.00000n {vdd} 34.55000n {vdd} 34.60000n 0 228.05000n 0 228.10000n {vdd})
Rse0 se0s se0 1k
Vse1 se1s 0 PWL(0.00000n 0 34.55000n 0 34.60000n {vdd} 99.05000n {vdd} 99.10000n 0)
Rse1 se1s se1 1k
Vse2 se2s 0 PWL(0.00000n 0 99.05000n 0 99.10000n {vdd} 163.55000n {vdd} 163.60000n 0)
Rse2 se2s se2 1k
Vse3 se3s 0 PWL(0.00000n 0 163.55000n 0 163.60000n {vdd} 228.05000n {vdd} 228.10000n 0)
Rse3 se3s se3 1k
Vso0 so0s 0 PWL(0.00000n {vdd} 66.80000n {vdd} 66.85000n 0)
Rso0 so0s so0 1k
Vso1 so1s 0 PWL(0.00000n 0 66.80000n 0 66.85000n {vdd} 131.30000n {vdd} 131.35000n 0)
Rso1 so1s so1 1k
Vso2 so2s 0 PWL(0.00000n 0 131.30000n 0 131.35000n {vdd} 195.80000n {vdd} 195.85000n 0)
Rso2 so2s so2 1k
Vso3 so3s 0 PWL(0.00000n 0 195.80000n 0 195.85000n {vdd})
Rso3 so3s so3 1k
Vw0 w0s 0 PWL(0.00000n 0 6.33125n 0 6.38125n {vdd} 66.80000n {vdd} 66.85000n 0 70.83125n 0 70.88125n {vdd} 131.30000n {vdd} 131.35000n 0 135.33125n 0 135.38125n {vdd} 195.80000n {vdd} 195.85000n 0 199.83125n 0 199.88125n {vdd})
Rw0 w0s w0 1k
Vw1 w1s 0 PWL(0.00000n 0 10.36250n 0 10.41250n {vdd} 62.76875n {vdd} 62.81875n 0 74.86250n 0 74.91250n {vdd} 127.26875n {vdd} 127.31875n 0 139.36250n 0 139.41250n {vdd} 191.76875n {vdd} 191.81875n 0 203.86250n 0 203.91250n {vdd} 256.26875n {vdd} 256.31875n 0)
Rw1 w1s w1 1k
Vw2 w2s 0 PWL(0.00000n 0 14.39375n 0 14.44375n {vdd} 58.73750n {vdd} 58.78750n 0 78.89375n 0 78.94375n {vdd} 123.23750n {vdd} 123.28750n 0 143.39375n 0 143.44375n {vdd} 187.73750n {vdd} 187.78750n 0 207.89375n 0 207.94375n {vdd} 252.23750n {vdd} 252.28750n 0)
Rw2 w2s w2 1k
Vw3 w3s 0 PWL(0.00000n 0 18.42500n 0 18.47500n {vdd} 54.70625n {vdd} 54.75625n 0 82.92500n 0 82.97500n {vdd} 119.20625n {vdd} 119.25625n 0 147.42500n 0 147.47500n {vdd} 183.70625n {vdd} 183.75625n 0 211.92500n 0 211.97500n {vdd} 248.20625n {vdd} 248.25625n 0)
Rw3 w3s w3 1k
Vw4 w4s 0 PWL(0.00000n 0 22.45625n 0 22.50625n {vdd} 50.67500n {vdd} 50.72500n 0 86.95625n 0 87.00625n {vdd} 115.17500n {vdd} 115.22500n 0 151.45625n 0 151.50625n {vdd} 179.67500n {vdd} 179.72500n 0 215.95625n 0 216.00625n {vdd} 244.17500n {vdd} 244.22500n 0)
Rw4 w4s w4 1k
Vw5 w5s 0 PWL(0.00000n 0 26.48750n 0 26.53750n {vdd} 46.64375n {vdd} 46.69375n 0 90.98750n 0 91.03750n {vdd} 111.14375n {vdd} 111.19375n 0 155.48750n 0 155.53750n {vdd} 175.64375n {vdd} 175.69375n 0 219.98750n 0 220.03750n {vdd} 240.14375n {vdd} 240.19375n 0)
Rw5 w5s w5 1k
Vw6 w6s 0 PWL(0.00000n 0 30.51875n 0 30.56875n {vdd} 42.61250n {vdd} 42.66250n 0 95.01875n 0 95.06875n {vdd} 107.11250n {vdd} 107.16250n 0 159.51875n 0 159.56875n {vdd} 171.61250n {vdd} 171.66250n 0 224.01875n 0 224.06875n {vdd} 236.11250n {vdd} 236.16250n 0)
Rw6 w6s w6 1k
Vw7 w7s 0 PWL(0.00000n 0 34.55000n 0 34.60000n {vdd} 38.58125n {vdd} 38.63125n 0 99.05000n 0 99.10000n {vdd} 103.08125n {vdd} 103.13125n 0 163.55000n 0 163.60000n {vdd} 167.58125n {vdd} 167.63125n 0 228.05000n 0 228.10000n {vdd} 232.08125n {vdd} 232.13125n 0)
Rw7 w7s w7 1k

* measurement helper (ideal, bench only)
Edout dout 0 outp outn 1
Ecout cout 0 outp outnm 0.5
Ecoutm outnm 0 0 outn 1

.tran 5p 260.3688n
.meas tran tx_c0 when v(dout)=0 rise=1 td=4.30000n
.meas tran delay_c0 param='tx_c0-5.0n'
.meas tran tx_c1 when v(dout)=0 rise=1 td=8.33125n
.meas tran delay_c1 param='tx_c1-9.0n'
.meas tran tx_c2 when v(dout)=0 rise=1 td=12.36250n
.meas tran delay_c2 param='tx_c2-13.0n'
.meas tran tx_c3 when v(dout)=0 rise=1 td=16.39375n
.meas tran delay_c3 param='tx_c3-17.0n'
.meas tran tx_c4 when v(dout)=0 rise=1 td=20.42500n
.meas tran delay_c4 param='tx_c4-21.0n'
.meas tran tx_c5 when v(dout)=0 rise=1 td=24.45625n
.meas tran delay_c5 param='tx_c5-25.0n'
.meas tran tx_c6 when v(dout)=0 rise=1 td=28.48750n
.meas tran delay_c6 param='tx_c6-29.0n'
.meas tran tx_c7 when v(dout)=0 rise=1 td=32.51875n
.meas tran delay_c7 param='tx_c7-33.0n'
.meas tran tx_c8 when v(dout)=0 rise=1 td=36.55000n
.meas tran delay_c8 param='tx_c8-37.0n'
.meas tran tx_c9 when v(dout)=0 rise=1 td=40.58125n
.meas tran delay_c9 param='tx_c9-41.0n'
.meas tran tx_c10 when v(dout)=0 rise=1 td=44.61250n
.meas tran delay_c10 param='tx_c10-45.0n'
.meas tran tx_c11 when v(dout)=0 rise=1 td=48.64375n
.meas tran delay_c11 param='tx_c11-49.0n'
.meas tran tx_c12 when v(dout)=0 rise=1 td=52.67500n
.meas tran delay_c12 param='tx_c12-53.0n'
.meas tran tx_c13 when v(dout)=0 rise=1 td=56.70625n
.meas tran delay_c13 param='tx_c13-57.0n'
.meas tran tx_c14 when v(dout)=0 rise=1 td=60.73750n
.meas tran delay_c14 param='tx_c14-61.0n'
.meas tran tx_c15 when v(dout)=0 rise=1 td=64.76875n
.meas tran delay_c15 param='tx_c15-65.0n'
.meas tran tx_c16 when v(dout)=0 rise=1 td=68.80000n
.meas tran delay_c16 param='tx_c16-69.0n'
.meas tran tx_c17 when v(dout)=0 rise=1 td=72.83125n
.meas tran delay_c17 param='tx_c17-73.0n'
.meas tran tx_c18 when v(dout)=0 rise=1 td=76.86250n
.meas tran delay_c18 param='tx_c18-77.0n'
.meas tran tx_c19 when v(dout)=0 rise=1 td=80.89375n
.meas tran delay_c19 param='tx_c19-81.0n'
.meas tran tx_c20 when v(dout)=0 rise=1 td=84.92500n
.meas tran delay_c20 param='tx_c20-85.0n'
.meas tran tx_c21 when v(dout)=0 rise=1 td=88.95625n
.meas tran delay_c21 param='tx_c21-89.0n'
.meas tran tx_c22 when v(dout)=0 rise=1 td=92.98750n
.meas tran delay_c22 param='tx_c22-93.0n'
.meas tran tx_c23 when v(dout)=0 rise=1 td=97.01875n
.meas tran delay_c23 param='tx_c23-97.0n'
.meas tran tx_c24 when v(dout)=0 rise=1 td=101.05000n
.meas tran delay_c24 param='tx_c24-101.0n'
.meas tran tx_c25 when v(dout)=0 rise=1 td=105.08125n
.meas tran delay_c25 param='tx_c25-105.0n'
.meas tran tx_c26 when v(dout)=0 rise=1 td=109.11250n
.meas tran delay_c26 param='tx_c26-109.0n'
.meas tran tx_c27 when v(dout)=0 rise=1 td=113.14375n
.meas tran delay_c27 param='tx_c27-113.0n'
.meas tran tx_c28 when v(dout)=0 rise=1 td=117.17500n
.meas tran delay_c28 param='tx_c28-117.0n'
.meas tran tx_c29 when v(dout)=0 rise=1 td=121.20625n
.meas tran delay_c29 param='tx_c29-121.0n'
.meas tran tx_c30 when v(dout)=0 rise=1 td=125.23750n
.meas tran delay_c30 param='tx_c30-125.0n'
.meas tran tx_c31 when v(dout)=0 rise=1 td=129.26875n
.meas tran delay_c31 param='tx_c31-129.0n'
.meas tran tx_c32 when v(dout)=0 rise=1 td=133.30000n
.meas tran delay_c32 param='tx_c32-133.0n'
.meas tran tx_c33 when v(dout)=0 rise=1 td=137.33125n
.meas tran delay_c33 param='tx_c33-137.0n'
.meas tran tx_c34 when v(dout)=0 rise=1 td=141.36250n
.meas tran delay_c34 param='tx_c34-141.0n'
.meas tran tx_c35 when v(dout)=0 rise=1 td=145.39375n
.meas tran delay_c35 param='tx_c35-145.0n'
.meas tran tx_c36 when v(dout)=0 rise=1 td=149.42500n
.meas tran delay_c36 param='tx_c36-149.0n'
.meas tran tx_c37 when v(dout)=0 rise=1 td=153.45625n
.meas tran delay_c37 param='tx_c37-153.0n'
.meas tran tx_c38 when v(dout)=0 rise=1 td=157.48750n
.meas tran delay_c38 param='tx_c38-157.0n'
.meas tran tx_c39 when v(dout)=0 rise=1 td=161.51875n
.meas tran delay_c39 param='tx_c39-161.0n'
.meas tran tx_c40 when v(dout)=0 rise=1 td=165.55000n
.meas tran delay_c40 param='tx_c40-165.0n'
.meas tran tx_c41 when v(dout)=0 rise=1 td=169.58125n
.meas tran delay_c41 param='tx_c41-169.0n'
.meas tran tx_c42 when v(dout)=0 rise=1 td=173.61250n
.meas tran delay_c42 param='tx_c42-173.0n'
.meas tran tx_c43 when v(dout)=0 rise=1 td=177.64375n
.meas tran delay_c43 param='tx_c43-177.0n'
.meas tran tx_c44 when v(dout)=0 rise=1 td=181.67500n
.meas tran delay_c44 param='tx_c44-181.0n'
.meas tran tx_c45 when v(dout)=0 rise=1 td=185.70625n
.meas tran delay_c45 param='tx_c45-185.0n'
.meas tran tx_c46 when v(dout)=0 rise=1 td=189.73750n
.meas tran delay_c46 param='tx_c46-189.0n'
.meas tran tx_c47 when v(dout)=0 rise=1 td=193.76875n
.meas tran delay_c47 param='tx_c47-193.0n'
.meas tran tx_c48 when v(dout)=0 rise=1 td=197.80000n
.meas tran delay_c48 param='tx_c48-197.0n'
.meas tran tx_c49 when v(dout)=0 rise=1 td=201.83125n
.meas tran delay_c49 param='tx_c49-201.0n'
.meas tran tx_c50 when v(dout)=0 rise=1 td=205.86250n
.meas tran delay_c50 param='tx_c50-205.0n'
.meas tran tx_c51 when v(dout)=0 rise=1 td=209.89375n
.meas tran delay_c51 param='tx_c51-209.0n'
.meas tran tx_c52 when v(dout)=0 rise=1 td=213.92500n
.meas tran delay_c52 param='tx_c52-213.0n'
.meas tran tx_c53 when v(dout)=0 rise=1 td=217.95625n
.meas tran delay_c53 param='tx_c53-217.0n'
.meas tran tx_c54 when v(dout)=0 rise=1 td=221.98750n
.meas tran delay_c54 param='tx_c54-221.0n'
.meas tran tx_c55 when v(dout)=0 rise=1 td=226.01875n
.meas tran delay_c55 param='tx_c55-225.0n'
.meas tran tx_c56 when v(dout)=0 rise=1 td=230.05000n
.meas tran delay_c56 param='tx_c56-229.0n'
.meas tran tx_c57 when v(dout)=0 rise=1 td=234.08125n
.meas tran delay_c57 param='tx_c57-233.0n'
.meas tran tx_c58 when v(dout)=0 rise=1 td=238.11250n
.meas tran delay_c58 param='tx_c58-237.0n'
.meas tran tx_c59 when v(dout)=0 rise=1 td=242.14375n
.meas tran delay_c59 param='tx_c59-241.0n'
.meas tran tx_c60 when v(dout)=0 rise=1 td=246.17500n
.meas tran delay_c60 param='tx_c60-245.0n'
.meas tran tx_c61 when v(dout)=0 rise=1 td=250.20625n
.meas tran delay_c61 param='tx_c61-249.0n'
.meas tran tx_c62 when v(dout)=0 rise=1 td=254.23750n
.meas tran delay_c62 param='tx_c62-253.0n'
.meas tran tx_c63 when v(dout)=0 rise=1 td=258.26875n
.meas tran delay_c63 param='tx_c63-257.0n'
.meas tran vdpp_c0 pp v(dout) from=4.30000n to=6.30000n
.meas tran vdpp_c1 pp v(dout) from=8.33125n to=10.33125n
.meas tran vdpp_c2 pp v(dout) from=12.36250n to=14.36250n
.meas tran vdpp_c3 pp v(dout) from=16.39375n to=18.39375n
.meas tran vdpp_c4 pp v(dout) from=20.42500n to=22.42500n
.meas tran vdpp_c5 pp v(dout) from=24.45625n to=26.45625n
.meas tran vdpp_c6 pp v(dout) from=28.48750n to=30.48750n
.meas tran vdpp_c7 pp v(dout) from=32.51875n to=34.51875n
.meas tran vdpp_c8 pp v(dout) from=36.55000n to=38.55000n
.meas tran vdpp_c9 pp v(dout) from=40.58125n to=42.58125n
.meas tran vdpp_c10 pp v(dout) from=44.61250n to=46.61250n
.meas tran vdpp_c11 pp v(dout) from=48.64375n to=50.64375n
.meas tran vdpp_c12 pp v(dout) from=52.67500n to=54.67500n
.meas tran vdpp_c13 pp v(dout) from=56.70625n to=58.70625n
.meas tran vdpp_c14 pp v(dout) from=60.73750n to=62.73750n
.meas tran vdpp_c15 pp v(dout) from=64.76875n to=66.76875n
.meas tran vdpp_c16 pp v(dout) from=68.80000n to=70.80000n
.meas tran vdpp_c17 pp v(dout) from=72.83125n to=74.83125n
.meas tran vdpp_c18 pp v(dout) from=76.86250n to=78.86250n
.meas tran vdpp_c19 pp v(dout) from=80.89375n to=82.89375n
.meas tran vdpp_c20 pp v(dout) from=84.92500n to=86.92500n
.meas tran vdpp_c21 pp v(dout) from=88.95625n to=90.95625n
.meas tran vdpp_c22 pp v(dout) from=92.98750n to=94.98750n
.meas tran vdpp_c23 pp v(dout) from=97.01875n to=99.01875n
.meas tran vdpp_c24 pp v(dout) from=101.05000n to=103.05000n
.meas tran vdpp_c25 pp v(dout) from=105.08125n to=107.08125n
.meas tran vdpp_c26 pp v(dout) from=109.11250n to=111.11250n
.meas tran vdpp_c27 pp v(dout) from=113.14375n to=115.14375n
.meas tran vdpp_c28 pp v(dout) from=117.17500n to=119.17500n
.meas tran vdpp_c29 pp v(dout) from=121.20625n to=123.20625n
.meas tran vdpp_c30 pp v(dout) from=125.23750n to=127.23750n
.meas tran vdpp_c31 pp v(dout) from=129.26875n to=131.26875n
.meas tran vdpp_c32 pp v(dout) from=133.30000n to=135.30000n
.meas tran vdpp_c33 pp v(dout) from=137.33125n to=139.33125n
.meas tran vdpp_c34 pp v(dout) from=141.36250n to=143.36250n
.meas tran vdpp_c35 pp v(dout) from=145.39375n to=147.39375n
.meas tran vdpp_c36 pp v(dout) from=149.42500n to=151.42500n
.meas tran vdpp_c37 pp v(dout) from=153.45625n to=155.45625n
.meas tran vdpp_c38 pp v(dout) from=157.48750n to=159.48750n
.meas tran vdpp_c39 pp v(dout) from=161.51875n to=163.51875n
.meas tran vdpp_c40 pp v(dout) from=165.55000n to=167.55000n
.meas tran vdpp_c41 pp v(dout) from=169.58125n to=171.58125n
.meas tran vdpp_c42 pp v(dout) from=173.61250n to=175.61250n
.meas tran vdpp_c43 pp v(dout) from=177.64375n to=179.64375n
.meas tran vdpp_c44 pp v(dout) from=181.67500n to=183.67500n
.meas tran vdpp_c45 pp v(dout) from=185.70625n to=187.70625n
.meas tran vdpp_c46 pp v(dout) from=189.73750n to=191.73750n
.meas tran vdpp_c47 pp v(dout) from=193.76875n to=195.76875n
.meas tran vdpp_c48 pp v(dout) from=197.80000n to=199.80000n
.meas tran vdpp_c49 pp v(dout) from=201.83125n to=203.83125n
.meas tran vdpp_c50 pp v(dout) from=205.86250n to=207.86250n
.meas tran vdpp_c51 pp v(dout) from=209.89375n to=211.89375n
.meas tran vdpp_c52 pp v(dout) from=213.92500n to=215.92500n
.meas tran vdpp_c53 pp v(dout) from=217.95625n to=219.95625n
.meas tran vdpp_c54 pp v(dout) from=221.98750n to=223.98750n
.meas tran vdpp_c55 pp v(dout) from=226.01875n to=228.01875n
.meas tran vdpp_c56 pp v(dout) from=230.05000n to=232.05000n
.meas tran vdpp_c57 pp v(dout) from=234.08125n to=236.08125n
.meas tran vdpp_c58 pp v(dout) from=238.11250n to=240.11250n
.meas tran vdpp_c59 pp v(dout) from=242.14375n to=244.14375n
.meas tran vdpp_c60 pp v(dout) from=246.17500n to=248.17500n
.meas tran vdpp_c61 pp v(dout) from=250.20625n to=252.20625n
.meas tran vdpp_c62 pp v(dout) from=254.23750n to=256.23750n
.meas tran vdpp_c63 pp v(dout) from=258.26875n to=260.26875n
.meas tran vmin_1 param='min(vdpp_c0,vdpp_c1)'
.meas tran vmin_2 param='min(vmin_1,vdpp_c2)'
.meas tran vmin_3 param='min(vmin_2,vdpp_c3)'
.meas tran vmin_4 param='min(vmin_3,vdpp_c4)'
.meas tran vmin_5 param='min(vmin_4,vdpp_c5)'
.meas tran vmin_6 param='min(vmin_5,vdpp_c6)'
.meas tran vmin_7 param='min(vmin_6,vdpp_c7)'
.meas tran vmin_8 param='min(vmin_7,vdpp_c8)'
.meas tran vmin_9 param='min(vmin_8,vdpp_c9)'
.meas tran vmin_10 param='min(vmin_9,vdpp_c10)'
.meas tran vmin_11 param='min(vmin_10,vdpp_c11)'
.meas tran vmin_12 param='min(vmin_11,vdpp_c12)'
.meas tran vmin_13 param='min(vmin_12,vdpp_c13)'
.meas tran vmin_14 param='min(vmin_13,vdpp_c14)'
.meas tran vmin_15 param='min(vmin_14,vdpp_c15)'
.meas tran vmin_16 param='min(vmin_15,vdpp_c16)'
.meas tran vmin_17 param='min(vmin_16,vdpp_c17)'
.meas tran vmin_18 param='min(vmin_17,vdpp_c18)'
.meas tran vmin_19 param='min(vmin_18,vdpp_c19)'
.meas tran vmin_20 param='min(vmin_19,vdpp_c20)'
.meas tran vmin_21 param='min(vmin_20,vdpp_c21)'
.meas tran vmin_22 param='min(vmin_21,vdpp_c22)'
.meas tran vmin_23 param='min(vmin_22,vdpp_c23)'
.meas tran vmin_24 param='min(vmin_23,vdpp_c24)'
.meas tran vmin_25 param='min(vmin_24,vdpp_c25)'
.meas tran vmin_26 param='min(vmin_25,vdpp_c26)'
.meas tran vmin_27 param='min(vmin_26,vdpp_c27)'
.meas tran vmin_28 param='min(vmin_27,vdpp_c28)'
.meas tran vmin_29 param='min(vmin_28,vdpp_c29)'
.meas tran vmin_30 param='min(vmin_29,vdpp_c30)'
.meas tran vmin_31 param='min(vmin_30,vdpp_c31)'
.meas tran vmin_32 param='min(vmin_31,vdpp_c32)'
.meas tran vmin_33 param='min(vmin_32,vdpp_c33)'
.meas tran vmin_34 param='min(vmin_33,vdpp_c34)'
.meas tran vmin_35 param='min(vmin_34,vdpp_c35)'
.meas tran vmin_36 param='min(vmin_35,vdpp_c36)'
.meas tran vmin_37 param='min(vmin_36,vdpp_c37)'
.meas tran vmin_38 param='min(vmin_37,vdpp_c38)'
.meas tran vmin_39 param='min(vmin_38,vdpp_c39)'
.meas tran vmin_40 param='min(vmin_39,vdpp_c40)'
.meas tran vmin_41 param='min(vmin_40,vdpp_c41)'
.meas tran vmin_42 param='min(vmin_41,vdpp_c42)'
.meas tran vmin_43 param='min(vmin_42,vdpp_c43)'
.meas tran vmin_44 param='min(vmin_43,vdpp_c44)'
.meas tran vmin_45 param='min(vmin_44,vdpp_c45)'
.meas tran vmin_46 param='min(vmin_45,vdpp_c46)'
.meas tran vmin_47 param='min(vmin_46,vdpp_c47)'
.meas tran vmin_48 param='min(vmin_47,vdpp_c48)'
.meas tran vmin_49 param='min(vmin_48,vdpp_c49)'
.meas tran vmin_50 param='min(vmin_49,vdpp_c50)'
.meas tran vmin_51 param='min(vmin_50,vdpp_c51)'
.meas tran vmin_52 param='min(vmin_51,vdpp_c52)'
.meas tran vmin_53 param='min(vmin_52,vdpp_c53)'
.meas tran vmin_54 param='min(vmin_53,vdpp_c54)'
.meas tran vmin_55 param='min(vmin_54,vdpp_c55)'
.meas tran vmin_56 param='min(vmin_55,vdpp_c56)'
.meas tran vmin_57 param='min(vmin_56,vdpp_c57)'
.meas tran vmin_58 param='min(vmin_57,vdpp_c58)'
.meas tran vmin_59 param='min(vmin_58,vdpp_c59)'
.meas tran vmin_60 param='min(vmin_59,vdpp_c60)'
.meas tran vmin_61 param='min(vmin_60,vdpp_c61)'
.meas tran vmin_62 param='min(vmin_61,vdpp_c62)'
.meas tran vmin_63 param='min(vmin_62,vdpp_c63)'
.meas tran vdpp_min param='vmin_63'
.meas tran dsum param='delay_c0+delay_c1+delay_c2+delay_c3+delay_c4+delay_c5+delay_c6+delay_c7+delay_c8+delay_c9+delay_c10+delay_c11+delay_c12+delay_c13+delay_c14+delay_c15+delay_c16+delay_c17+delay_c18+delay_c19+delay_c20+delay_c21+delay_c22+delay_c23+delay_c24+delay_c25+delay_c26+delay_c27+delay_c28+delay_c29+delay_c30+delay_c31+delay_c32+delay_c33+delay_c34+delay_c35+delay_c36+delay_c37+delay_c38+delay_c39+delay_c40+delay_c41+delay_c42+delay_c43+delay_c44+delay_c45+delay_c46+delay_c47+delay_c48+delay_c49+delay_c50+delay_c51+delay_c52+delay_c53+delay_c54+delay_c55+delay_c56+delay_c57+delay_c58+delay_c59+delay_c60+delay_c61+delay_c62+delay_c63'
.meas tran sxy param='(-31.5)*delay_c0+(-30.5)*delay_c1+(-29.5)*delay_c2+(-28.5)*delay_c3+(-27.5)*delay_c4+(-26.5)*delay_c5+(-25.5)*delay_c6+(-24.5)*delay_c7+(-23.5)*delay_c8+(-22.5)*delay_c9+(-21.5)*delay_c10+(-20.5)*delay_c11+(-19.5)*delay_c12+(-18.5)*delay_c13+(-17.5)*delay_c14+(-16.5)*delay_c15+(-15.5)*delay_c16+(-14.5)*delay_c17+(-13.5)*delay_c18+(-12.5)*delay_c19+(-11.5)*delay_c20+(-10.5)*delay_c21+(-9.5)*delay_c22+(-8.5)*delay_c23+(-7.5)*delay_c24+(-6.5)*delay_c25+(-5.5)*delay_c26+(-4.5)*delay_c27+(-3.5)*delay_c28+(-2.5)*delay_c29+(-1.5)*delay_c30+(-0.5)*delay_c31+(0.5)*delay_c32+(1.5)*delay_c33+(2.5)*delay_c34+(3.5)*delay_c35+(4.5)*delay_c36+(5.5)*delay_c37+(6.5)*delay_c38+(7.5)*delay_c39+(8.5)*delay_c40+(9.5)*delay_c41+(10.5)*delay_c42+(11.5)*delay_c43+(12.5)*delay_c44+(13.5)*delay_c45+(14.5)*delay_c46+(15.5)*delay_c47+(16.5)*delay_c48+(17.5)*delay_c49+(18.5)*delay_c50+(19.5)*delay_c51+(20.5)*delay_c52+(21.5)*delay_c53+(22.5)*delay_c54+(23.5)*delay_c55+(24.5)*delay_c56+(25.5)*delay_c57+(26.5)*delay_c58+(27.5)*delay_c59+(28.5)*delay_c60+(29.5)*delay_c61+(30.5)*delay_c62+(31.5)*delay_c63'
.meas tran slope param='sxy/21840.0'
.meas tran lsb_ps param='slope*1e12'
.meas tran icpt param='dsum/64-slope*31.5'
.meas tran r_c0 param='abs(delay_c0-icpt-slope*0)'
.meas tran q_c0 param='abs(delay_c0-dsum/64-(0-31.5)*31.25e-12)'
.meas tran e_c0 param='abs(delay_c1-delay_c0-31.25e-12)'
.meas tran r_c1 param='abs(delay_c1-icpt-slope*1)'
.meas tran q_c1 param='abs(delay_c1-dsum/64-(1-31.5)*31.25e-12)'
.meas tran e_c1 param='abs(delay_c2-delay_c1-31.25e-12)'
.meas tran r_c2 param='abs(delay_c2-icpt-slope*2)'
.meas tran q_c2 param='abs(delay_c2-dsum/64-(2-31.5)*31.25e-12)'
.meas tran e_c2 param='abs(delay_c3-delay_c2-31.25e-12)'
.meas tran r_c3 param='abs(delay_c3-icpt-slope*3)'
.meas tran q_c3 param='abs(delay_c3-dsum/64-(3-31.5)*31.25e-12)'
.meas tran e_c3 param='abs(delay_c4-delay_c3-31.25e-12)'
.meas tran r_c4 param='abs(delay_c4-icpt-slope*4)'
.meas tran q_c4 param='abs(delay_c4-dsum/64-(4-31.5)*31.25e-12)'
.meas tran e_c4 param='abs(delay_c5-delay_c4-31.25e-12)'
.meas tran r_c5 param='abs(delay_c5-icpt-slope*5)'
.meas tran q_c5 param='abs(delay_c5-dsum/64-(5-31.5)*31.25e-12)'
.meas tran e_c5 param='abs(delay_c6-delay_c5-31.25e-12)'
.meas tran r_c6 param='abs(delay_c6-icpt-slope*6)'
.meas tran q_c6 param='abs(delay_c6-dsum/64-(6-31.5)*31.25e-12)'
.meas tran e_c6 param='abs(delay_c7-delay_c6-31.25e-12)'
.meas tran r_c7 param='abs(delay_c7-icpt-slope*7)'
.meas tran q_c7 param='abs(delay_c7-dsum/64-(7-31.5)*31.25e-12)'
.meas tran e_c7 param='abs(delay_c8-delay_c7-31.25e-12)'
.meas tran r_c8 param='abs(delay_c8-icpt-slope*8)'
.meas tran q_c8 param='abs(delay_c8-dsum/64-(8-31.5)*31.25e-12)'
.meas tran e_c8 param='abs(delay_c9-delay_c8-31.25e-12)'
.meas tran r_c9 param='abs(delay_c9-icpt-slope*9)'
.meas tran q_c9 param='abs(delay_c9-dsum/64-(9-31.5)*31.25e-12)'
.meas tran e_c9 param='abs(delay_c10-delay_c9-31.25e-12)'
.meas tran r_c10 param='abs(delay_c10-icpt-slope*10)'
.meas tran q_c10 param='abs(delay_c10-dsum/64-(10-31.5)*31.25e-12)'
.meas tran e_c10 param='abs(delay_c11-delay_c10-31.25e-12)'
.meas tran r_c11 param='abs(delay_c11-icpt-slope*11)'
.meas tran q_c11 param='abs(delay_c11-dsum/64-(11-31.5)*31.25e-12)'
.meas tran e_c11 param='abs(delay_c12-delay_c11-31.25e-12)'
.meas tran r_c12 param='abs(delay_c12-icpt-slope*12)'
.meas tran q_c12 param='abs(delay_c12-dsum/64-(12-31.5)*31.25e-12)'
.meas tran e_c12 param='abs(delay_c13-delay_c12-31.25e-12)'
.meas tran r_c13 param='abs(delay_c13-icpt-slope*13)'
.meas tran q_c13 param='abs(delay_c13-dsum/64-(13-31.5)*31.25e-12)'
.meas tran e_c13 param='abs(delay_c14-delay_c13-31.25e-12)'
.meas tran r_c14 param='abs(delay_c14-icpt-slope*14)'
.meas tran q_c14 param='abs(delay_c14-dsum/64-(14-31.5)*31.25e-12)'
.meas tran e_c14 param='abs(delay_c15-delay_c14-31.25e-12)'
.meas tran r_c15 param='abs(delay_c15-icpt-slope*15)'
.meas tran q_c15 param='abs(delay_c15-dsum/64-(15-31.5)*31.25e-12)'
.meas tran e_c15 param='abs(delay_c16-delay_c15-31.25e-12)'
.meas tran r_c16 param='abs(delay_c16-icpt-slope*16)'
.meas tran q_c16 param='abs(delay_c16-dsum/64-(16-31.5)*31.25e-12)'
.meas tran e_c16 param='abs(delay_c17-delay_c16-31.25e-12)'
.meas tran r_c17 param='abs(delay_c17-icpt-slope*17)'
.meas tran q_c17 param='abs(delay_c17-dsum/64-(17-31.5)*31.25e-12)'
.meas tran e_c17 param='abs(delay_c18-delay_c17-31.25e-12)'
.meas tran r_c18 param='abs(delay_c18-icpt-slope*18)'
.meas tran q_c18 param='abs(delay_c18-dsum/64-(18-31.5)*31.25e-12)'
.meas tran e_c18 param='abs(delay_c19-delay_c18-31.25e-12)'
.meas tran r_c19 param='abs(delay_c19-icpt-slope*19)'
.meas tran q_c19 param='abs(delay_c19-dsum/64-(19-31.5)*31.25e-12)'
.meas tran e_c19 param='abs(delay_c20-delay_c19-31.25e-12)'
.meas tran r_c20 param='abs(delay_c20-icpt-slope*20)'
.meas tran q_c20 param='abs(delay_c20-dsum/64-(20-31.5)*31.25e-12)'
.meas tran e_c20 param='abs(delay_c21-delay_c20-31.25e-12)'
.meas tran r_c21 param='abs(delay_c21-icpt-slope*21)'
.meas tran q_c21 param='abs(delay_c21-dsum/64-(21-31.5)*31.25e-12)'
.meas tran e_c21 param='abs(delay_c22-delay_c21-31.25e-12)'
.meas tran r_c22 param='abs(delay_c22-icpt-slope*22)'
.meas tran q_c22 param='abs(delay_c22-dsum/64-(22-31.5)*31.25e-12)'
.meas tran e_c22 param='abs(delay_c23-delay_c22-31.25e-12)'
.meas tran r_c23 param='abs(delay_c23-icpt-slope*23)'
.meas tran q_c23 param='abs(delay_c23-dsum/64-(23-31.5)*31.25e-12)'
.meas tran e_c23 param='abs(delay_c24-delay_c23-31.25e-12)'
.meas tran r_c24 param='abs(delay_c24-icpt-slope*24)'
.meas tran q_c24 param='abs(delay_c24-dsum/64-(24-31.5)*31.25e-12)'
.meas tran e_c24 param='abs(delay_c25-delay_c24-31.25e-12)'
.meas tran r_c25 param='abs(delay_c25-icpt-slope*25)'
.meas tran q_c25 param='abs(delay_c25-dsum/64-(25-31.5)*31.25e-12)'
.meas tran e_c25 param='abs(delay_c26-delay_c25-31.25e-12)'
.meas tran r_c26 param='abs(delay_c26-icpt-slope*26)'
.meas tran q_c26 param='abs(delay_c26-dsum/64-(26-31.5)*31.25e-12)'
.meas tran e_c26 param='abs(delay_c27-delay_c26-31.25e-12)'
.meas tran r_c27 param='abs(delay_c27-icpt-slope*27)'
.meas tran q_c27 param='abs(delay_c27-dsum/64-(27-31.5)*31.25e-12)'
.meas tran e_c27 param='abs(delay_c28-delay_c27-31.25e-12)'
.meas tran r_c28 param='abs(delay_c28-icpt-slope*28)'
.meas tran q_c28 param='abs(delay_c28-dsum/64-(28-31.5)*31.25e-12)'
.meas tran e_c28 param='abs(delay_c29-delay_c28-31.25e-12)'
.meas tran r_c29 param='abs(delay_c29-icpt-slope*29)'
.meas tran q_c29 param='abs(delay_c29-dsum/64-(29-31.5)*31.25e-12)'
.meas tran e_c29 param='abs(delay_c30-delay_c29-31.25e-12)'
.meas tran r_c30 param='abs(delay_c30-icpt-slope*30)'
.meas tran q_c30 param='abs(delay_c30-dsum/64-(30-31.5)*31.25e-12)'
.meas tran e_c30 param='abs(delay_c31-delay_c30-31.25e-12)'
.meas tran r_c31 param='abs(delay_c31-icpt-slope*31)'
.meas tran q_c31 param='abs(delay_c31-dsum/64-(31-31.5)*31.25e-12)'
.meas tran e_c31 param='abs(delay_c32-delay_c31-31.25e-12)'
.meas tran r_c32 param='abs(delay_c32-icpt-slope*32)'
.meas tran q_c32 param='abs(delay_c32-dsum/64-(32-31.5)*31.25e-12)'
.meas tran e_c32 param='abs(delay_c33-delay_c32-31.25e-12)'
.meas tran r_c33 param='abs(delay_c33-icpt-slope*33)'
.meas tran q_c33 param='abs(delay_c33-dsum/64-(33-31.5)*31.25e-12)'
.meas tran e_c33 param='abs(delay_c34-delay_c33-31.25e-12)'
.meas tran r_c34 param='abs(delay_c34-icpt-slope*34)'
.meas tran q_c34 param='abs(delay_c34-dsum/64-(34-31.5)*31.25e-12)'
.meas tran e_c34 param='abs(delay_c35-delay_c34-31.25e-12)'
.meas tran r_c35 param='abs(delay_c35-icpt-slope*35)'
.meas tran q_c35 param='abs(delay_c35-dsum/64-(35-31.5)*31.25e-12)'
.meas tran e_c35 param='abs(delay_c36-delay_c35-31.25e-12)'
.meas tran r_c36 param='abs(delay_c36-icpt-slope*36)'
.meas tran q_c36 param='abs(delay_c36-dsum/64-(36-31.5)*31.25e-12)'
.meas tran e_c36 param='abs(delay_c37-delay_c36-31.25e-12)'
.meas tran r_c37 param='abs(delay_c37-icpt-slope*37)'
.meas tran q_c37 param='abs(delay_c37-dsum/64-(37-31.5)*31.25e-12)'
.meas tran e_c37 param='abs(delay_c38-delay_c37-31.25e-12)'
.meas tran r_c38 param='abs(delay_c38-icpt-slope*38)'
.meas tran q_c38 param='abs(delay_c38-dsum/64-(38-31.5)*31.25e-12)'
.meas tran e_c38 param='abs(delay_c39-delay_c38-31.25e-12)'
.meas tran r_c39 param='abs(delay_c39-icpt-slope*39)'
.meas tran q_c39 param='abs(delay_c39-dsum/64-(39-31.5)*31.25e-12)'
.meas tran e_c39 param='abs(delay_c40-delay_c39-31.25e-12)'
.meas tran r_c40 param='abs(delay_c40-icpt-slope*40)'
.meas tran q_c40 param='abs(delay_c40-dsum/64-(40-31.5)*31.25e-12)'
.meas tran e_c40 param='abs(delay_c41-delay_c40-31.25e-12)'
.meas tran r_c41 param='abs(delay_c41-icpt-slope*41)'
.meas tran q_c41 param='abs(delay_c41-dsum/64-(41-31.5)*31.25e-12)'
.meas tran e_c41 param='abs(delay_c42-delay_c41-31.25e-12)'
.meas tran r_c42 param='abs(delay_c42-icpt-slope*42)'
.meas tran q_c42 param='abs(delay_c42-dsum/64-(42-31.5)*31.25e-12)'
.meas tran e_c42 param='abs(delay_c43-delay_c42-31.25e-12)'
.meas tran r_c43 param='abs(delay_c43-icpt-slope*43)'
.meas tran q_c43 param='abs(delay_c43-dsum/64-(43-31.5)*31.25e-12)'
.meas tran e_c43 param='abs(delay_c44-delay_c43-31.25e-12)'
.meas tran r_c44 param='abs(delay_c44-icpt-slope*44)'
.meas tran q_c44 param='abs(delay_c44-dsum/64-(44-31.5)*31.25e-12)'
.meas tran e_c44 param='abs(delay_c45-delay_c44-31.25e-12)'
.meas tran r_c45 param='abs(delay_c45-icpt-slope*45)'
.meas tran q_c45 param='abs(delay_c45-dsum/64-(45-31.5)*31.25e-12)'
.meas tran e_c45 param='abs(delay_c46-delay_c45-31.25e-12)'
.meas tran r_c46 param='abs(delay_c46-icpt-slope*46)'
.meas tran q_c46 param='abs(delay_c46-dsum/64-(46-31.5)*31.25e-12)'
.meas tran e_c46 param='abs(delay_c47-delay_c46-31.25e-12)'
.meas tran r_c47 param='abs(delay_c47-icpt-slope*47)'
.meas tran q_c47 param='abs(delay_c47-dsum/64-(47-31.5)*31.25e-12)'
.meas tran e_c47 param='abs(delay_c48-delay_c47-31.25e-12)'
.meas tran r_c48 param='abs(delay_c48-icpt-slope*48)'
.meas tran q_c48 param='abs(delay_c48-dsum/64-(48-31.5)*31.25e-12)'
.meas tran e_c48 param='abs(delay_c49-delay_c48-31.25e-12)'
.meas tran r_c49 param='abs(delay_c49-icpt-slope*49)'
.meas tran q_c49 param='abs(delay_c49-dsum/64-(49-31.5)*31.25e-12)'
.meas tran e_c49 param='abs(delay_c50-delay_c49-31.25e-12)'
.meas tran r_c50 param='abs(delay_c50-icpt-slope*50)'
.meas tran q_c50 param='abs(delay_c50-dsum/64-(50-31.5)*31.25e-12)'
.meas tran e_c50 param='abs(delay_c51-delay_c50-31.25e-12)'
.meas tran r_c51 param='abs(delay_c51-icpt-slope*51)'
.meas tran q_c51 param='abs(delay_c51-dsum/64-(51-31.5)*31.25e-12)'
.meas tran e_c51 param='abs(delay_c52-delay_c51-31.25e-12)'
.meas tran r_c52 param='abs(delay_c52-icpt-slope*52)'
.meas tran q_c52 param='abs(delay_c52-dsum/64-(52-31.5)*31.25e-12)'
.meas tran e_c52 param='abs(delay_c53-delay_c52-31.25e-12)'
.meas tran r_c53 param='abs(delay_c53-icpt-slope*53)'
.meas tran q_c53 param='abs(delay_c53-dsum/64-(53-31.5)*31.25e-12)'
.meas tran e_c53 param='abs(delay_c54-delay_c53-31.25e-12)'
.meas tran r_c54 param='abs(delay_c54-icpt-slope*54)'
.meas tran q_c54 param='abs(delay_c54-dsum/64-(54-31.5)*31.25e-12)'
.meas tran e_c54 param='abs(delay_c55-delay_c54-31.25e-12)'
.meas tran r_c55 param='abs(delay_c55-icpt-slope*55)'
.meas tran q_c55 param='abs(delay_c55-dsum/64-(55-31.5)*31.25e-12)'
.meas tran e_c55 param='abs(delay_c56-delay_c55-31.25e-12)'
.meas tran r_c56 param='abs(delay_c56-icpt-slope*56)'
.meas tran q_c56 param='abs(delay_c56-dsum/64-(56-31.5)*31.25e-12)'
.meas tran e_c56 param='abs(delay_c57-delay_c56-31.25e-12)'
.meas tran r_c57 param='abs(delay_c57-icpt-slope*57)'
.meas tran q_c57 param='abs(delay_c57-dsum/64-(57-31.5)*31.25e-12)'
.meas tran e_c57 param='abs(delay_c58-delay_c57-31.25e-12)'
.meas tran r_c58 param='abs(delay_c58-icpt-slope*58)'
.meas tran q_c58 param='abs(delay_c58-dsum/64-(58-31.5)*31.25e-12)'
.meas tran e_c58 param='abs(delay_c59-delay_c58-31.25e-12)'
.meas tran r_c59 param='abs(delay_c59-icpt-slope*59)'
.meas tran q_c59 param='abs(delay_c59-dsum/64-(59-31.5)*31.25e-12)'
.meas tran e_c59 param='abs(delay_c60-delay_c59-31.25e-12)'
.meas tran r_c60 param='abs(delay_c60-icpt-slope*60)'
.meas tran q_c60 param='abs(delay_c60-dsum/64-(60-31.5)*31.25e-12)'
.meas tran e_c60 param='abs(delay_c61-delay_c60-31.25e-12)'
.meas tran r_c61 param='abs(delay_c61-icpt-slope*61)'
.meas tran q_c61 param='abs(delay_c61-dsum/64-(61-31.5)*31.25e-12)'
.meas tran e_c61 param='abs(delay_c62-delay_c61-31.25e-12)'
.meas tran r_c62 param='abs(delay_c62-icpt-slope*62)'
.meas tran q_c62 param='abs(delay_c62-dsum/64-(62-31.5)*31.25e-12)'
.meas tran e_c62 param='abs(delay_c63-delay_c62-31.25e-12)'
.meas tran r_c63 param='abs(delay_c63-icpt-slope*63)'
.meas tran q_c63 param='abs(delay_c63-dsum/64-(63-31.5)*31.25e-12)'
.meas tran e_c63 param='abs((delay_c0+2e-9)-delay_c63-31.25e-12)'
.meas tran rm_0 param='r_c0'
.meas tran qm_0 param='q_c0'
.meas tran em_0 param='e_c0'
.meas tran rm_1 param='max(rm_0,r_c1)'
.meas tran qm_1 param='max(qm_0,q_c1)'
.meas tran em_1 param='max(em_0,e_c1)'
.meas tran rm_2 param='max(rm_1,r_c2)'
.meas tran qm_2 param='max(qm_1,q_c2)'
.meas tran em_2 param='max(em_1,e_c2)'
.meas tran rm_3 param='max(rm_2,r_c3)'
.meas tran qm_3 param='max(qm_2,q_c3)'
.meas tran em_3 param='max(em_2,e_c3)'
.meas tran rm_4 param='max(rm_3,r_c4)'
.meas tran qm_4 param='max(qm_3,q_c4)'
.meas tran em_4 param='max(em_3,e_c4)'
.meas tran rm_5 param='max(rm_4,r_c5)'
.meas tran qm_5 param='max(qm_4,q_c5)'
.meas tran em_5 param='max(em_4,e_c5)'
.meas tran rm_6 param='max(rm_5,r_c6)'
.meas tran qm_6 param='max(qm_5,q_c6)'
.meas tran em_6 param='max(em_5,e_c6)'
.meas tran rm_7 param='max(rm_6,r_c7)'
.meas tran qm_7 param='max(qm_6,q_c7)'
.meas tran em_7 param='max(em_6,e_c7)'
.meas tran rm_8 param='max(rm_7,r_c8)'
.meas tran qm_8 param='max(qm_7,q_c8)'
.meas tran em_8 param='max(em_7,e_c8)'
.meas tran rm_9 param='max(rm_8,r_c9)'
.meas tran qm_9 param='max(qm_8,q_c9)'
.meas tran em_9 param='max(em_8,e_c9)'
.meas tran rm_10 param='max(rm_9,r_c10)'
.meas tran qm_10 param='max(qm_9,q_c10)'
.meas tran em_10 param='max(em_9,e_c10)'
.meas tran rm_11 param='max(rm_10,r_c11)'
.meas tran qm_11 param='max(qm_10,q_c11)'
.meas tran em_11 param='max(em_10,e_c11)'
.meas tran rm_12 param='max(rm_11,r_c12)'
.meas tran qm_12 param='max(qm_11,q_c12)'
.meas tran em_12 param='max(em_11,e_c12)'
.meas tran rm_13 param='max(rm_12,r_c13)'
.meas tran qm_13 param='max(qm_12,q_c13)'
.meas tran em_13 param='max(em_12,e_c13)'
.meas tran rm_14 param='max(rm_13,r_c14)'
.meas tran qm_14 param='max(qm_13,q_c14)'
.meas tran em_14 param='max(em_13,e_c14)'
.meas tran rm_15 param='max(rm_14,r_c15)'
.meas tran qm_15 param='max(qm_14,q_c15)'
.meas tran em_15 param='max(em_14,e_c15)'
.meas tran rm_16 param='max(rm_15,r_c16)'
.meas tran qm_16 param='max(qm_15,q_c16)'
.meas tran em_16 param='max(em_15,e_c16)'
.meas tran rm_17 param='max(rm_16,r_c17)'
.meas tran qm_17 param='max(qm_16,q_c17)'
.meas tran em_17 param='max(em_16,e_c17)'
.meas tran rm_18 param='max(rm_17,r_c18)'
.meas tran qm_18 param='max(qm_17,q_c18)'
.meas tran em_18 param='max(em_17,e_c18)'
.meas tran rm_19 param='max(rm_18,r_c19)'
.meas tran qm_19 param='max(qm_18,q_c19)'
.meas tran em_19 param='max(em_18,e_c19)'
.meas tran rm_20 param='max(rm_19,r_c20)'
.meas tran qm_20 param='max(qm_19,q_c20)'
.meas tran em_20 param='max(em_19,e_c20)'
.meas tran rm_21 param='max(rm_20,r_c21)'
.meas tran qm_21 param='max(qm_20,q_c21)'
.meas tran em_21 param='max(em_20,e_c21)'
.meas tran rm_22 param='max(rm_21,r_c22)'
.meas tran qm_22 param='max(qm_21,q_c22)'
.meas tran em_22 param='max(em_21,e_c22)'
.meas tran rm_23 param='max(rm_22,r_c23)'
.meas tran qm_23 param='max(qm_22,q_c23)'
.meas tran em_23 param='max(em_22,e_c23)'
.meas tran rm_24 param='max(rm_23,r_c24)'
.meas tran qm_24 param='max(qm_23,q_c24)'
.meas tran em_24 param='max(em_23,e_c24)'
.meas tran rm_25 param='max(rm_24,r_c25)'
.meas tran qm_25 param='max(qm_24,q_c25)'
.meas tran em_25 param='max(em_24,e_c25)'
.meas tran rm_26 param='max(rm_25,r_c26)'
.meas tran qm_26 param='max(qm_25,q_c26)'
.meas tran em_26 param='max(em_25,e_c26)'
.meas tran rm_27 param='max(rm_26,r_c27)'
.meas tran qm_27 param='max(qm_26,q_c27)'
.meas tran em_27 param='max(em_26,e_c27)'
.meas tran rm_28 param='max(rm_27,r_c28)'
.meas tran qm_28 param='max(qm_27,q_c28)'
.meas tran em_28 param='max(em_27,e_c28)'
.meas tran rm_29 param='max(rm_28,r_c29)'
.meas tran qm_29 param='max(qm_28,q_c29)'
.meas tran em_29 param='max(em_28,e_c29)'
.meas tran rm_30 param='max(rm_29,r_c30)'
.meas tran qm_30 param='max(qm_29,q_c30)'
.meas tran em_30 param='max(em_29,e_c30)'
.meas tran rm_31 param='max(rm_30,r_c31)'
.meas tran qm_31 param='max(qm_30,q_c31)'
.meas tran em_31 param='max(em_30,e_c31)'
.meas tran rm_32 param='max(rm_31,r_c32)'
.meas tran qm_32 param='max(qm_31,q_c32)'
.meas tran em_32 param='max(em_31,e_c32)'
.meas tran rm_33 param='max(rm_32,r_c33)'
.meas tran qm_33 param='max(qm_32,q_c33)'
.meas tran em_33 param='max(em_32,e_c33)'
.meas tran rm_34 param='max(rm_33,r_c34)'
.meas tran qm_34 param='max(qm_33,q_c34)'
.meas tran em_34 param='max(em_33,e_c34)'
.meas tran rm_35 param='max(rm_34,r_c35)'
.meas tran qm_35 param='max(qm_34,q_c35)'
.meas tran em_35 param='max(em_34,e_c35)'
.meas tran rm_36 param='max(rm_35,r_c36)'
.meas tran qm_36 param='max(qm_35,q_c36)'
.meas tran em_36 param='max(em_35,e_c36)'
.meas tran rm_37 param='max(rm_36,r_c37)'
.meas tran qm_37 param='max(qm_36,q_c37)'
.meas tran em_37 param='max(em_36,e_c37)'
.meas tran rm_38 param='max(rm_37,r_c38)'
.meas tran qm_38 param='max(qm_37,q_c38)'
.meas tran em_38 param='max(em_37,e_c38)'
.meas tran rm_39 param='max(rm_38,r_c39)'
.meas tran qm_39 param='max(qm_38,q_c39)'
.meas tran em_39 param='max(em_38,e_c39)'
.meas tran rm_40 param='max(rm_39,r_c40)'
.meas tran qm_40 param='max(qm_39,q_c40)'
.meas tran em_40 param='max(em_39,e_c40)'
.meas tran rm_41 param='max(rm_40,r_c41)'
.meas tran qm_41 param='max(qm_40,q_c41)'
.meas tran em_41 param='max(em_40,e_c41)'
.meas tran rm_42 param='max(rm_41,r_c42)'
.meas tran qm_42 param='max(qm_41,q_c42)'
.meas tran em_42 param='max(em_41,e_c42)'
.meas tran rm_43 param='max(rm_42,r_c43)'
.meas tran qm_43 param='max(qm_42,q_c43)'
.meas tran em_43 param='max(em_42,e_c43)'
.meas tran rm_44 param='max(rm_43,r_c44)'
.meas tran qm_44 param='max(qm_43,q_c44)'
.meas tran em_44 param='max(em_43,e_c44)'
.meas tran rm_45 param='max(rm_44,r_c45)'
.meas tran qm_45 param='max(qm_44,q_c45)'
.meas tran em_45 param='max(em_44,e_c45)'
.meas tran rm_46 param='max(rm_45,r_c46)'
.meas tran qm_46 param='max(qm_45,q_c46)'
.meas tran em_46 param='max(em_45,e_c46)'
.meas tran rm_47 param='max(rm_46,r_c47)'
.meas tran qm_47 param='max(qm_46,q_c47)'
.meas tran em_47 param='max(em_46,e_c47)'
.meas tran rm_48 param='max(rm_47,r_c48)'
.meas tran qm_48 param='max(qm_47,q_c48)'
.meas tran em_48 param='max(em_47,e_c48)'
.meas tran rm_49 param='max(rm_48,r_c49)'
.meas tran qm_49 param='max(qm_48,q_c49)'
.meas tran em_49 param='max(em_48,e_c49)'
.meas tran rm_50 param='max(rm_49,r_c50)'
.meas tran qm_50 param='max(qm_49,q_c50)'
.meas tran em_50 param='max(em_49,e_c50)'
.meas tran rm_51 param='max(rm_50,r_c51)'
.meas tran qm_51 param='max(qm_50,q_c51)'
.meas tran em_51 param='max(em_50,e_c51)'
.meas tran rm_52 param='max(rm_51,r_c52)'
.meas tran qm_52 param='max(qm_51,q_c52)'
.meas tran em_52 param='max(em_51,e_c52)'
.meas tran rm_53 param='max(rm_52,r_c53)'
.meas tran qm_53 param='max(qm_52,q_c53)'
.meas tran em_53 param='max(em_52,e_c53)'
.meas tran rm_54 param='max(rm_53,r_c54)'
.meas tran qm_54 param='max(qm_53,q_c54)'
.meas tran em_54 param='max(em_53,e_c54)'
.meas tran rm_55 param='max(rm_54,r_c55)'
.meas tran qm_55 param='max(qm_54,q_c55)'
.meas tran em_55 param='max(em_54,e_c55)'
.meas tran rm_56 param='max(rm_55,r_c56)'
.meas tran qm_56 param='max(qm_55,q_c56)'
.meas tran em_56 param='max(em_55,e_c56)'
.meas tran rm_57 param='max(rm_56,r_c57)'
.meas tran qm_57 param='max(qm_56,q_c57)'
.meas tran em_57 param='max(em_56,e_c57)'
.meas tran rm_58 param='max(rm_57,r_c58)'
.meas tran qm_58 param='max(qm_57,q_c58)'
.meas tran em_58 param='max(em_57,e_c58)'
.meas tran rm_59 param='max(rm_58,r_c59)'
.meas tran qm_59 param='max(qm_58,q_c59)'
.meas tran em_59 param='max(em_58,e_c59)'
.meas tran rm_60 param='max(rm_59,r_c60)'
.meas tran qm_60 param='max(qm_59,q_c60)'
.meas tran em_60 param='max(em_59,e_c60)'
.meas tran rm_61 param='max(rm_60,r_c61)'
.meas tran qm_61 param='max(qm_60,q_c61)'
.meas tran em_61 param='max(em_60,e_c61)'
.meas tran rm_62 param='max(rm_61,r_c62)'
.meas tran qm_62 param='max(qm_61,q_c62)'
.meas tran em_62 param='max(em_61,e_c62)'
.meas tran rm_63 param='max(rm_62,r_c63)'
.meas tran qm_63 param='max(qm_62,q_c63)'
.meas tran em_63 param='max(em_62,e_c63)'
.meas tran inl_deg param='rm_63*360/2e-9'
.meas tran inl_ideal_deg param='qm_63*360/2e-9'
.meas tran dnl_deg param='em_63*360/2e-9'
.meas tran tr_c0 trig v(dout) val=-0.24 rise=1 td=4.30000n targ v(dout) val=0.24 rise=1 td=4.30000n
.meas tran tr_c4 trig v(dout) val=-0.24 rise=1 td=20.42500n targ v(dout) val=0.24 rise=1 td=20.42500n
.meas tran icore avg par('-i(Vddc)') from=4.30000n to=260.26875n
.meas tran cm_out avg v(cout) from=4.30000n to=260.26875n
.meas tran vtail_pi_min min v(xpi.t0) from=4.30000n to=6.30000n
.meas tran vtail_pi_glitch min v(xpi.t0) from=4.30000n to=260.26875n
.meas tran vtail_sel_min min v(xsele.tail) from=4.30000n to=6.30000n
.end
