* package: the supply network from the board to the die (a bench part, not IP; the project's own model).
*
* VDDB is the board supply node, driven by the bench's ideal source {vdd} against node 0 (the board ground);
* that ideal source stands for the regulator. VDD and VSS are the die's supply and ground bumps. The on-die
* decoupling (the `decap` block, kit capacitors) is IP and is not in this part.
*
*   VDDB -Rreg-Lreg- VBRD -Rbv-Lbv- VPKG -Rtv-Ltv-Rbmv-Lbmv- VDD     (die)
*                   |board decaps   |plane C + neighbours' current
*   0 ------------- 0 ------Rbg-Lbg- GPKG -Rtg-Ltg-Rbmg-Lbmg- VSS     (die)
*
* Values, and why:
* - Rreg 5 mohm, Lreg 5 nH: the regulator's output and the board run to the decoupling under the package.
* - Board decoupling from VBRD to node 0: a 10 uF bulk capacitor (10 mohm ESR, 1 nH ESL with its vias) and a
*   100 nF ceramic (20 mohm ESR, 0.4 nH ESL with its vias).
* - Balls and board vias, one group each for VDD and VSS: 0.5 nH and 20 mohm each (several balls in parallel).
* - Package plane capacitance from VPKG to GPKG: 1 nF (the VDD/VSS plane pair with its land-side
*   capacitors), 20 mohm ESR and 50 pH ESL.
* - From the package planes to the die, per rail: 2 nH and 100 mohm of package trace and vias, then a bump
*   group of 0.5 nH and 50 mohm. The die's VSS returns to node 0 through its own bump, trace and ball R-L.
*   With a few hundred pF of on-die decoupling the die-side loop (5 nH for both rails) resonates near
*   100 to 200 MHz; its damping is the decap's ESR and the 0.34 ohm of series resistance here.
* - Neighbouring lanes draw a stepped current from VPKG to GPKG (the shared package planes): 0 until tstep,
*   istep after a linear edge of tedge, back to 0 at tstep2 with the same edge. The defaults put both steps
*   inside the lane's compared window (about 20 ns to 170 ns). With the default 20 mA and 200 ps edge the
*   ball inductance alone sees 1 nH x 20 mA / 200 ps = 100 mV of L di/dt before the plane capacitance
*   absorbs it; what reaches the die is filtered by the package trace and the on-die decoupling.
* - Seen in an ngspice .tran of this part alone, with a stand-in die load of 300 pF (0.2 ohm ESR) and 20 mA
*   from VDD to VSS, defaults otherwise, at vdd = 1.8 V: VDD - VSS at the die 1.7931 V before the step;
*   after it a first dip to 1.7677 V (3.7 ns later), a peak of 1.8219 V, and a ring of about 100 MHz that
*   decays over some 30 ns to about 1.789 V; the step back at tstep2 gives the mirror image. The lane's own
*   decoupling and current set the figures in a real bench.
.subckt package VDDB VDD VSS istep=20m tstep=60n tedge=200p tstep2=110n
* board
Rreg VDDB b1 5m
Lreg b1 VBRD 5n
Cbulk VBRD cb1 10u
Rbulk cb1 cb2 10m
Lbulk cb2 0 1n
Ccer VBRD cc1 100n
Rcer cc1 cc2 20m
Lcer cc2 0 0.4n
* balls and board vias
Rbv VBRD bv1 20m
Lbv bv1 VPKG 0.5n
Rbg GPKG bg1 20m
Lbg bg1 0 0.5n
* package plane capacitance
Cpl VPKG cp1 1n
Rpl cp1 cp2 20m
Lpl cp2 GPKG 50p
* neighbouring lanes' current (I n+ n-: flows from VPKG through the source to GPKG)
Inb VPKG GPKG PWL(0 0 {tstep} 0 {tstep+tedge} {istep} {tstep2} {istep} {tstep2+tedge} 0)
* package trace and bumps to the die, VDD
Rtv VPKG tv1 100m
Ltv tv1 tv2 2n
Rbmv tv2 tv3 50m
Lbmv tv3 VDD 0.5n
* and VSS
Rtg VSS tg1 50m
Ltg tg1 tg2 0.5n
Rbmg tg2 tg3 100m
Lbmg tg3 GPKG 2n
.ends package
