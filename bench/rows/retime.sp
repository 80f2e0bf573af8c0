retime: retiming of the data samplers across the data offset (bench retime, no row)
*
* The data samplers D0..D3 are clocked by the data rotators ROT1 (code c+8+offset: D0 on CK, D2 on CKB) and
* ROT3 (c+24+offset: D1 on CK, D3 on CKB), and retimed on the edge rotator ROT2's clocks (code c+16):
* rank A (D0, D1) on RCKB, then on RCK; rank B (D2, D3) on RCK (giquart_afe; docs/interfaces.md, "Timing of
* the eight samples"). This bench sweeps the offset over every code the rotators can take (-32 .. +31; the
* rotator wraps mod 64) and finds where setup and hold still hold at each flop of the path.
*
* Circuit: the whole giquart_afe level (rx/giquart_afe.sp with rx/rotator.sp, every leaf a listed cell as
* transistors), so the samplers, their clk_bufs, the retiming clock trees, rank A, rank B and every load on
* them (the second word, the divide-by-2, the output flops) are those of the lane. Around it: the bench
* phases (bench/parts/phases.sp) over 300 um of wire (in giquart_afe), the bias current
* (bench/parts/ibias.sp), a logic input on every output (bench/parts/logic_load.sp), rotator controls at
* CMOS levels through 1 kohm (set by alter for each offset, the code map of docs/interfaces.md), and an ideal
* VDD (the supply's own noise is the lane's matter). Edge code c = 0.
* Input: ideal sources at 1.2 V common mode through 50 ohm a side into the pads, with 30 ps edges. The pins
* carry +-20 mV (the sampler row's drive, so the samplers resolve as slowly as that row allows them,
* about 265 ps at slow) in 500 ps slots that change at the edge samplers' instants, shifted with the
* offset so that each data sampler sits mid-slot: D0..D3 of cycle n see (-1)^(n+p) for p = 0..3. Each
* sampler's decision therefore changes every cycle, and neighbours differ, so a capture one cycle early or
* late, or of the wrong sampler, shows.
*
* Flop requirements at the corner, in this run: a test tspc_dff on its own clk_buf (driven by a cmos_inv
* from a pulse), D through 200 ohm with 30 ps edges and one tspc_dff D plus 30 um of wire on Q. Four
* bisections run side by side in one transient each step (9 steps, 0.8 ps): setup for a rising and a falling
* D (the latest D edge before CLK's 50 % that is still captured), hold for a falling and a rising D (the
* earliest change after CLK's 50 % that leaves the captured value). tsu_ps and th_ps are the worse of each.
*
* Per offset o (one transient, 14 ns; the cycle two after E1's first edge is measured, once bias and divider
* have settled): for each data sampler Dp the clock edge S at its CLK pin (the edge expected at offset 0,
* plus o x 31.25 ps), the time tQ its Q crosses VDD/2 after S, and the capture edge C it is meant for
* (rank A: RCKB, 750 ps after D1's edge and 1250 ps after D0's at offset 0; rank B: RCK, 750 ps after D3's,
* 1250 ps after D2's). setup slack = C - tQ - tsu; hold slack = tQ' - C - th, tQ' the crossing of the next
* cycle's decision. The captured value (the flop's Q 450 ps after C) must equal the sampler's decision,
* which must equal the input's sign; rank A's second flop (on RCK) is checked likewise, as a function.
* An offset holds when all of these hold for D0..D3. Printed per offset (echo lines, not figures): for each
* of the four samplers its clock edge against E1's at offset 0 plus its nominal place (so o x 31.25 ps plus
* the rotators' deviation), its resolve time (tQ - S), its setup and hold slack, and the checks. Figures: offset_min, offset_max (the contiguous
* range around 0 that holds), tsu_ps, th_ps, and the slack at the ends of the range: setup_at_max_ps (the
* least setup slack of D0..D3 at offset_max), hold_at_max_ps, setup_at_min_ps, hold_at_min_ps, and
* setup_d1_at0_ps, setup_d3_at0_ps, hold_d0_at0_ps, hold_d2_at0_ps at offset 0.
.include ../../rx/rotator.sp
.include ../../rx/giquart_afe.sp
.include ../parts/phases.sp
.include ../parts/ibias.sp
.include ../parts/logic_load.sp
.option noinit
.options method=gear maxord=2 klu

Vdd vdd 0 {vdd}
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
Xib ibias ibias_src

