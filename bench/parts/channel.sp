* channel: the bench's 4 cm coupled differential package route (a bench part, not IP; the project's own model,
* with no claim of compliance with any standard).
*
* route IP IN OP ON : 40 RLGC sections of 1 mm on two coupled lines (P: IP to OP, N: IN to ON), referred to
*                     node 0. Each section is much shorter than a wavelength at 5 GHz (about 30 sections a
*                     wavelength there; the ladder's own cut-off is near 50 GHz).
* channel IP IN OP ON: route plus 200 fF of pad and ESD from each line to node 0 at each end.
*
* Per mm of each line (one section):
* - series resistance: 0.1 ohm DC plus a skin term fitted to R = 1.166 ohm x sqrt(f / 1 GHz) (real part, and
*   the equal internal reactance of a skin-effect conductor) by five parallel R-L branches in series with
*   corners (R/(2 pi L)) at 20 MHz, 150 MHz, 1 GHz, 7 GHz and 50 GHz, fitted by non-negative least squares
*   from 10 MHz to 20 GHz; the fitted series R is within 8 % of that law above 100 MHz. Each branch is
*   resistive above its corner and inductive below it, so R rises about as sqrt(f). The resistance is set by
*   the 4 dB target (the route stands for a narrow, thin package trace), not derived from a cross-section.
* - series inductance 208.5 pH (outer), mutual coupling k = 0.10 between the lines (Lm = 20.8 pH), so the
*   odd-mode outer inductance is 187.6 pH; the skin branches add 127 pH of internal inductance at 2 GHz.
* - shunt capacitance to ground 111.3 fF and coupling capacitance 7.36 fF between the lines, each at 2 GHz
*   (odd mode 126.0 fF, even mode 111.3 fF), chosen for 50 ohm odd-mode and 6.3 ps/mm at 2 GHz with equal
*   odd and even delay. Dielectric loss: each capacitance is a plain capacitor in parallel with five series
*   R-C branches (time constants at 10 MHz, 100 MHz, 1 GHz, 10 GHz and 100 GHz) fitted to a loss tangent of
*   0.025 (0.0228 to 0.0267 from 100 MHz to 10 GHz); the branches hold 18.8 % of the capacitance at
*   low frequency and 7.9 % at 2 GHz (the dielectric's own dispersion).
*
* Figures of this ladder from an ngspice .ac (bench/channel_ac.py; 50 ohm per side source and load):
* - route: SDD21 = -4.00 dB at 1 GHz (the specification's channel figure); -1.50 dB at 100 MHz, -6.26 dB
*   at 2 GHz, -10.6 dB at 5 GHz.
* - odd-mode impedance (from the per-mm values): 56.4 - j13.3 ohm at 1 GHz, 51.3 - j10.2 at 2 GHz,
*   47.2 - j6.6 at 5 GHz; even mode about 57 ohm lossless. The resistance makes the impedance complex and
*   higher at low frequency.
* - delay: phase delay 7.06 ps/mm at 1 GHz and 5.87 ps/mm at 5 GHz, group delay 6.19 ps/mm at 1 GHz (the
*   skin term's internal inductance makes the line dispersive).
* No LTRA, TXL or CPL: here they stall or have no valid .ac.

* One section: 1 mm of both lines. P line: Rpdc, skin branches Rps/Lps, outer Lp; N line likewise.
* Shunt: Cgp0/Cgn0 to node 0 and Cm0 between the lines, each with its R-C dielectric-loss branches.
.subckt route_sec AP AN BP BN
Rpdc AP p1 1.000000e-01
Rps1 p1 p2 2.674228e-01
Lps1 p1 p2 2.128083e-09
Rps2 p2 p3 2.829303e-01
Lps2 p2 p3 3.001984e-10
Rps3 p3 p4 1.143073e+00
Lps3 p3 p4 1.819258e-10
Rps4 p4 p5 2.287030e+00
Lps4 p4 p5 5.199887e-11
Rps5 p5 p6 1.290767e+01
Lps5 p5 p6 4.108640e-11
Lp p6 BP 2.084752e-10
Rndc AN n1 1.000000e-01
Rns1 n1 n2 2.674228e-01
Lns1 n1 n2 2.128083e-09
Rns2 n2 n3 2.829303e-01
Lns2 n2 n3 3.001984e-10
Rns3 n3 n4 1.143073e+00
Lns3 n3 n4 1.819258e-10
Rns4 n4 n5 2.287030e+00
Lns4 n4 n5 5.199887e-11
Rns5 n5 n6 1.290767e+01
Lns5 n5 n6 4.108640e-11
Ln n6 BN 2.084752e-10
Kpn Lp Ln 0.100000
Cgp0 BP 0 1.025081e-13
Rgp1 BP gp1 3.354868e+06
Cgp1 gp1 0 4.744001e-15
Rgp2 BP gp2 3.973072e+05
Cgp2 gp2 0 4.005841e-15
Rgp3 BP gp3 3.885472e+04
Cgp3 gp3 0 4.096155e-15
Rgp4 BP gp4 3.870735e+03
Cgp4 gp4 0 4.111749e-15
Rgp5 BP gp5 4.000822e+02
Cgp5 gp5 0 3.978056e-15
Cgn0 BN 0 1.025081e-13
Rgn1 BN gn1 3.354868e+06
Cgn1 gn1 0 4.744001e-15
Rgn2 BN gn2 3.973072e+05
Cgn2 gn2 0 4.005841e-15
Rgn3 BN gn3 3.885472e+04
Cgn3 gn3 0 4.096155e-15
Rgn4 BN gn4 3.870735e+03
Cgn4 gn4 0 4.111749e-15
Rgn5 BN gn5 4.000822e+02
Cgn5 gn5 0 3.978056e-15
Cm0 BP BN 6.784253e-15
Rm1 BP m1 5.069108e+07
Cm1 m1 BN 3.139703e-16
Rm2 BP m2 6.003196e+06
Cm2 m2 BN 2.651170e-16
Rm3 BP m3 5.870835e+05
Cm3 m3 BN 2.710942e-16
Rm4 BP m4 5.848569e+04
Cm4 m4 BN 2.721263e-16
Rm5 BP m5 6.045126e+03
Cm5 m5 BN 2.632781e-16
.ends route_sec

.subckt route IP IN OP ON
X1 IP IN p1 n1 route_sec
X2 p1 n1 p2 n2 route_sec
X3 p2 n2 p3 n3 route_sec
X4 p3 n3 p4 n4 route_sec
X5 p4 n4 p5 n5 route_sec
X6 p5 n5 p6 n6 route_sec
X7 p6 n6 p7 n7 route_sec
X8 p7 n7 p8 n8 route_sec
X9 p8 n8 p9 n9 route_sec
X10 p9 n9 p10 n10 route_sec
X11 p10 n10 p11 n11 route_sec
X12 p11 n11 p12 n12 route_sec
X13 p12 n12 p13 n13 route_sec
X14 p13 n13 p14 n14 route_sec
X15 p14 n14 p15 n15 route_sec
X16 p15 n15 p16 n16 route_sec
X17 p16 n16 p17 n17 route_sec
X18 p17 n17 p18 n18 route_sec
X19 p18 n18 p19 n19 route_sec
X20 p19 n19 p20 n20 route_sec
X21 p20 n20 p21 n21 route_sec
X22 p21 n21 p22 n22 route_sec
X23 p22 n22 p23 n23 route_sec
X24 p23 n23 p24 n24 route_sec
X25 p24 n24 p25 n25 route_sec
X26 p25 n25 p26 n26 route_sec
X27 p26 n26 p27 n27 route_sec
X28 p27 n27 p28 n28 route_sec
X29 p28 n28 p29 n29 route_sec
X30 p29 n29 p30 n30 route_sec
X31 p30 n30 p31 n31 route_sec
X32 p31 n31 p32 n32 route_sec
X33 p32 n32 p33 n33 route_sec
X34 p33 n33 p34 n34 route_sec
X35 p34 n34 p35 n35 route_sec
X36 p35 n35 p36 n36 route_sec
X37 p36 n36 p37 n37 route_sec
X38 p37 n37 p38 n38 route_sec
X39 p38 n38 p39 n39 route_sec
X40 p39 n39 OP ON route_sec
.ends route

.subckt channel IP IN OP ON
Cpip IP 0 200f
Cpin IN 0 200f
Xroute IP IN OP ON route
Cpop OP 0 200f
Cpon ON 0 200f
.ends channel
