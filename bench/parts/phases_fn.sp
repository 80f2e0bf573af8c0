* Bench phases without breakpoints: the waveforms of bench/parts/phases.sp (eight phases 45 degrees apart,
* 500 MHz, VDD to VDD - 0.4 V, 150 ps linear edges, each through 50 ohm; the same parameters and defaults),
* written as sources whose voltage is a function of time. A PULSE source sets a breakpoint at each corner of
* its edges, 16 a period for the eight phases, and after each one ngspice takes a few short steps; these do
* not, so the time step follows the truncation error alone. Used by the rotator row deck and the model's
* rotator table deck (bench/rows/rotator.sp, bench/model/rot_table.sp), the two long runs on the phases:
* on the table deck (the extracted rotator, trapezoidal at 20 ps) the Newton iterations fell from 90,431 to
* 67,369 at slow and from 94,027 to 70,353 at tt, and every code's phase moved by 0.50 ps (slow) and 0.75 ps
* (tt) at most (hand runs build/co/x/tab_trap20_slow and tab_new_tt against tab_fn_slow and tab_fn_tt).
* tests/test_phases.py checks the two parts' waveforms against each other.
* trz(t, td): 0 before td, then the unit trapezoid of phases.sp's PULSE (rise over tr from td, high to
* td + per/2, fall over tr), repeating every per.
.subckt phases_fn PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 vhi={vdd} vlo={vdd-0.4} tr=150p per=2n t0=1n
.func trz(tt, td) {u(tt - td)*min(min((tt - td - per*floor((tt - td)/per))/tr, 1), max(0, 1 - ((tt - td - per*floor((tt - td)/per)) - per/2)/tr))}
Bp0 s0 0 V = {vlo} + ({vhi} - {vlo})*trz(time, {t0+0*per/8})
Bp1 s1 0 V = {vlo} + ({vhi} - {vlo})*trz(time, {t0+1*per/8})
Bp2 s2 0 V = {vlo} + ({vhi} - {vlo})*trz(time, {t0+2*per/8})
Bp3 s3 0 V = {vlo} + ({vhi} - {vlo})*trz(time, {t0+3*per/8})
Bp4 s4 0 V = {vhi} - ({vhi} - {vlo})*trz(time, {t0+0*per/8})
Bp5 s5 0 V = {vhi} - ({vhi} - {vlo})*trz(time, {t0+1*per/8})
Bp6 s6 0 V = {vhi} - ({vhi} - {vlo})*trz(time, {t0+2*per/8})
Bp7 s7 0 V = {vhi} - ({vhi} - {vlo})*trz(time, {t0+3*per/8})
Rp0 s0 PH0 50
Rp1 s1 PH1 50
Rp2 s2 PH2 50
Rp3 s3 PH3 50
Rp4 s4 PH4 50
Rp5 s5 PH5 50
Rp6 s6 PH6 50
Rp7 s7 PH7 50
.ends phases_fn