* ---- pads: -20 mV base plus four +40 mV pulse trains (slots 0, 2, 5 and 7 of eight), 4 ns period
* (the levels are for the pads; rx_term halves the source's swing and rx_inbuf gains about 1.9)
Vpb vp0 0 dc -0.021
Vpa vp1 vp0 PULSE(0 0.042 1n 30p 30p 470p 4n)
Vpc vp2 vp1 PULSE(0 0.042 2n 30p 30p 470p 4n)
Vpd vp3 vp2 PULSE(0 0.042 3.5n 30p 30p 470p 4n)
Vpe vpat vp3 PULSE(0 0.042 4.5n 30p 30p 470p 4n)
Vpcm pcm 0 1.2
Epp padp_s pcm vpat 0 0.5
Epn padn_s pcm vpat 0 -0.5
Rpp padp_s rxp 50
Rpn padn_s rxn 50

* ---- rotator controls, CMOS levels through 1 kohm
Vse00 se00_s 0 dc 0
Vse01 se01_s 0 dc 0
Vse02 se02_s 0 dc 0
Vse03 se03_s 0 dc 0
Vso00 so00_s 0 dc 0
Vso01 so01_s 0 dc 0
Vso02 so02_s 0 dc 0
Vso03 so03_s 0 dc 0
Vw00 w00_s 0 dc 0
Vw01 w01_s 0 dc 0
Vw02 w02_s 0 dc 0
Vw03 w03_s 0 dc 0
Vw04 w04_s 0 dc 0
Vw05 w05_s 0 dc 0
Vw06 w06_s 0 dc 0
Vw07 w07_s 0 dc 0
Vse10 se10_s 0 dc 0
Vse11 se11_s 0 dc 0
Vse12 se12_s 0 dc 0
Vse13 se13_s 0 dc 0
Vso10 so10_s 0 dc 0
Vso11 so11_s 0 dc 0
Vso12 so12_s 0 dc 0
Vso13 so13_s 0 dc 0
Vw10 w10_s 0 dc 0
Vw11 w11_s 0 dc 0
Vw12 w12_s 0 dc 0
Vw13 w13_s 0 dc 0
Vw14 w14_s 0 dc 0
Vw15 w15_s 0 dc 0
Vw16 w16_s 0 dc 0
Vw17 w17_s 0 dc 0
Vse20 se20_s 0 dc 0
Vse21 se21_s 0 dc 0
Vse22 se22_s 0 dc 0
Vse23 se23_s 0 dc 0
Vso20 so20_s 0 dc 0
Vso21 so21_s 0 dc 0
Vso22 so22_s 0 dc 0
Vso23 so23_s 0 dc 0
Vw20 w20_s 0 dc 0
Vw21 w21_s 0 dc 0
Vw22 w22_s 0 dc 0
Vw23 w23_s 0 dc 0
Vw24 w24_s 0 dc 0
Vw25 w25_s 0 dc 0
Vw26 w26_s 0 dc 0
Vw27 w27_s 0 dc 0
Vse30 se30_s 0 dc 0
Vse31 se31_s 0 dc 0
Vse32 se32_s 0 dc 0
Vse33 se33_s 0 dc 0
Vso30 so30_s 0 dc 0
Vso31 so31_s 0 dc 0
Vso32 so32_s 0 dc 0
Vso33 so33_s 0 dc 0
Vw30 w30_s 0 dc 0
Vw31 w31_s 0 dc 0
Vw32 w32_s 0 dc 0
Vw33 w33_s 0 dc 0
Vw34 w34_s 0 dc 0
Vw35 w35_s 0 dc 0
Vw36 w36_s 0 dc 0
Vw37 w37_s 0 dc 0
Rse00 se00_s se00 1k
Rse01 se01_s se01 1k
Rse02 se02_s se02 1k
Rse03 se03_s se03 1k
Rso00 so00_s so00 1k
Rso01 so01_s so01 1k
Rso02 so02_s so02 1k
Rso03 so03_s so03 1k
Rw00 w00_s w00 1k
Rw01 w01_s w01 1k
Rw02 w02_s w02 1k
Rw03 w03_s w03 1k
Rw04 w04_s w04 1k
Rw05 w05_s w05 1k
Rw06 w06_s w06 1k
Rw07 w07_s w07 1k
Rse10 se10_s se10 1k
Rse11 se11_s se11 1k
Rse12 se12_s se12 1k
Rse13 se13_s se13 1k
Rso10 so10_s so10 1k
Rso11 so11_s so11 1k
Rso12 so12_s so12 1k
Rso13 so13_s so13 1k
Rw10 w10_s w10 1k
Rw11 w11_s w11 1k
Rw12 w12_s w12 1k
Rw13 w13_s w13 1k
Rw14 w14_s w14 1k
Rw15 w15_s w15 1k
Rw16 w16_s w16 1k
Rw17 w17_s w17 1k
Rse20 se20_s se20 1k
Rse21 se21_s se21 1k
Rse22 se22_s se22 1k
Rse23 se23_s se23 1k
Rso20 so20_s so20 1k
Rso21 so21_s so21 1k
Rso22 so22_s so22 1k
Rso23 so23_s so23 1k
Rw20 w20_s w20 1k
Rw21 w21_s w21 1k
Rw22 w22_s w22 1k
Rw23 w23_s w23 1k
Rw24 w24_s w24 1k
Rw25 w25_s w25 1k
Rw26 w26_s w26 1k
Rw27 w27_s w27 1k
Rse30 se30_s se30 1k
Rse31 se31_s se31 1k
Rse32 se32_s se32 1k
Rse33 se33_s se33 1k
Rso30 so30_s so30 1k
Rso31 so31_s so31 1k
Rso32 so32_s so32 1k
Rso33 so33_s so33 1k
Rw30 w30_s w30 1k
Rw31 w31_s w31 1k
Rw32 w32_s w32 1k
Rw33 w33_s w33 1k
Rw34 w34_s w34 1k
Rw35 w35_s w35 1k
Rw36 w36_s w36 1k
Rw37 w37_s w37 1k

Xafe rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibias
+ se00 se01 se02 se03 so00 so01 so02 so03 w00 w01 w02 w03 w04 w05 w06 w07
+ se10 se11 se12 se13 so10 so11 so12 so13 w10 w11 w12 w13 w14 w15 w16 w17
+ se20 se21 se22 se23 so20 so21 so22 so23 w20 w21 w22 w23 w24 w25 w26 w27
+ se30 se31 se32 se33 so30 so31 so32 so33 w30 w31 w32 w33 w34 w35 w36 w37
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 vdd 0 giquart_afe
Xldd0 d0 vdd 0 logic_load
Xldd1 d1 vdd 0 logic_load
Xldd2 d2 vdd 0 logic_load
Xldd3 d3 vdd 0 logic_load
Xldd4 d4 vdd 0 logic_load
Xldd5 d5 vdd 0 logic_load
Xldd6 d6 vdd 0 logic_load
Xldd7 d7 vdd 0 logic_load
Xlde0 e0 vdd 0 logic_load
Xlde1 e1 vdd 0 logic_load
Xlde2 e2 vdd 0 logic_load
Xlde3 e3 vdd 0 logic_load
Xlde4 e4 vdd 0 logic_load
Xlde5 e5 vdd 0 logic_load
Xlde6 e6 vdd 0 logic_load
Xlde7 e7 vdd 0 logic_load
Xldclk clk250 vdd 0 logic_load

* ---- test flops for setup and hold at this corner: one clk_buf, four flops
Vtc tcs 0 PULSE({vdd} 0 2.8n 100p 100p 0.9n 2n)
Rtc tcs tca 100
Xtiv tca tcb vdd 0 cmos_inv
Cwtcb tcb 0 7.5f
Xtcb tcb tck vdd 0 clk_buf
Cwtck tck 0 15f
* setup, rising D / falling D; hold, D falling / rising after the edge
Vtd1 td1s 0 PULSE(0 {vdd} 2.9n 30p 30p 10n 20n)
Vtd2 td2s 0 PULSE({vdd} 0 2.9n 30p 30p 10n 20n)
Vtd3 td3s 0 PULSE(0 {vdd} 2.5n 30p 30p 0.6n 20n)
Vtd4 td4s 0 PULSE({vdd} 0 2.5n 30p 30p 0.6n 20n)
Rtd1 td1s td1 200
Rtd2 td2s td2 200
Rtd3 td3s td3 200
Rtd4 td4s td4 200
Xtf1 td1 tck tq1 vdd 0 tspc_dff
Xtf2 td2 tck tq2 vdd 0 tspc_dff
Xtf3 td3 tck tq3 vdd 0 tspc_dff
Xtf4 td4 tck tq4 vdd 0 tspc_dff
Xtl1 tq1 tck tl1 vdd 0 tspc_dff
Xtl2 tq2 tck tl2 vdd 0 tspc_dff
Xtl3 tq3 tck tl3 vdd 0 tspc_dff
Xtl4 tq4 tck tl4 vdd 0 tspc_dff
Cwtq1 tq1 0 4.5f
Cwtq2 tq2 0 4.5f
Cwtq3 tq3 0 4.5f
Cwtq4 tq4 0 4.5f
Cwtl1 tl1 0 4.5f
Cwtl2 tl2 0 4.5f
Cwtl3 tl3 0 4.5f
Cwtl4 tl4 0 4.5f

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = $&vs
let vh = vs/2
set vh = $&vh
let v20 = 0.2*vs
set v20 = $&v20
let v80 = 0.8*vs
set v80 = $&v80
destroy all
set c = 0
set ok = 1
* ================= rotator codes for offset $off (macro by loop) =================
* the loop body sets the sixteen controls of rotator rr to code cd
set off = 0
let rr = 0
while rr < 4
  if rr = 0
    let cd = $c
  end
  if rr = 1
    let cd = $c + 8 + $off
  end
  if rr = 2
    let cd = $c + 16
  end
  if rr = 3
    let cd = $c + 24 + $off
  end
  let cd = cd - 64*floor(cd/64)
  let kk = floor(cd/8)
  let mm = cd - 8*kk
  if kk - 2*floor(kk/2) = 0
    let ev = kk/2
    let od = kk/2
    let on = mm
  else
    let od = (kk - 1)/2
    let ev = (kk + 1)/2 - 4*floor((kk + 1)/8)
    let on = 8 - mm
  end
  let i = 0
  while i < 4
    let val = (i eq ev)*$vsup
    alter vse$&rr$&i dc = $&val
    let val = (i eq od)*$vsup
    alter vso$&rr$&i dc = $&val
    let i = i + 1
  end
  let i = 0
  while i < 8
    let val = (i lt on)*$vsup
    alter vw$&rr$&i dc = $&val
    let i = i + 1
  end
  let rr = rr + 1
end
* ================= 0. time reference at offset 0 =================
tran 2p 5n 0 10p
meas tran te1 WHEN v(xafe.cke1)=$vh RISE=1 TD=2.2n > /dev/null
set te1 = $&te1
meas tran tc0 WHEN v(tck)=$vh RISE=1 TD=2.5n > /dev/null
set tc0 = $&tc0
destroy all
echo "reference: E1's clock rises at $te1 s, the test flops' clock at $tc0 s"
* ================= 1. flop setup and hold at this corner (four bisections per transient) =================
* setup: D edge 50 % at tc0 - x, x in [-150, 250] ps: captured (Q right at tc0 + 400 ps) means x >= setup
* hold:  D change 50 % at tc0 + y, y in [-150, 250] ps: kept (Q right) means y >= hold
* (9 steps: 0.8 ps; a bracket end never left fails the run)
set s1lo = -150e-12
set s1hi = 250e-12
set s2lo = -150e-12
set s2hi = 250e-12
set h3lo = -150e-12
set h3hi = 250e-12
set h4lo = -150e-12
set h4hi = 250e-12
let n = 0
while n < 9
  let x1 = ($s1lo + $s1hi)/2
  let x2 = ($s2lo + $s2hi)/2
  let y3 = ($h3lo + $h3hi)/2
  let y4 = ($h4lo + $h4hi)/2
  let a1 = $tc0 - x1 - 15e-12
  let a2 = $tc0 - x2 - 15e-12
  let a3 = $tc0 + y3 - 15e-12 - 500e-12
  let a4 = $tc0 + y4 - 15e-12 - 500e-12
  alter @vtd1[pulse] = [ 0 $vsup $&a1 3e-11 3e-11 1e-08 2e-08 ]
  alter @vtd2[pulse] = [ $vsup 0 $&a2 3e-11 3e-11 1e-08 2e-08 ]
  alter @vtd3[pulse] = [ 0 $vsup $&a3 3e-11 3e-11 4.7e-10 2e-08 ]
  alter @vtd4[pulse] = [ $vsup 0 $&a4 3e-11 3e-11 4.7e-10 2e-08 ]
  let tr = $tc0 + 400e-12
  let tend = $tc0 + 600e-12
  tran 2p $&tend 0 10p
  meas tran r1 FIND v(tq1) AT=$&tr > /dev/null
  meas tran r2 FIND v(tq2) AT=$&tr > /dev/null
  meas tran r3 FIND v(tq3) AT=$&tr > /dev/null
  meas tran r4 FIND v(tq4) AT=$&tr > /dev/null
  if r1 > $v80
    set s1hi = $&x1
  else
    set s1lo = $&x1
  end
  if r2 < $v20
    set s2hi = $&x2
  else
    set s2lo = $&x2
  end
  if r3 > $v80
    set h3hi = $&y3
  else
    set h3lo = $&y3
  end
  if r4 < $v20
    set h4hi = $&y4
  else
    set h4lo = $&y4
  end
  destroy all
  let n = n + 1
end
* requirements: the upper end of each bracket (the least margin found to work), worse of the polarities
let su = ($s1hi + $s2hi + abs($s1hi - $s2hi))/2
set tsu = $&su
let hd = ($h3hi + $h4hi + abs($h3hi - $h4hi))/2
set th = $&hd
let sur = $s1hi*1e12
let suf = $s2hi*1e12
let hdf = $h3hi*1e12
let hdr = $h4hi*1e12
echo "flop at this corner: setup $&sur ps (rising D), $&suf ps (falling D), hold $&hdf ps (D falling), $&hdr ps (D rising)"
if $s1hi > 249e-12
  set ok = 0
end
if $s2hi > 249e-12
  set ok = 0
end
if $h3hi > 249e-12
  set ok = 0
end
if $h4hi > 249e-12
  set ok = 0
end
if $s1lo < -149e-12
  set ok = 0
end
if $s2lo < -149e-12
  set ok = 0
end
if $h3lo < -149e-12
  set ok = 0
end
if $h4lo < -149e-12
  set ok = 0
end
* ================= 2. the offset sweep =================
set omin = -99
set omax = 99
set sminmax = 0
set hminmax = 0
set sminmin = 0
set hminmin = 0
set s1at0 = 0
set s3at0 = 0
set h0at0 = 0
set h2at0 = 0
* pass 1 from 0 up to +31, pass 2 from -1 down to -32. The range ends before the first offset that fails;
* each pass goes on to +-8 at least, for the table, and stops at the first failure beyond that.
let pass = 1
while pass < 3
  if pass = 1
    let off = 0
  else
    let off = -1
  end
  let going = 1
  set broke = 0
  while going = 1
    set off = $&off
    let rr = 0
    while rr < 4
      if rr = 0
        let cd = $c
      end
      if rr = 1
        let cd = $c + 8 + $off
      end
      if rr = 2
        let cd = $c + 16
      end
      if rr = 3
        let cd = $c + 24 + $off
      end
      let cd = cd - 64*floor(cd/64)
      let kk = floor(cd/8)
      let mm = cd - 8*kk
      if kk - 2*floor(kk/2) = 0
        let ev = kk/2
        let od = kk/2
        let on = mm
      else
        let od = (kk - 1)/2
        let ev = (kk + 1)/2 - 4*floor((kk + 1)/8)
        let on = 8 - mm
      end
      let i = 0
      while i < 4
        let val = (i eq ev)*$vsup
        alter vse$&rr$&i dc = $&val
        let val = (i eq od)*$vsup
        alter vso$&rr$&i dc = $&val
        let i = i + 1
      end
      let i = 0
      while i < 8
        let val = (i lt on)*$vsup
        alter vw$&rr$&i dc = $&val
        let i = i + 1
      end
      let rr = rr + 1
    end
    * input slots follow the offset: transitions 15 ps before the edge samplers' clock (rx_inbuf's delay
    * less the aperture), slots 0, 2, 5, 7 of 8 high; slot 0 starts at E1 + 2 ns - 500 ps (E0's instant)
    let sh = $te1 - 515e-12 + $off*31.25e-12
    let t1 = sh + 2e-9 - 4e-9*floor((sh + 2e-9)/4e-9)
    let t2 = t1 + 1e-9
    let t3 = t1 + 2.5e-9
    let t4 = t1 + 3.5e-9
    alter @vpa[pulse] = [ 0 0.042 $&t1 3e-11 3e-11 4.7e-10 4e-09 ]
    alter @vpc[pulse] = [ 0 0.042 $&t2 3e-11 3e-11 4.7e-10 4e-09 ]
    alter @vpd[pulse] = [ 0 0.042 $&t3 3e-11 3e-11 4.7e-10 4e-09 ]
    alter @vpe[pulse] = [ 0 0.042 $&t4 3e-11 3e-11 4.7e-10 4e-09 ]
    tran 2p 14n 0 10p
    * --- the four data samplers: p, clock net, Q net, nominal edge from E1 at offset 0, capture net, gap
    set fails = 0
    set rep = "offset $off:"
    let p = 0
    while p < 4
      if p = 0
        let tnom = $te1 - 250e-12
        let gap = 1250e-12
      end
      if p = 1
        let tnom = $te1 + 250e-12
        let gap = 750e-12
      end
      if p = 2
        let tnom = $te1 + 750e-12
        let gap = 1250e-12
      end
      if p = 3
        let tnom = $te1 + 1250e-12
        let gap = 750e-12
      end
      * two cycles after the reference one, so between 6 and 11 ns
      let ts = tnom + 4e-9 + $off*31.25e-12 - 150e-12
      set ts = $&ts
      let tcap = tnom + 4e-9 + gap - 150e-12
      set tcap = $&tcap
      if p = 0
        meas tran es WHEN v(xafe.ckd0)=$vh RISE=1 TD=$ts > /dev/null
      end
      if p = 1
        meas tran es WHEN v(xafe.ckd1)=$vh RISE=1 TD=$ts > /dev/null
      end
      if p = 2
        meas tran es WHEN v(xafe.ckd2)=$vh RISE=1 TD=$ts > /dev/null
      end
      if p = 3
        meas tran es WHEN v(xafe.ckd3)=$vh RISE=1 TD=$ts > /dev/null
      end
      set es = $&es
      let es2 = es + 1.9e-9
      set es2 = $&es2
      if p < 2
        meas tran ec WHEN v(xafe.rckb)=$vh RISE=1 TD=$tcap > /dev/null
      else
        meas tran ec WHEN v(xafe.rck0)=$vh RISE=1 TD=$tcap > /dev/null
      end
      set ec = $&ec
      let ecr = ec + 450e-12
      set ecr = $&ecr
      if p = 0
        meas tran tq WHEN v(xafe.qd0)=$vh CROSS=1 TD=$es > /dev/null
        meas tran tq2 WHEN v(xafe.qd0)=$vh CROSS=1 TD=$es2 > /dev/null
        let tq1p = tq + 100e-12
        meas tran dq FIND v(xafe.qd0) AT=$&tq1p > /dev/null
        meas tran fq FIND v(xafe.ad0) AT=$ecr > /dev/null
      end
      if p = 1
        meas tran tq WHEN v(xafe.qd1)=$vh CROSS=1 TD=$es > /dev/null
        meas tran tq2 WHEN v(xafe.qd1)=$vh CROSS=1 TD=$es2 > /dev/null
        let tq1p = tq + 100e-12
        meas tran dq FIND v(xafe.qd1) AT=$&tq1p > /dev/null
        meas tran fq FIND v(xafe.ad1) AT=$ecr > /dev/null
      end
      if p = 2
        meas tran tq WHEN v(xafe.qd2)=$vh CROSS=1 TD=$es > /dev/null
        meas tran tq2 WHEN v(xafe.qd2)=$vh CROSS=1 TD=$es2 > /dev/null
        let tq1p = tq + 100e-12
        meas tran dq FIND v(xafe.qd2) AT=$&tq1p > /dev/null
        meas tran fq FIND v(xafe.wd2) AT=$ecr > /dev/null
      end
      if p = 3
        meas tran tq WHEN v(xafe.qd3)=$vh CROSS=1 TD=$es > /dev/null
        meas tran tq2 WHEN v(xafe.qd3)=$vh CROSS=1 TD=$es2 > /dev/null
        let tq1p = tq + 100e-12
        meas tran dq FIND v(xafe.qd3) AT=$&tq1p > /dev/null
        meas tran fq FIND v(xafe.wd3) AT=$ecr > /dev/null
      end
      * the input's sign for this sample: slot of the sampling instant in the 4 ns pattern
      let slot = floor(((es + 25e-12) - t1)/500e-12)
      let slot = slot - 8*floor(slot/8)
      let want = (slot eq 0) + (slot eq 2) + (slot eq 5) + (slot eq 7)
      let got = dq gt $vh
      let cap = fq gt $vh
      let ssl = (ec - tq - $tsu)*1e12
      let hsl = (tq2 - ec - $th)*1e12
      let good = (want eq got)*(cap eq got)*(ssl ge 0)*(hsl ge 0)
      if good = 0
        set fails = 1
      end
      if p = 0
        set ss0 = $&ssl
        set hs0 = $&hsl
      end
      if p = 1
        set ss1 = $&ssl
        set hs1 = $&hsl
      end
      if p = 2
        set ss2 = $&ssl
        set hs2 = $&hsl
      end
      if p = 3
        set ss3 = $&ssl
        set hs3 = $&hsl
      end
      let clk = (es - tnom - 4e-9)*1e12
      let res = (tq - es)*1e12
      set rep = "$rep D$&p clock $&clk resolve $&res setup $&ssl hold $&hsl ps, input $&want decided $&got captured $&cap,"
      let p = p + 1
    end
    * rank A's second flop (ad0, ad1 on RCK into wd0, wd1): captured value right
    let ewt = $te1 + 6e-9 - 150e-12
    meas tran ewk WHEN v(xafe.rck0)=$vh RISE=1 TD=$&ewt > /dev/null
    let ewr = ewk + 450e-12
    let ewa = ewk - 20e-12
    meas tran wa0 FIND v(xafe.ad0) AT=$&ewa > /dev/null
    meas tran ww0 FIND v(xafe.wd0) AT=$&ewr > /dev/null
    meas tran wa1 FIND v(xafe.ad1) AT=$&ewa > /dev/null
    meas tran ww1 FIND v(xafe.wd1) AT=$&ewr > /dev/null
    let rka = ((wa0 gt $vh) eq (ww0 gt $vh))*((wa1 gt $vh) eq (ww1 gt $vh))
    if rka = 0
      set fails = 1
    end
    set rep = "$rep rank A second flop $&rka"
    echo "$rep"
    destroy all
    * least setup and hold slack of the four
    let sa = ($ss0 + $ss1 - abs($ss0 - $ss1))/2
    let sb = ($ss2 + $ss3 - abs($ss2 - $ss3))/2
    let smin = (sa + sb - abs(sa - sb))/2
    let ha = ($hs0 + $hs1 - abs($hs0 - $hs1))/2
    let hb = ($hs2 + $hs3 - abs($hs2 - $hs3))/2
    let hmin = (ha + hb - abs(ha - hb))/2
    if $off = 0
      set s1at0 = $ss1
      set s3at0 = $ss3
      set h0at0 = $hs0
      set h2at0 = $hs2
    end
    if $fails = 1
      if $broke = 0
        set broke = 1
        if pass = 1
          let om = $off - 1
          set omax = $&om
        else
          let om = $off + 1
          set omin = $&om
        end
      end
    else
      if $broke = 0
        if pass = 1
          set sminmax = $&smin
          set hminmax = $&hmin
        else
          set sminmin = $&smin
          set hminmin = $&hmin
        end
      end
    end
    if pass = 1
      let off = $off + 1
    else
      let off = $off - 1
    end
    let stop = ($broke eq 1)*(abs(off) gt 8) + (off gt 31) + (off lt -32)
    if stop > 0
      let going = 0
    end
  end
  if $broke = 0
    if pass = 1
      set omax = 31
    else
      set omin = -32
    end
  end
  let pass = pass + 1
end
* a pass that failed at its first offset leaves no slack at its end
if $omax < 0
  set ok = 0
end
if $omin > 0
  set ok = 0
end
let tsu_ps = $tsu*1e12
let th_ps = $th*1e12
let setup_at_max_ps = $sminmax
let hold_at_max_ps = $hminmax
let setup_at_min_ps = $sminmin
let hold_at_min_ps = $hminmin
let setup_d1_at0_ps = $s1at0
let setup_d3_at0_ps = $s3at0
let hold_d0_at0_ps = $h0at0
let hold_d2_at0_ps = $h2at0
print tsu_ps th_ps setup_d1_at0_ps setup_d3_at0_ps hold_d0_at0_ps hold_d2_at0_ps
print setup_at_max_ps hold_at_max_ps setup_at_min_ps hold_at_min_ps
if $ok = 1
  let offset_min = $omin
  let offset_max = $omax
  print offset_min offset_max
else
  echo "offset_min = failed"
  echo "offset_max = failed"
end
.endc
.end
