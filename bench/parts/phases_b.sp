* phases_b: the bench's eight 500 MHz CML clock phases of bench/parts/phases.sp (the same trapezoids, the
* same 50 ohm source impedance, a bench part, not IP), each written as a behavioural voltage of time in place
* of a PULSE source. A PULSE source gives the transient a breakpoint at each of its corners, and after each
* breakpoint ngspice drops the integration order to one and the step to a tenth of the last one; the eight
* phases have sixteen corners every 2 ns (100 to 150 ps apart), so the lane's deck spent a large part of its
* time points climbing back from 1 ps steps. A behavioural source sets no breakpoint: the step follows the
* circuit's own truncation error, and the phase's value at every time point is the trapezoid's exact value.
* PHk (k = 0..3) sits low until t0 + k*per/8 and then repeats: a linear rise of tr (0 to 100 %), high to
* per/2, a linear fall of tr, low to per; PH(k+4) is PHk's complement. trap(p) on the period's phase p is
* max(0, min(1, p/tr, (per/2 + tr - p)/tr)), the same waveform as phases.sp's PULSE(vlo vhi d tr tr
* per/2-tr per).
.subckt phases_b PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 vhi={vdd} vlo={vdd-0.4} tr=150p per=2n t0=1n
.func ph_p(x) {x - per*floor(x/per)}
.func ph_w(x) {x < 0 ? 0 : max(0, min(1, min(ph_p(x)/tr, (per/2 + tr - ph_p(x))/tr)))}
Bp0 s0 0 V = {vlo} + ({vhi} - {vlo}) * ph_w(time - ({t0}+0*{per}/8))
Bp1 s1 0 V = {vlo} + ({vhi} - {vlo}) * ph_w(time - ({t0}+1*{per}/8))
Bp2 s2 0 V = {vlo} + ({vhi} - {vlo}) * ph_w(time - ({t0}+2*{per}/8))
Bp3 s3 0 V = {vlo} + ({vhi} - {vlo}) * ph_w(time - ({t0}+3*{per}/8))
Bp4 s4 0 V = {vhi} - ({vhi} - {vlo}) * ph_w(time - ({t0}+0*{per}/8))
Bp5 s5 0 V = {vhi} - ({vhi} - {vlo}) * ph_w(time - ({t0}+1*{per}/8))
Bp6 s6 0 V = {vhi} - ({vhi} - {vlo}) * ph_w(time - ({t0}+2*{per}/8))
Bp7 s7 0 V = {vhi} - ({vhi} - {vlo}) * ph_w(time - ({t0}+3*{per}/8))
Rp0 s0 PH0 50
Rp1 s1 PH1 50
Rp2 s2 PH2 50
Rp3 s3 PH3 50
Rp4 s4 PH4 50
Rp5 s5 PH5 50
Rp6 s6 PH6 50
Rp7 s7 PH7 50
.ends phases_b
