* tb_sa_sampler: StrongARM sampler block bench (transient, plain .meas)
*
* DUT: sa_sampler. Input pair driven through 200 ohm per side from a source at common mode VDD-0.25 V with a
* differential step pattern that changes while CLK is low (50 ps edges), plus 30 fF per side for the 200 um
* of input wire it shares with the seven other samplers (those samplers' gates are not included here).
* CLK: 500 MHz rail to rail, 80 ps 0-100 % (48 ps 20-80 %) edges through 100 ohm, plus 15 fF for the 100 um
* of wire from its clk_buf (the clk_buf is not in this bench's cell list, so an ideal pulse stands in).
* Q load: one tspc_dff D input, stood in for by nfet W=1 + pfet W=1 gates (L=0.15), plus 30 um of wire
* (4.5 fF). QB: the same gate load, so both sides are loaded alike.
* Cycle k: CLK rises (50 %) at tk = 1 ns + 2 ns*k, falls at tk + 1 ns; the input for cycle k is set at
* 2 ns*k + 0.3 ns. Cycles 0..21 are a decision pattern (mV),
* each timed case after a strong opposite one: -200 20 200 -20 -200 200 200 -200 -200 400 200 -400
*   -200 5 200 -5 -200 2 200 -2 20 -20;
* then a staircase of 1 mV steps from -24 to +24 mV and back down, to find the trip point both ways.
* Figures: resolveNN_ps = CLK 50 % to Q crossing VDD/2 (rise for +, fall for -);
* resolve20_ps is the worse of the +20 and -20 mV cases;
* resolve5_ps and resolve2_ps mean something only where wrong_small = 0;
* wrong_decisions (|vd| >= 20 mV, Q read just before the next clock edge, i.e. after the hold through
* precharge); wrong_small (+-5, +-2 mV, nominally right); trip_up_mv / trip_dn_mv / offset_mv / hyst_mv
* from the staircase; kickback_mv = largest differential glitch at the pins (pins less source) from
* each clock edge to the next input change (cycles 1, 3, 5, 7, 9, 11), kick_cm_mv likewise for the common mode,
* kick_at250ps_mv the differential glitch 250 ps after the +200 mV edge (the next
* sampler's instant); idd_ua = mean supply current over the pattern, energy_fj per clock cycle.
.param vcm='vdd-0.25'
Vdd vdd 0 {vdd}
* VSS of the DUT is node 0 (a 0 V source there made the step control fail, see the failure notes)
* differential source: v(vd) in volts
Vd vd 0 PWL(
+ 0 -200m 2.3n -200m 2.35n 20m 4.3n 20m 4.35n 200m 6.3n 200m 6.35n -20m 8.3n -20m 8.35n -200m 10.3n -200m
+ 10.35n 200m 12.3n 200m 12.35n 200m 14.3n 200m 14.35n -200m 16.3n -200m 16.35n -200m 18.3n -200m 18.35n 400m
+ 20.3n 400m 20.35n 200m 22.3n 200m 22.35n -400m 24.3n -400m 24.35n -200m 26.3n -200m 26.35n 5m 28.3n 5m
+ 28.35n 200m 30.3n 200m 30.35n -5m 32.3n -5m 32.35n -200m 34.3n -200m 34.35n 2m 36.3n 2m 36.35n 200m
+ 38.3n 200m 38.35n -2m 40.3n -2m 40.35n 20m 42.3n 20m 42.35n -20m 44.3n -20m 44.35n -24m 46.3n -24m
+ 46.35n -23m 48.3n -23m 48.35n -22m 50.3n -22m 50.35n -21m 52.3n -21m 52.35n -20m 54.3n -20m 54.35n -19m
+ 56.3n -19m 56.35n -18m 58.3n -18m 58.35n -17m 60.3n -17m 60.35n -16m 62.3n -16m 62.35n -15m 64.3n -15m
+ 64.35n -14m 66.3n -14m 66.35n -13m 68.3n -13m 68.35n -12m 70.3n -12m 70.35n -11m 72.3n -11m 72.35n -10m
+ 74.3n -10m 74.35n -9m 76.3n -9m 76.35n -8m 78.3n -8m 78.35n -7m 80.3n -7m 80.35n -6m 82.3n -6m 82.35n -5m
+ 84.3n -5m 84.35n -4m 86.3n -4m 86.35n -3m 88.3n -3m 88.35n -2m 90.3n -2m 90.35n -1m 92.3n -1m 92.35n 0m
+ 94.3n 0m 94.35n 1m 96.3n 1m 96.35n 2m 98.3n 2m 98.35n 3m 100.3n 3m 100.35n 4m 102.3n 4m 102.35n 5m 104.3n 5m
+ 104.35n 6m 106.3n 6m 106.35n 7m 108.3n 7m 108.35n 8m 110.3n 8m 110.35n 9m 112.3n 9m 112.35n 10m 114.3n 10m
+ 114.35n 11m 116.3n 11m 116.35n 12m 118.3n 12m 118.35n 13m 120.3n 13m 120.35n 14m 122.3n 14m 122.35n 15m
+ 124.3n 15m 124.35n 16m 126.3n 16m 126.35n 17m 128.3n 17m 128.35n 18m 130.3n 18m 130.35n 19m 132.3n 19m
+ 132.35n 20m 134.3n 20m 134.35n 21m 136.3n 21m 136.35n 22m 138.3n 22m 138.35n 23m 140.3n 23m 140.35n 24m
+ 142.3n 24m 142.35n 24m 144.3n 24m 144.35n 23m 146.3n 23m 146.35n 22m 148.3n 22m 148.35n 21m 150.3n 21m
+ 150.35n 20m 152.3n 20m 152.35n 19m 154.3n 19m 154.35n 18m 156.3n 18m 156.35n 17m 158.3n 17m 158.35n 16m
+ 160.3n 16m 160.35n 15m 162.3n 15m 162.35n 14m 164.3n 14m 164.35n 13m 166.3n 13m 166.35n 12m 168.3n 12m
+ 168.35n 11m 170.3n 11m 170.35n 10m 172.3n 10m 172.35n 9m 174.3n 9m 174.35n 8m 176.3n 8m 176.35n 7m 178.3n 7m
+ 178.35n 6m 180.3n 6m 180.35n 5m 182.3n 5m 182.35n 4m 184.3n 4m 184.35n 3m 186.3n 3m 186.35n 2m 188.3n 2m
+ 188.35n 1m 190.3n 1m 190.35n 0m 192.3n 0m 192.35n -1m 194.3n -1m 194.35n -2m 196.3n -2m 196.35n -3m
+ 198.3n -3m 198.35n -4m 200.3n -4m 200.35n -5m 202.3n -5m 202.35n -6m 204.3n -6m 204.35n -7m 206.3n -7m
+ 206.35n -8m 208.3n -8m 208.35n -9m 210.3n -9m 210.35n -10m 212.3n -10m 212.35n -11m 214.3n -11m 214.35n -12m
+ 216.3n -12m 216.35n -13m 218.3n -13m 218.35n -14m 220.3n -14m 220.35n -15m 222.3n -15m 222.35n -16m
+ 224.3n -16m 224.35n -17m 226.3n -17m 226.35n -18m 228.3n -18m 228.35n -19m 230.3n -19m 230.35n -20m
+ 232.3n -20m 232.35n -21m 234.3n -21m 234.35n -22m 236.3n -22m 236.35n -23m 238.3n -23m 238.35n -24m)
Vcm cm 0 {vcm}
Esp srcp cm vd 0 0.5
Esn srcn cm vd 0 -0.5
Rsp srcp inp 200
Rsn srcn inn 200
* 200 um of input wire per side (0.15 fF/um)
Cwinp inp 0 30f
Cwinn inn 0 30f
* clock: 50 % rising at 1 ns + 2 ns*k
Vck ck0 0 PULSE(0 {vdd} 0.96n 80p 80p 0.92n 2n)
Rck ck0 clk 100
* 100 um of clock wire from the clk_buf
Cwclk clk 0 15f
XDUT inp inn clk q qb vdd 0 sa_sampler
* next stage on Q: tspc_dff D input (nfet W=1 + pfet W=1, L=0.15), and 30 um of wire
XLQN 0 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwQ q 0 4.5f
* the same gate load on QB
XLBN 0 qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(q)=0 v(qb)={vdd}
.tran 2p 240.2n
.meas tran d_p20 TRIG v(clk) VAL='vdd/2' RISE=1 TD=2.8n TARG v(q) VAL='vdd/2' RISE=1 TD=2.8n
.meas tran d_m20 TRIG v(clk) VAL='vdd/2' RISE=1 TD=6.8n TARG v(q) VAL='vdd/2' FALL=1 TD=6.8n
.meas tran d_p200 TRIG v(clk) VAL='vdd/2' RISE=1 TD=10.8n TARG v(q) VAL='vdd/2' RISE=1 TD=10.8n
.meas tran d_m200 TRIG v(clk) VAL='vdd/2' RISE=1 TD=14.8n TARG v(q) VAL='vdd/2' FALL=1 TD=14.8n
.meas tran d_p400 TRIG v(clk) VAL='vdd/2' RISE=1 TD=18.8n TARG v(q) VAL='vdd/2' RISE=1 TD=18.8n
.meas tran d_m400 TRIG v(clk) VAL='vdd/2' RISE=1 TD=22.8n TARG v(q) VAL='vdd/2' FALL=1 TD=22.8n
.meas tran d_p5 TRIG v(clk) VAL='vdd/2' RISE=1 TD=26.8n TARG v(q) VAL='vdd/2' RISE=1 TD=26.8n
.meas tran d_m5 TRIG v(clk) VAL='vdd/2' RISE=1 TD=30.8n TARG v(q) VAL='vdd/2' FALL=1 TD=30.8n
.meas tran d_p2 TRIG v(clk) VAL='vdd/2' RISE=1 TD=34.8n TARG v(q) VAL='vdd/2' RISE=1 TD=34.8n
.meas tran d_m2 TRIG v(clk) VAL='vdd/2' RISE=1 TD=38.8n TARG v(q) VAL='vdd/2' FALL=1 TD=38.8n
.meas tran resolve20_rise_ps param='d_p20*1e12'
.meas tran resolve20_fall_ps param='d_m20*1e12'
.meas tran resolve20_ps param='max(resolve20_rise_ps,resolve20_fall_ps)'
.meas tran resolve200_ps param='max(d_p200,d_m200)*1e12'
.meas tran resolve400_ps param='max(d_p400,d_m400)*1e12'
.meas tran resolve5_ps param='max(d_p5,d_m5)*1e12'
.meas tran resolve2_ps param='max(d_p2,d_m2)*1e12'
.meas tran q0 FIND v(q) AT=2.9n
.meas tran q1 FIND v(q) AT=4.9n
.meas tran q2 FIND v(q) AT=6.9n
.meas tran q3 FIND v(q) AT=8.9n
.meas tran q4 FIND v(q) AT=10.9n
.meas tran q5 FIND v(q) AT=12.9n
.meas tran q6 FIND v(q) AT=14.9n
.meas tran q7 FIND v(q) AT=16.9n
.meas tran q8 FIND v(q) AT=18.9n
.meas tran q9 FIND v(q) AT=20.9n
.meas tran q10 FIND v(q) AT=22.9n
.meas tran q11 FIND v(q) AT=24.9n
.meas tran q12 FIND v(q) AT=26.9n
.meas tran q13 FIND v(q) AT=28.9n
.meas tran q14 FIND v(q) AT=30.9n
.meas tran q15 FIND v(q) AT=32.9n
.meas tran q16 FIND v(q) AT=34.9n
.meas tran q17 FIND v(q) AT=36.9n
.meas tran q18 FIND v(q) AT=38.9n
.meas tran q19 FIND v(q) AT=40.9n
.meas tran q20 FIND v(q) AT=42.9n
.meas tran q21 FIND v(q) AT=44.9n
.meas tran wrong_decisions param='(q0*2 > vdd)+(q1*2 < vdd)+(q2*2 < vdd)+(q3*2 > vdd)+(q4*2 > vdd)+(q5*2 < vdd)+(q6*2 < vdd)+(q7*2 > vdd)+(q8*2 > vdd)+(q9*2 < vdd)+(q10*2 < vdd)+(q11*2 > vdd)+(q12*2 > vdd)+(q14*2 < vdd)+(q16*2 > vdd)+(q18*2 < vdd)+(q20*2 < vdd)+(q21*2 > vdd)'
.meas tran wrong_small param='(q13*2 < vdd)+(q15*2 > vdd)+(q17*2 < vdd)+(q19*2 > vdd)'
.meas tran vd_up FIND v(vd) WHEN v(q)='vdd/2' RISE=1 TD=44.2n
.meas tran vd_dn FIND v(vd) WHEN v(q)='vdd/2' FALL=1 TD=142.2n
.meas tran trip_up_mv param='vd_up*1e3'
.meas tran trip_dn_mv param='vd_dn*1e3'
.meas tran offset_mv param='(vd_up+vd_dn)*0.5e3'
.meas tran hyst_mv param='(vd_up-vd_dn)*1e3 - 1'
.meas tran kbx1 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=2.95n TO=4.2n
.meas tran kcx1 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=2.95n TO=4.2n
.meas tran kbx3 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=6.95n TO=8.2n
.meas tran kcx3 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=6.95n TO=8.2n
.meas tran kbx5 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=10.95n TO=12.2n
.meas tran kcx5 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=10.95n TO=12.2n
.meas tran kbx7 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=14.95n TO=16.2n
.meas tran kcx7 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=14.95n TO=16.2n
.meas tran kbx9 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=18.95n TO=20.2n
.meas tran kcx9 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=18.95n TO=20.2n
.meas tran kbx11 MAX par('abs(v(inp)-v(inn)-v(vd))') FROM=22.95n TO=24.2n
.meas tran kcx11 MAX par('abs((v(inp)+v(inn))/2-vcm)') FROM=22.95n TO=24.2n
.meas tran kickback_mv param='max(kbx1,max(kbx3,max(kbx5,max(kbx7,max(kbx9,kbx11)))))*1e3'
.meas tran kick_cm_mv param='max(kcx1,max(kcx3,max(kcx5,max(kcx7,max(kcx9,kcx11)))))*1e3'
.meas tran kb250 FIND par('v(inp)-v(inn)-v(vd)') AT=11.25n
.meas tran kick_at250ps_mv param='abs(kb250)*1e3'
.meas tran iavg AVG i(Vdd) FROM=1n TO=45n
.meas tran idd_ua param='-iavg*1e6'
.meas tran energy_fj param='-iavg*vdd*2e-9*1e15'
.end
