* phases: the bench's eight 500 MHz CML clock phases (a bench part, not IP).
* PHk is a trapezoid between vhi and vlo that rises at t0 + k*per/8 (45 degrees apart); PH(k+4) is PHk's
* complement. Edges are linear, tr from 0 to 100 %, high and low each per/2 - tr long, so each phase has a
* 50 % duty cycle measured at mid-swing. Each ideal source is referred to node 0 (the board ground) and reaches
* its port through 50 ohm, the real source impedance.
* Before its first rising edge PHk sits low (k = 0..3); PH4..PH7 start high (they fall at t0 + (k-4)*per/8).
.subckt phases PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 vhi={vdd} vlo={vdd-0.4} tr=150p per=2n t0=1n
* PULSE(v1 v2 delay rise fall width period): width = per/2 - tr keeps rise + high = fall + low = per/2.
Vp0 s0 0 PULSE({vlo} {vhi} {t0+0*per/8} {tr} {tr} {per/2-tr} {per})
Vp1 s1 0 PULSE({vlo} {vhi} {t0+1*per/8} {tr} {tr} {per/2-tr} {per})
Vp2 s2 0 PULSE({vlo} {vhi} {t0+2*per/8} {tr} {tr} {per/2-tr} {per})
Vp3 s3 0 PULSE({vlo} {vhi} {t0+3*per/8} {tr} {tr} {per/2-tr} {per})
Vp4 s4 0 PULSE({vhi} {vlo} {t0+0*per/8} {tr} {tr} {per/2-tr} {per})
Vp5 s5 0 PULSE({vhi} {vlo} {t0+1*per/8} {tr} {tr} {per/2-tr} {per})
Vp6 s6 0 PULSE({vhi} {vlo} {t0+2*per/8} {tr} {tr} {per/2-tr} {per})
Vp7 s7 0 PULSE({vhi} {vlo} {t0+3*per/8} {tr} {tr} {per/2-tr} {per})
Rp0 s0 PH0 50
Rp1 s1 PH1 50
Rp2 s2 PH2 50
Rp3 s3 PH3 50
Rp4 s4 PH4 50
Rp5 s5 PH5 50
Rp6 s6 PH6 50
Rp7 s7 PH7 50
.ends phases
